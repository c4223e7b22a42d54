# =============================================================================
# cases.toml      Logic bench cases around the behavioural loop
# =============================================================================
# Each case names its kind, which sets its run length, its scripted action and
# its checks in benches/logic.py, and the corner file whose loop it runs on.
# Offsets are the untrimmed static phase error set by the pump's offset current.

# -----------------------------------------------------------------------------
# Lock from reset, band search included, then trim
# -----------------------------------------------------------------------------
[[case]]
name      = "lock_tt_n12"
kind      = "lock"
corner    = "tt_027C_1v80"
n         = 12
seed      = 101
offset_ps = 20.0

[[case]]
name      = "lock_tt_n18"
kind      = "lock"
corner    = "tt_027C_1v80"
n         = 18
seed      = 102
offset_ps = 20.0

[[case]]
name      = "lock_tt_n24"
kind      = "lock"
corner    = "tt_027C_1v80"
n         = 24
seed      = 103
offset_ps = 20.0

[[case]]
name      = "lock_ss_n12"
kind      = "lock"
corner    = "ss_125C_1v71"
n         = 12
seed      = 104
offset_ps = 20.0

[[case]]
name      = "lock_ss_n18"
kind      = "lock"
corner    = "ss_125C_1v71"
n         = 18
seed      = 105
offset_ps = 20.0

[[case]]
name      = "lock_ss_n24"
kind      = "lock"
corner    = "ss_125C_1v71"
n         = 24
seed      = 106
offset_ps = 20.0

[[case]]
name      = "lock_ff_n12"
kind      = "lock"
corner    = "ff_n40C_1v89"
n         = 12
seed      = 107
offset_ps = 20.0

[[case]]
name      = "lock_ff_n18"
kind      = "lock"
corner    = "ff_n40C_1v89"
n         = 18
seed      = 108
offset_ps = 20.0

[[case]]
name      = "lock_ff_n24"
kind      = "lock"
corner    = "ff_n40C_1v89"
n         = 24
seed      = 109
offset_ps = 20.0

[[case]]
name      = "lock_jitter"
kind      = "lock"
corner    = "tt_027C_1v80"
n         = 24
seed      = 121
offset_ps = 40.0
jitter_ps = 3.0
about     = "the ring's phase walks 3 ps rms a reference cycle, with the budget's 40 ps untrimmed error"

# At ff the bands either side of the first range step lie 7.5 % under
# (band 15) and 8.5 % over (band 16) 700 MHz at the mid tap, so N = 14 runs
# from four phases.
[[case]]
name      = "lock_ff_n14_s1"
kind      = "lock"
corner    = "ff_n40C_1v89"
n         = 14
seed      = 111
offset_ps = 20.0

[[case]]
name      = "lock_ff_n14_s2"
kind      = "lock"
corner    = "ff_n40C_1v89"
n         = 14
seed      = 112
offset_ps = 20.0

[[case]]
name      = "lock_ff_n14_s3"
kind      = "lock"
corner    = "ff_n40C_1v89"
n         = 14
seed      = 113
offset_ps = 20.0

[[case]]
name      = "lock_ff_n14_s4"
kind      = "lock"
corner    = "ff_n40C_1v89"
n         = 14
seed      = 114
offset_ps = 20.0

# -----------------------------------------------------------------------------
# Ring too slow for the top of the range
# -----------------------------------------------------------------------------
[[case]]
name       = "out_of_range_slow"
kind       = "out_of_range"
corner     = "ss_125C_1v71"
n          = 24
seed       = 201
offset_ps  = 20.0
ring_scale = 0.55
about      = "every band scaled to 0.55, so band 63 runs near 980 MHz at the mid tap and none reaches 1200 MHz"

# -----------------------------------------------------------------------------
# Untrimmed offsets and the trim step
# -----------------------------------------------------------------------------
[[case]]
name      = "offset_90"
kind      = "offset"
corner    = "tt_027C_1v80"
n         = 24
seed      = 301
offset_ps = 90.0

