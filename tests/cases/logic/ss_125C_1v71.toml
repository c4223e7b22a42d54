# =============================================================================
# ss_125C_1v71.toml      Fitted loop of the logic bench at ss
# =============================================================================
# Copied from one run of the loop model's fit (fit_all of model/fit.py) at
# ss_125C_1v71 on the schematic cells, run by signoff sim through a command
# bench that writes the fit, project commit 531cbd5d96a0, 123 CPU seconds.
# The fixture of each table is named above it. The monitor has no fit and
# keeps its design values.

[corner]
vdd = 1.71          # corner supply, V

# -----------------------------------------------------------------------------
# Hold taps (pump and filter fixture)
# -----------------------------------------------------------------------------
[taps]
low_v   = 0.7163        # hold_down, V
mid_v   = 0.8038        # hold alone, V
high_v  = 0.9028        # hold_up, V
mid_ohm = 7605          # seen at vctrl, held at the mid tap
tap_ohm = 21336         # mean of the upper (21415) and lower (21257) tap

# -----------------------------------------------------------------------------
# Ring (ring fixture)
# -----------------------------------------------------------------------------
# Frequency of each band at the low, mid and high tap, MHz. The fit measures
# the bands that the band search of N = 12 to 24 counts at the mid tap, and
# the whole curve of the bands it picks. Every other band is filled by the
# fit's own rule (knot_table), in log frequency between counted bands with
# the curve shape of the nearest picked band.
[ring]
counted = [8, 12, 14, 15, 16, 18, 19, 20, 22, 23, 24, 25, 26, 28, 29, 30, 31, 32, 34, 35, 36, 37, 38, 39, 40, 41, 42, 43, 44, 45, 46, 48]
picked = [15, 19, 22, 25, 28, 30, 31, 34, 37, 39, 41, 43, 45]
knot_low_mhz = [
      403.90,   413.94,   424.23,   434.78,   445.59,   456.67,   468.03,   479.66,
      491.59,   503.81,   516.34,   529.18,   542.34,   556.98,   572.01,   588.17,
      608.44,   619.39,   633.22,   645.60,   658.44,   673.36,   688.22,   702.87,
      723.35,   739.25,   756.22,   774.57,   794.25,   814.56,   834.73,   858.98,
      905.18,   922.37,   938.42,   955.65,   975.47,   996.07,  1015.84,  1036.83,
     1065.95,  1088.29,  1111.94,  1133.38,  1160.67,  1193.46,  1224.08,  1250.61,
     1277.73,  1305.43,  1333.73,  1362.64,  1392.19,  1422.37,  1453.21,  1484.71,
     1516.90,  1549.79,  1583.39,  1617.71,  1652.78,  1688.62,  1725.23,  1762.63,
]
knot_mid_mhz = [
      414.53,   424.83,   435.40,   446.22,   457.32,   468.69,   480.34,   492.29,
      504.53,   517.07,   529.93,   543.10,   556.61,   571.63,   587.06,   603.65,
      624.45,   635.69,   647.14,   659.80,   672.92,   687.77,   702.94,   717.90,
      738.18,   754.41,   771.72,   791.32,   811.42,   832.17,   853.55,   875.06,
      922.12,   938.16,   954.48,   972.01,   990.94,  1011.86,  1031.95,  1052.66,
     1082.22,  1104.14,  1128.14,  1154.77,  1182.57,  1208.56,  1239.57,  1266.44,
     1293.90,  1321.95,  1350.61,  1379.89,  1409.81,  1440.37,  1471.60,  1503.50,
     1536.10,  1569.40,  1603.42,  1638.19,  1673.70,  1709.99,  1747.06,  1784.94,
]
knot_high_mhz = [
      426.17,   436.76,   447.62,   458.75,   470.16,   481.85,   493.83,   506.11,
      518.69,   531.59,   544.81,   558.36,   572.24,   587.68,   603.55,   620.60,
      641.98,   653.54,   665.13,   678.13,   691.62,   704.80,   720.35,   735.68,
      756.14,   772.75,   790.49,   808.37,   828.91,   850.10,   871.59,   894.32,
      942.42,   957.70,   974.36,   992.25,  1009.56,  1030.88,  1051.34,  1071.74,
     1101.84,  1123.37,  1147.79,  1172.26,  1200.48,  1227.39,  1258.87,  1286.17,
     1314.05,  1342.54,  1371.65,  1401.38,  1431.76,  1462.80,  1494.52,  1526.92,
     1560.02,  1593.84,  1628.40,  1663.70,  1699.77,  1736.62,  1774.27,  1812.74,
]

# -----------------------------------------------------------------------------
# Pump and filter (pump and filter fixture)
# -----------------------------------------------------------------------------
# Code bit currents at the mid tap, and the shape of code 7 over 0.45 V to
# vdd - 0.45 V as 1 + slope dv + curve dv^2. Up is +0.81 % against down at
# code 7 at the mid tap, and the two differ by 2.91 % at most over the window.
[pump]
up_ua        = [8.6252, 17.2977, 34.5618, 68.9762]
down_ua      = [8.4684, 17.1032, 34.2872, 68.6104]
up_slope     = -0.01722      # per V
up_curve     = -0.04121      # per V^2
down_slope   = 0.03475       # per V
down_curve   = -0.05001      # per V^2
trim_unit_na = 1.41803       # a trim code and a current code

[filter]
r_kohm = 16.6108
c1_pf  = 27.4633
c2_pf  = 1.1863

# -----------------------------------------------------------------------------
# Detector (detector fixture) and divider (divider fixture at N = 24)
# -----------------------------------------------------------------------------
# reset_ps is the mean of the up (618.2 ps) and down (603.1 ps) pulses at
# coincident edges. A late window holds while fb follows the reference.
[detector]
reset_ps        = 610.6
fine_late_ps    = 89.0
fine_early_ps   = 89.0
coarse_late_ps  = 439.4
coarse_early_ps = 439.4

[divider]
delay_ps    = 741.6         # ring edge to fb edge
high_cycles = 4             # ring periods with fb high

# -----------------------------------------------------------------------------
# Monitor (design values)
# -----------------------------------------------------------------------------
[monitor]
delay_ns  = 5.0           # tmon_edge delay after the fb edge
gain      = 1.0
offset_ps = 0.0
