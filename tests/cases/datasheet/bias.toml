# Configuration of the small specification for tests/test_datasheet.py
include = "tests/cases/datasheet/limits.toml"

[library]
cells = ["bias"]

[[cell]]
name = "bias"
layout = "build/bias/bias.gds"
schematic = "build/bias/bias.spice"
lef = ["build/bias/bias.lef"]
parasitics = "c"
extracted = "build/bias/bias_merged.spice"

[[bench]]
name = "current"
deck = "tests/cases/current.sp"
minutes = 1

[[spec]]
name = "sink_current_tt"
figure = "current.iout_ua"
cell = "bias"
corners = ["tt"]
reason = "fixture"
min = 4.5
max = 5.5
unit = "uA"
about = "each sink at tt"