[[case]]
name      = "offset_300"
kind      = "offset"
corner    = "tt_027C_1v80"
n         = 24
seed      = 302
offset_ps = 300.0
about     = "beyond the trim range of 63 codes, so calibration cannot succeed"

[[case]]
name            = "trim_small_move"
kind            = "small_move"
corner          = "tt_027C_1v80"
n               = 18
seed            = 303
offset_ps       = 12.0
trim_step_scale = 1.5
about           = "a first move of a few codes, where a step measured from it would be noise"

[[case]]
name            = "trim_measured_step"
kind            = "measured_step"
corner          = "tt_027C_1v80"
n               = 18
seed            = 304
offset_ps       = 150.0
trim_step_scale = 1.3
about           = "a trim step 30 % above nominal, measured from a first move of over 16 codes"

[[case]]
name                   = "trim_monitor_offset"
kind                   = "lock"
corner                 = "tt_027C_1v80"
n                      = 24
seed                   = 305
offset_ps              = 60.0
monitor_gain           = 0.97
monitor_offset_ps      = 40.0
monitor_zero_offset_ps = 35.0
about                  = "a monitor 3 % low with a 40 ps offset, of which the zero reading sees 35 ps"

# -----------------------------------------------------------------------------
# Trim sweep and a write of N while locked
# -----------------------------------------------------------------------------
[[case]]
name      = "sweep_full"
kind      = "sweep"
corner    = "tt_027C_1v80"
n         = 24
seed      = 401
offset_ps = 20.0

[[case]]
name      = "sweep_stop"
kind      = "sweep_stop"
corner    = "tt_027C_1v80"
n         = 24
seed      = 402
offset_ps = 300.0
about     = "the first code of the sweep puts the error past 400 ps"

[[case]]
name      = "write_n_24_to_12"
kind      = "write_n"
corner    = "tt_027C_1v80"
n         = 24
seed      = 403
offset_ps = 20.0
action_n  = 12

# -----------------------------------------------------------------------------
# Broken monitor streams
# -----------------------------------------------------------------------------
[[case]]
name      = "monitor_garbled"
kind      = "monitor"
corner    = "tt_027C_1v80"
n         = 24
seed      = 501
offset_ps = 20.0
monitor   = "garbled"

[[case]]
name      = "monitor_stuck"
kind      = "monitor"
corner    = "tt_027C_1v80"
n         = 24
seed      = 502
offset_ps = 20.0
monitor   = "stuck"

[[case]]
name      = "monitor_nostrobe"
kind      = "monitor"
corner    = "tt_027C_1v80"
n         = 24
seed      = 503
offset_ps = 20.0
monitor   = "nostrobe"

[[case]]
name      = "monitor_stuck_split"
kind      = "monitor"
corner    = "tt_027C_1v80"
n         = 24
seed      = 504
offset_ps = 20.0
monitor   = "stuck_split"
about     = "comparator low through the zero reading and high after it, a reading past the 16-bit range"

# -----------------------------------------------------------------------------
# Gain count over the spread of Kvco/f, random start phases
# -----------------------------------------------------------------------------
[[case]]
name        = "gain_ss_n12_s1"
kind        = "gain"
corner      = "ss_125C_1v71"
n           = 12
seed        = 721
offset_ps   = 20.0
kvco_over_f = 0.21

[[case]]
name        = "gain_ss_n12_s2"
kind        = "gain"
corner      = "ss_125C_1v71"
n           = 12
seed        = 722
offset_ps   = 20.0
kvco_over_f = 0.21

[[case]]
name        = "gain_ss_n12_s3"
kind        = "gain"
corner      = "ss_125C_1v71"
n           = 12
seed        = 723
offset_ps   = 20.0
kvco_over_f = 0.21

[[case]]
name        = "gain_ss_n12_s4"
kind        = "gain"
corner      = "ss_125C_1v71"
n           = 12
seed        = 724
offset_ps   = 20.0
kvco_over_f = 0.21

[[case]]
name        = "gain_ss_n12_s5"
kind        = "gain"
corner      = "ss_125C_1v71"
n           = 12
seed        = 725
offset_ps   = 20.0
kvco_over_f = 0.21

