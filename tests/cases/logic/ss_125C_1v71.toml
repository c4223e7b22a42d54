# =============================================================================
# ss_125C_1v71.toml      Behavioural loop parameters of the logic bench
# =============================================================================
# The ring's band ends come from one run of the tuning bench at this corner on
# the schematic (signoff sim, bench tuning, corner ss_125C_1v71, project commit
# f4006947c10d, 565 CPU seconds), copied from the run's tuning_bands.csv.
# Every other value is a design value of the cells, or a figure of a named run.

[corner]
vdd = 1.71                       # corner supply, V

# -----------------------------------------------------------------------------
# Ring: frequency at vctrl = 0.45 V and vdd - 0.45 V per band, MHz
# -----------------------------------------------------------------------------
[ring]
low_mhz = [
      385.08,   392.80,   400.51,   408.89,   417.47,   426.57,   435.72,   445.68,
      458.08,   469.14,   480.33,   492.58,   505.36,   518.99,   532.84,   548.12,
      574.16,   585.00,   596.26,   608.26,   620.83,   633.81,   647.03,   661.12,
      679.47,   695.10,   711.17,   728.37,   746.84,   765.93,   785.71,   806.91,
      858.53,   874.18,   890.30,   907.14,   925.25,   943.47,   961.87,   981.58,
     1008.46,  1030.24,  1053.00,  1076.78,  1103.04,  1129.21,  1156.82,  1185.69,
     1242.90,  1264.04,  1286.04,  1308.67,  1333.51,  1357.30,  1382.79,  1409.00,
     1446.01,  1474.76,  1505.08,  1536.20,  1571.30,  1605.24,  1641.36,  1678.36,
]
high_mhz = [
      477.30,   486.66,   496.08,   506.22,   516.72,   527.75,   538.88,   550.91,
      566.23,   579.64,   593.29,   608.10,   623.75,   640.11,   656.94,   675.18,
      689.94,   702.93,   716.16,   730.15,   745.00,   760.18,   775.77,   792.26,
      814.22,   832.49,   851.42,   871.45,   893.24,   915.37,   938.52,   963.07,
     1001.59,  1019.34,  1037.74,  1056.81,  1077.53,  1098.12,  1119.58,  1141.83,
     1172.67,  1197.20,  1222.94,  1249.63,  1279.38,  1308.65,  1339.67,  1371.79,
     1349.18,  1371.76,  1395.27,  1419.41,  1446.00,  1471.94,  1499.11,  1526.96,
     1566.57,  1597.07,  1629.27,  1662.21,  1699.52,  1735.37,  1773.55,  1812.52,
]

# -----------------------------------------------------------------------------
# Pump, filter, detector and monitor
# -----------------------------------------------------------------------------
[pump]
icp_unit_ua  = 10.0                # cp design, 10 uA a code
mismatch_pct = 2.88                # pump bench, up against down, first whole CI run, schematic
trim_step_ps = 4.0                 # cp design, trim unit Icp/5000 over a 20 ns period

[filter]
r_kohm      = 14.0                 # lpf design, res_high_po 14 kOhm
c1_pf       = 24.0                 # lpf design, four 6 pF MIM
c2_pf       = 1.0                  # lpf design, 1 pF MIM
hold_tau_ns = 100.0                # bias design, mid-rail buffer slews 25 pF in 200 ns

[detector]
reset_ps  = 250.0                  # pfd design, reset delay
fine_ps   = 90.0                   # pfd design window of 70 to 90 ps, wide end at this corner
coarse_ps = 350.0                  # pfd design, least coarse window

[monitor]
monitor_delay_ns  = 5.0            # tmon design, fixed delay
monitor_gain      = 1.0            # ideal modulator
monitor_offset_ps = 0.0            # ideal modulator

