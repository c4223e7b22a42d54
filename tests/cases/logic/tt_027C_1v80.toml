# =============================================================================
# tt_027C_1v80.toml      Fitted loop of the logic bench at tt
# =============================================================================
# Copied from one run of the loop model's fit (fit_all of model/fit.py) at
# tt_027C_1v80 on the schematic cells, run by signoff sim through a command
# bench that writes the fit, project commit 531cbd5d96a0, 114 CPU seconds.
# The fixture of each table is named above it. The monitor has no fit and
# keeps its design values.

[corner]
vdd = 1.80          # corner supply, V

# -----------------------------------------------------------------------------
# Hold taps (pump and filter fixture)
# -----------------------------------------------------------------------------
[taps]
low_v   = 0.7741        # hold_down, V
mid_v   = 0.8692        # hold alone, V
high_v  = 0.9708        # hold_up, V
mid_ohm = 7079          # seen at vctrl, held at the mid tap
tap_ohm = 18565         # mean of the upper (18618) and lower (18512) tap

# -----------------------------------------------------------------------------
# Ring (ring fixture)
# -----------------------------------------------------------------------------
# Frequency of each band at the low, mid and high tap, MHz. The fit measures
# the bands that the band search of N = 12 to 24 counts at the mid tap, and
# the whole curve of the bands it picks. Every other band is filled by the
# fit's own rule (knot_table), in log frequency between counted bands with
# the curve shape of the nearest picked band.
[ring]
counted = [8, 12, 14, 15, 16, 18, 19, 20, 22, 23, 24, 25, 26, 28, 29, 30, 31, 32, 33, 34, 35, 36, 38, 39, 40, 41, 42, 43, 44, 48]
picked = [14, 15, 19, 22, 25, 28, 30, 31, 33, 35, 38, 40, 42]
knot_low_mhz = [
      423.99,   433.69,   443.61,   453.75,   464.13,   474.74,   485.60,   496.70,
      508.06,   519.68,   531.57,   543.72,   556.16,   569.69,   583.55,   598.68,
      641.91,   654.47,   670.58,   683.48,   696.24,   709.07,   722.80,   737.85,
      757.71,   774.26,   790.58,   809.04,   827.93,   847.96,   868.43,   890.62,
      965.12,   988.24,  1006.11,  1022.92,  1044.03,  1064.08,  1083.95,  1105.68,
     1132.93,  1157.29,  1185.84,  1212.37,  1241.57,  1296.12,  1353.06,  1412.51,
     1474.57,  1539.35,  1606.98,  1677.59,  1751.29,  1828.23,  1908.56,  1992.41,
     2079.95,  2171.33,  2266.73,  2366.32,  2470.28,  2578.81,  2692.11,  2810.39,
]
knot_mid_mhz = [
      439.63,   449.68,   459.96,   470.48,   481.24,   492.25,   503.50,   515.02,
      526.80,   538.84,   551.17,   563.77,   576.66,   590.69,   605.06,   620.75,
      665.58,   678.60,   691.88,   705.19,   718.35,   732.26,   746.45,   761.99,
      781.85,   798.94,   815.77,   834.82,   854.30,   874.98,   895.67,   918.01,
      994.80,  1014.85,  1033.20,  1050.59,  1072.28,  1092.30,  1112.70,  1135.01,
     1165.78,  1190.85,  1215.25,  1242.43,  1272.35,  1328.25,  1386.61,  1447.53,
     1511.13,  1577.52,  1646.83,  1719.18,  1794.72,  1873.57,  1955.88,  2041.81,
     2131.52,  2225.17,  2322.93,  2424.99,  2531.53,  2642.76,  2758.87,  2880.08,
]
knot_high_mhz = [
      457.17,   467.63,   478.32,   489.26,   500.45,   511.90,   523.60,   535.58,
      547.82,   560.35,   573.17,   586.27,   599.68,   614.27,   629.21,   645.43,
      692.04,   705.58,   714.30,   728.05,   741.64,   757.00,   771.66,   787.73,
      807.77,   825.42,   842.82,   862.44,   882.57,   903.93,   924.56,   947.66,
     1026.93,  1042.59,  1061.44,  1080.52,  1102.82,  1122.48,  1143.44,  1166.36,
     1197.14,  1222.89,  1247.71,  1275.62,  1306.34,  1363.74,  1423.65,  1486.20,
     1551.50,  1619.66,  1690.82,  1765.11,  1842.66,  1923.62,  2008.13,  2096.36,
     2188.46,  2284.61,  2384.99,  2489.77,  2599.16,  2713.35,  2832.56,  2957.01,
]

# -----------------------------------------------------------------------------
# Pump and filter (pump and filter fixture)
# -----------------------------------------------------------------------------
# Code bit currents at the mid tap, and the shape of code 7 over 0.45 V to
# vdd - 0.45 V as 1 + slope dv + curve dv^2. Up is +0.65 % against down at
# code 7 at the mid tap, and the two differ by 3.40 % at most over the window.
[pump]
up_ua        = [10.5207, 21.0949, 42.1315, 84.0649]
down_ua      = [10.3958, 20.8908, 41.8366, 83.6706]
up_slope     = -0.01682      # per V
up_curve     = -0.03334      # per V^2
down_slope   = 0.03725       # per V
down_curve   = -0.04999      # per V^2
trim_unit_na = 1.87522       # a trim code and a current code

[filter]
r_kohm = 14.3040
c1_pf  = 24.4648
c2_pf  = 1.0555

# -----------------------------------------------------------------------------
# Detector (detector fixture) and divider (divider fixture at N = 24)
# -----------------------------------------------------------------------------
# reset_ps is the mean of the up (468.3 ps) and down (456.8 ps) pulses at
# coincident edges. A late window holds while fb follows the reference.
[detector]
reset_ps        = 462.5
fine_late_ps    = 90.2
fine_early_ps   = 90.1
coarse_late_ps  = 447.8
coarse_early_ps = 447.8

[divider]
delay_ps    = 573.2         # ring edge to fb edge
high_cycles = 4             # ring periods with fb high

# -----------------------------------------------------------------------------
# Monitor (design values)
# -----------------------------------------------------------------------------
[monitor]
delay_ns  = 5.0           # tmon_edge delay after the fb edge
gain      = 1.0
offset_ps = 0.0