[[case]]
name        = "gain_ss_n12_s6"
kind        = "gain"
corner      = "ss_125C_1v71"
n           = 12
seed        = 726
offset_ps   = 20.0
kvco_over_f = 0.21

[[case]]
name        = "gain_ss_n24_s1"
kind        = "gain"
corner      = "ss_125C_1v71"
n           = 24
seed        = 841
offset_ps   = 20.0
kvco_over_f = 0.21

[[case]]
name        = "gain_ss_n24_s2"
kind        = "gain"
corner      = "ss_125C_1v71"
n           = 24
seed        = 842
offset_ps   = 20.0
kvco_over_f = 0.21

[[case]]
name        = "gain_ss_n24_s3"
kind        = "gain"
corner      = "ss_125C_1v71"
n           = 24
seed        = 843
offset_ps   = 20.0
kvco_over_f = 0.21

[[case]]
name        = "gain_ss_n24_s4"
kind        = "gain"
corner      = "ss_125C_1v71"
n           = 24
seed        = 844
offset_ps   = 20.0
kvco_over_f = 0.21

[[case]]
name        = "gain_ss_n24_s5"
kind        = "gain"
corner      = "ss_125C_1v71"
n           = 24
seed        = 845
offset_ps   = 20.0
kvco_over_f = 0.21

[[case]]
name        = "gain_ss_n24_s6"
kind        = "gain"
corner      = "ss_125C_1v71"
n           = 24
seed        = 846
offset_ps   = 20.0
kvco_over_f = 0.21

[[case]]
name        = "gain_tt_n12_s1"
kind        = "gain"
corner      = "tt_027C_1v80"
n           = 12
seed        = 721
offset_ps   = 20.0
kvco_over_f = 0.29

[[case]]
name        = "gain_tt_n12_s2"
kind        = "gain"
corner      = "tt_027C_1v80"
n           = 12
seed        = 722
offset_ps   = 20.0
kvco_over_f = 0.29

[[case]]
name        = "gain_tt_n12_s3"
kind        = "gain"
corner      = "tt_027C_1v80"
n           = 12
seed        = 723
offset_ps   = 20.0
kvco_over_f = 0.29

[[case]]
name        = "gain_tt_n12_s4"
kind        = "gain"
corner      = "tt_027C_1v80"
n           = 12
seed        = 724
offset_ps   = 20.0
kvco_over_f = 0.29

[[case]]
name        = "gain_tt_n12_s5"
kind        = "gain"
corner      = "tt_027C_1v80"
n           = 12
seed        = 725
offset_ps   = 20.0
kvco_over_f = 0.29

[[case]]
name        = "gain_tt_n12_s6"
kind        = "gain"
corner      = "tt_027C_1v80"
n           = 12
seed        = 726
offset_ps   = 20.0
kvco_over_f = 0.29

[[case]]
name        = "gain_tt_n24_s1"
kind        = "gain"
corner      = "tt_027C_1v80"
n           = 24
seed        = 841
offset_ps   = 20.0
kvco_over_f = 0.29

[[case]]
name        = "gain_tt_n24_s2"
kind        = "gain"
corner      = "tt_027C_1v80"
n           = 24
seed        = 842
offset_ps   = 20.0
kvco_over_f = 0.29

[[case]]
name        = "gain_tt_n24_s3"
kind        = "gain"
corner      = "tt_027C_1v80"
n           = 24
seed        = 843
offset_ps   = 20.0
kvco_over_f = 0.29

[[case]]
name        = "gain_tt_n24_s4"
kind        = "gain"
corner      = "tt_027C_1v80"
n           = 24
seed        = 844
offset_ps   = 20.0
kvco_over_f = 0.29

[[case]]
name        = "gain_tt_n24_s5"
kind        = "gain"
corner      = "tt_027C_1v80"
n           = 24
seed        = 845
offset_ps   = 20.0
kvco_over_f = 0.29

[[case]]
name        = "gain_tt_n24_s6"
kind        = "gain"
corner      = "tt_027C_1v80"
n           = 24
seed        = 846
offset_ps   = 20.0
kvco_over_f = 0.29

