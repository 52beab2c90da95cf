[[spec]]
name = "undershoot"
figure = "load_step.undershoot_mv"
max = 250
about = "Undershoot"

[[spec]]
name = "phase_margin"
figure = "loop_ac.phase_margin_deg"
min = 45
about = "Phase margin"

[[spec]]
name = "offset"
figure = "comp_offset.offset_mv"
max = 2
about = "Offset"

[[spec]]
name = "psrr"
figure = "psrr.psrr_1mhz_db"
min = 30
stretch = true
about = "Rejection"

[[spec]]
name = "leakage"
figure = "powerdown.ipd_na"
stretch = true
about = "Leakage"

[[spec]]
name = "bench_failures"
figure = "trim_rtl.failures"
max = 0
about = "Failures"
