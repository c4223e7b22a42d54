# =============================================================================
# ff_n40C_1v89.toml      Behavioural loop parameters of the logic bench
# =============================================================================
# The ring's band ends come from one run of the tuning bench at this corner on
# the schematic (signoff sim, bench tuning, corner ff_n40C_1v89, project commit
# f4006947c10d, 603 CPU seconds), copied from the run's tuning_bands.csv.
# Every other value is a design value of the cells, or a figure of a named run.

[corner]
vdd = 1.89                       # corner supply, V

# -----------------------------------------------------------------------------
# Ring: frequency at vctrl = 0.45 V and vdd - 0.45 V per band, MHz
# -----------------------------------------------------------------------------
[ring]
low_mhz = [
      373.34,   380.80,   387.63,   395.66,   402.93,   411.61,   419.62,   429.02,
      438.83,   449.12,   458.86,   470.15,   480.46,   492.85,   504.37,   518.09,
      632.11,   644.21,   655.10,   668.07,   680.02,   694.01,   706.91,   721.99,
      739.08,   755.59,   770.88,   788.78,   805.54,   825.07,   843.64,   865.01,
      999.92,  1017.90,  1034.88,  1054.12,  1072.74,  1093.42,  1112.89,  1135.20,
     1163.82,  1188.32,  1211.57,  1238.87,  1265.22,  1294.25,  1322.08,  1353.89,
     1585.92,  1613.99,  1641.19,  1671.24,  1701.78,  1734.13,  1765.64,  1800.43,
     1848.06,  1886.38,  1924.02,  1965.58,  2010.32,  2055.76,  2100.75,  2150.46,
]
high_mhz = [
      560.67,   571.74,   581.74,   593.46,   604.17,   616.51,   628.11,   641.69,
      656.76,   671.65,   685.43,   701.63,   716.71,   734.43,   750.91,   770.31,
      875.44,   891.59,   906.00,   923.29,   939.63,   958.11,   975.36,   995.18,
     1019.71,  1041.37,  1061.68,  1085.14,  1107.89,  1133.48,  1158.37,  1186.41,
     1313.00,  1336.45,  1358.95,  1384.06,  1409.18,  1436.23,  1462.35,  1492.47,
     1531.70,  1563.86,  1595.09,  1630.00,  1665.79,  1703.97,  1741.42,  1783.28,
     2027.34,  2062.04,  2095.95,  2133.03,  2171.25,  2212.61,  2251.76,  2294.52,
     2354.12,  2401.03,  2447.42,  2498.09,  2551.67,  2606.82,  2661.76,  2719.45,
]

# -----------------------------------------------------------------------------
# Pump, filter, detector and monitor
# -----------------------------------------------------------------------------
[pump]
icp_unit_ua  = 10.0                # cp design, 10 uA a code
mismatch_pct = 3.43                # pump bench, up against down, first whole CI run, schematic
trim_step_ps = 4.0                 # cp design, trim unit Icp/5000 over a 20 ns period

[filter]
r_kohm      = 14.0                 # lpf design, res_high_po 14 kOhm
c1_pf       = 24.0                 # lpf design, four 6 pF MIM
c2_pf       = 1.0                  # lpf design, 1 pF MIM
hold_tau_ns = 100.0                # bias design, mid-rail buffer slews 25 pF in 200 ns

[detector]
reset_ps  = 250.0                  # pfd design, reset delay
fine_ps   = 70.0                   # pfd design window of 70 to 90 ps, narrow end at this corner
coarse_ps = 350.0                  # pfd design, least coarse window

[monitor]
monitor_delay_ns  = 5.0            # tmon design, fixed delay
monitor_gain      = 1.0            # ideal modulator
monitor_offset_ps = 0.0            # ideal modulator

