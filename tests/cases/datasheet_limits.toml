kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40

[[spec]]
name = "power"
figure = "adc_sine.power_mw"
max = 10
unit = "mW"
about = "power at tt"
corners = ["tt"]

[[spec]]
name = "ota_gain"
figure = "ota_main_loop.gain_db"
min = 60
unit = "dB"
about = "OTA gain"

[[spec]]
name = "comparator_upper"
figure = "comparator_levels.upper_error_mv"
min = -50
max = 50
unit = "mV"
samples = 3
statistic = "3sigma"
about = "upper level error"

[[spec]]
name = "supply_spur"
figure = "adc_ripple.spur_dbfs"
max = -50
unit = "dBFS"
samples = 2
about = "ripple spur"

[[spec]]
name = "model_agreement"
figure = "model.sndr_gap_db"
max = 1.5
unit = "dB"
about = "model agreement"

[[spec]]
name = "model_sndr_long"
figure = "model.sndr_4096_db"
min = 48
unit = "dB"
stretch = true
about = "long model SNDR"
