# Small specification for tests/test_datasheet.py
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 110
res = "low"
cap = "low"

[[spec]]
name = "line_regulation"
figure = "supply.line_pct_per_v"
cell = "bias"
max = 3.0
unit = "%/V"
at = {vdd = 1.8}
about = "each output at 0.9 V"

[[spec]]
name = "mismatch_out1"
figure = "mismatch.ratio1_pct"
cell = "bias"
samples = 5
corners = ["tt", "ss_cold"]
reason = "fixture"
statistic = "sigma"
max = 1.5
unit = "%"
about = "sink 1 to reference current"

[[spec]]
name = "startup_mismatch"
figure = "startup.err_20us_pct"
cell = "bias"
samples = 3
corners = ["ss_cold"]
reason = "fixture"
max = 10
unit = "%"
about = "start-up error on every sample"

[[spec]]
name = "supply_current"
figure = "current.idd_ua"
cell = "bias"
max = 35
unit = "uA"
about = "current into VDD"

[[spec]]
name = "area"
figure = "bias.area_um2"
max = 15000
unit = "um2"
about = "0.015 mm2"

[[spec]]
name = "corner_spread"
figure = "current.iout_ua"
cell = "bias"
min = 3.75
max = 6.25
unit = "uA"
stretch = true
about = "each output current within 25 % of 5 uA"

[[spec]]
name = "ratio_mean_out1"
figure = "mismatch.ratio1_pct"
cell = "bias"
samples = 5
corners = ["tt", "ss_cold"]
reason = "fixture"
statistic = "mean"
min = 95.5
unit = "%"
stretch = true
about = "mean for the 5 sigma figure"

[[goal]]
figure = "ratio_5sigma_out1"
value = "spec.ratio_mean_out1 - 5 * spec.mismatch_out1"
