# =============================================================================
# tt_027C_1v80.toml      Behavioural loop parameters of the logic bench
# =============================================================================
# The ring's band ends come from one run of the tuning bench at this corner on
# the schematic (signoff sim, bench tuning, corner tt_027C_1v80, project commit
# 6286838e0bf7, 168 CPU seconds), copied from the run's tuning_bands.csv.
# Every other value is a design value of the cells, or a figure of a named run.

[corner]
vdd = 1.80                       # corner supply, V

# -----------------------------------------------------------------------------
# Ring: frequency at vctrl = 0.45 V and vdd - 0.45 V per band, MHz
# -----------------------------------------------------------------------------
[ring]
low_mhz = [
      386.89,   394.33,   401.38,   409.54,   417.45,   426.30,   434.72,   444.26,
      455.57,   466.09,   476.21,   487.68,   499.03,   511.67,   523.88,   537.85,
      588.50,   599.61,   609.99,   621.87,   633.71,   646.50,   658.98,   672.77,
      690.14,   705.42,   720.60,   737.45,   754.52,   772.90,   790.97,   811.04,
      888.96,   905.33,   921.21,   938.72,   956.73,   975.65,   994.56,  1014.99,
     1041.85,  1064.44,  1087.16,  1111.81,  1137.74,  1164.85,  1192.34,  1222.17,
     1382.02,  1406.15,  1430.05,  1455.74,  1482.86,  1510.53,  1538.60,  1568.39,
     1609.24,  1642.02,  1675.46,  1710.96,  1749.33,  1788.15,  1828.05,  1870.48,
]
high_mhz = [
      510.82,   520.21,   529.55,   540.02,   550.27,   561.56,   572.40,   584.60,
      599.57,   612.93,   625.95,   640.55,   655.22,   671.26,   687.03,   704.84,
      745.52,   759.34,   772.97,   787.90,   802.93,   819.00,   834.80,   852.14,
      874.40,   893.53,   912.55,   933.47,   955.15,   978.12,  1001.19,  1026.53,
     1102.46,  1122.23,  1142.12,  1163.37,  1185.59,  1208.53,  1231.66,  1256.41,
     1289.68,  1316.97,  1344.71,  1374.40,  1406.13,  1438.72,  1472.09,  1507.90,
     1621.51,  1648.66,  1676.26,  1705.41,  1736.40,  1767.73,  1799.55,  1833.19,
     1879.82,  1916.68,  1954.38,  1994.16,  2037.46,  2080.79,  2125.45,  2172.61,
]

# -----------------------------------------------------------------------------
# Pump, filter, detector and monitor
# -----------------------------------------------------------------------------
[pump]
icp_unit_ua  = 10.0                # cp design, 10 uA a code
mismatch_pct = 3.36                # pump bench, up against down, first whole CI run, schematic
trim_step_ps = 4.0                 # cp design, trim unit Icp/5000 over a 20 ns period

[filter]
r_kohm      = 14.0                 # lpf design, res_high_po 14 kOhm
c1_pf       = 24.0                 # lpf design, four 6 pF MIM
c2_pf       = 1.0                  # lpf design, 1 pF MIM
hold_tau_ns = 100.0                # bias design, mid-rail buffer slews 25 pF in 200 ns

[detector]
reset_ps  = 250.0                  # pfd design, reset delay
fine_ps   = 80.0                   # pfd design window of 70 to 90 ps, middle end at this corner
coarse_ps = 350.0                  # pfd design, least coarse window

[monitor]
monitor_delay_ns  = 5.0            # tmon design, fixed delay
monitor_gain      = 1.0            # ideal modulator
monitor_offset_ps = 0.0            # ideal modulator

