include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "clock_gap"
figure = "clockgen_timing.gap_12_ns"
min = 1
max = 4
unit = "ns"
about = "non-overlap gap"

[[spec]]
name = "stage2_upper_level"
figure = "stage_levels.stage2_upper_error_mv"
min = -50
max = 50
unit = "mV"
about = "stage-2 upper level error"
