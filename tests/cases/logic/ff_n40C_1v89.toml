# =============================================================================
# ff_n40C_1v89.toml      Fitted loop of the logic bench at ff
# =============================================================================
# Copied from one run of the loop model's fit (fit_all of model/fit.py) at
# ff_n40C_1v89 on the schematic cells, run by signoff sim through a command
# bench that writes the fit, project commit 531cbd5d96a0, 126 CPU seconds.
# The fixture of each table is named above it. The monitor has no fit and
# keeps its design values.

[corner]
vdd = 1.89          # corner supply, V

# -----------------------------------------------------------------------------
# Hold taps (pump and filter fixture)
# -----------------------------------------------------------------------------
[taps]
low_v   = 0.8136        # hold_down, V
mid_v   = 0.9136        # hold alone, V
high_v  = 1.0204        # hold_up, V
mid_ohm = 5171          # seen at vctrl, held at the mid tap
tap_ohm = 16252         # mean of the upper (16274) and lower (16231) tap

# -----------------------------------------------------------------------------
# Ring (ring fixture)
# -----------------------------------------------------------------------------
# Frequency of each band at the low, mid and high tap, MHz. The fit measures
# the bands that the band search of N = 12 to 24 counts at the mid tap, and
# the whole curve of the bands it picks. Every other band is filled by the
# fit's own rule (knot_table), in log frequency between counted bands with
# the curve shape of the nearest picked band.
[ring]
counted = [8, 12, 13, 14, 15, 16, 17, 18, 19, 20, 22, 23, 24, 25, 26, 28, 29, 30, 31, 32, 33, 34, 35, 36, 40, 48]
picked = [12, 15, 16, 19, 22, 25, 28, 30, 31, 32, 34]
knot_low_mhz = [
      436.13,   445.96,   456.02,   466.30,   476.82,   487.57,   498.56,   509.81,
      521.30,   533.06,   545.08,   557.37,   569.94,   584.25,   597.84,   613.76,
      729.12,   744.64,   754.58,   767.41,   782.43,   797.85,   812.22,   829.12,
      846.89,   866.43,   882.93,   902.98,   922.79,   945.11,   965.71,   989.51,
     1121.68,  1142.83,  1159.56,  1179.91,  1202.67,  1227.08,  1252.00,  1277.42,
     1303.35,  1352.68,  1403.87,  1457.00,  1512.15,  1569.37,  1628.77,  1690.41,
     1754.39,  1820.79,  1889.70,  1961.21,  2035.44,  2112.47,  2192.42,  2275.40,
     2361.51,  2450.89,  2543.64,  2639.91,  2739.82,  2843.51,  2951.13,  3062.82,
]
knot_mid_mhz = [
      460.37,   470.75,   481.36,   492.22,   503.32,   514.67,   526.28,   538.14,
      550.28,   562.69,   575.38,   588.35,   601.62,   616.72,   630.90,   647.70,
      759.77,   775.95,   789.08,   802.50,   818.21,   832.94,   847.95,   865.58,
      886.07,   906.51,   923.77,   944.04,   964.75,   988.08,  1009.47,  1033.58,
     1162.34,  1184.25,  1205.52,  1226.68,  1250.34,  1275.72,  1301.63,  1328.05,
     1355.02,  1406.30,  1459.52,  1514.76,  1572.09,  1631.58,  1693.33,  1757.42,
     1823.93,  1892.96,  1964.60,  2038.95,  2116.12,  2196.21,  2279.33,  2365.59,
     2455.12,  2548.04,  2644.47,  2744.55,  2848.42,  2956.23,  3068.11,  3184.23,
]
knot_high_mhz = [
      486.78,   497.76,   508.99,   520.46,   532.20,   544.20,   556.47,   569.02,
      581.86,   594.98,   608.40,   622.12,   636.14,   652.11,   666.66,   684.41,
      795.70,   812.65,   825.42,   839.46,   855.89,   872.39,   888.11,   906.58,
      927.27,   948.67,   966.73,   987.73,  1009.40,  1033.81,  1054.93,  1080.66,
     1210.09,  1232.90,  1251.88,  1273.85,  1298.42,  1324.78,  1351.68,  1379.12,
     1407.12,  1460.38,  1515.65,  1573.01,  1632.54,  1694.33,  1758.45,  1825.00,
     1894.07,  1965.75,  2040.15,  2117.36,  2197.50,  2280.66,  2366.98,  2456.56,
     2549.53,  2646.02,  2746.16,  2850.09,  2957.96,  3069.91,  3186.09,  3306.67,
]

# -----------------------------------------------------------------------------
# Pump and filter (pump and filter fixture)
# -----------------------------------------------------------------------------
# Code bit currents at the mid tap, and the shape of code 7 over 0.45 V to
# vdd - 0.45 V as 1 + slope dv + curve dv^2. Up is -0.08 % against down at
# code 7 at the mid tap, and the two differ by 3.48 % at most over the window.
[pump]
up_ua        = [12.9729, 25.9895, 51.8688, 103.4602]
down_ua      = [12.8062, 25.7512, 52.1339, 104.2338]
up_slope     = -0.01708      # per V
up_curve     = -0.02786      # per V^2
down_slope   = 0.04480       # per V
down_curve   = -0.05045      # per V^2
trim_unit_na = 2.52434       # a trim code and a current code

[filter]
r_kohm = 12.2737
c1_pf  = 21.6417
c2_pf  = 0.9351

# -----------------------------------------------------------------------------
# Detector (detector fixture) and divider (divider fixture at N = 24)
# -----------------------------------------------------------------------------
# reset_ps is the mean of the up (366.9 ps) and down (363.5 ps) pulses at
# coincident edges. A late window holds while fb follows the reference.
[detector]
reset_ps        = 365.2
fine_late_ps    = 81.7
fine_early_ps   = 81.7
coarse_late_ps  = 411.3
coarse_early_ps = 411.3

[divider]
delay_ps    = 453.5         # ring edge to fb edge
high_cycles = 4             # ring periods with fb high

# -----------------------------------------------------------------------------
# Monitor (design values)
# -----------------------------------------------------------------------------
[monitor]
delay_ns  = 5.0           # tmon_edge delay after the fb edge
gain      = 1.0
offset_ps = 0.0