[[case]]
name        = "gain_ff_n12_s1"
kind        = "gain"
corner      = "ff_n40C_1v89"
n           = 12
seed        = 721
offset_ps   = 20.0
kvco_over_f = 0.36

[[case]]
name        = "gain_ff_n12_s2"
kind        = "gain"
corner      = "ff_n40C_1v89"
n           = 12
seed        = 722
offset_ps   = 20.0
kvco_over_f = 0.36

[[case]]
name        = "gain_ff_n12_s3"
kind        = "gain"
corner      = "ff_n40C_1v89"
n           = 12
seed        = 723
offset_ps   = 20.0
kvco_over_f = 0.36

[[case]]
name        = "gain_ff_n12_s4"
kind        = "gain"
corner      = "ff_n40C_1v89"
n           = 12
seed        = 724
offset_ps   = 20.0
kvco_over_f = 0.36

[[case]]
name        = "gain_ff_n12_s5"
kind        = "gain"
corner      = "ff_n40C_1v89"
n           = 12
seed        = 725
offset_ps   = 20.0
kvco_over_f = 0.36

[[case]]
name        = "gain_ff_n12_s6"
kind        = "gain"
corner      = "ff_n40C_1v89"
n           = 12
seed        = 726
offset_ps   = 20.0
kvco_over_f = 0.36

[[case]]
name        = "gain_ff_n24_s1"
kind        = "gain"
corner      = "ff_n40C_1v89"
n           = 24
seed        = 841
offset_ps   = 20.0
kvco_over_f = 0.36

[[case]]
name        = "gain_ff_n24_s2"
kind        = "gain"
corner      = "ff_n40C_1v89"
n           = 24
seed        = 842
offset_ps   = 20.0
kvco_over_f = 0.36

[[case]]
name        = "gain_ff_n24_s3"
kind        = "gain"
corner      = "ff_n40C_1v89"
n           = 24
seed        = 843
offset_ps   = 20.0
kvco_over_f = 0.36

[[case]]
name        = "gain_ff_n24_s4"
kind        = "gain"
corner      = "ff_n40C_1v89"
n           = 24
seed        = 844
offset_ps   = 20.0
kvco_over_f = 0.36

[[case]]
name        = "gain_ff_n24_s5"
kind        = "gain"
corner      = "ff_n40C_1v89"
n           = 24
seed        = 845
offset_ps   = 20.0
kvco_over_f = 0.36

[[case]]
name        = "gain_ff_n24_s6"
kind        = "gain"
corner      = "ff_n40C_1v89"
n           = 24
seed        = 846
offset_ps   = 20.0
kvco_over_f = 0.36

[[case]]
name   = "gain_ss_bands_n24"
kind   = "gain"
corner = "ss_125C_1v71"
n      = 24
seed   = 651
about  = "the measured bands, whose Kvco/f is least (0.18 per volt) at this corner and ratio"

[[case]]
name   = "gain_ff_bands_n12"
kind   = "gain"
corner = "ff_n40C_1v89"
n      = 12
seed   = 652
about  = "the measured bands, whose Kvco/f is greatest (0.40 per volt) at this corner and ratio"

# -----------------------------------------------------------------------------
# Band drift over temperature and supply
# -----------------------------------------------------------------------------
# The tuning bench's drift run (tt, schematic) chose band 42 for 1200 MHz at
# -40 C and 1.89 V and found its mid-window frequency 22.0 % higher at 125 C
# and 1.89 V and 17.6 % lower at -40 C and 1.71 V. Each case moves every band
# by one of those shifts after lock, evenly over 200 us.
[[case]]
name      = "drift_up_tt_n24"
kind      = "drift"
corner    = "tt_027C_1v80"
n         = 24
seed      = 701
offset_ps = 20.0
drift_us  = 200.0
drift_pct = 22.0

[[case]]
name      = "drift_down_tt_n24"
kind      = "drift"
corner    = "tt_027C_1v80"
n         = 24
seed      = 702
offset_ps = 20.0
drift_us  = 200.0
drift_pct = -17.6
