# ----------------------------------------------------------------------------
# limits.toml  three corners and three rows for the datasheet tests
# ----------------------------------------------------------------------------
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 85

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -20

[[spec]]
name = "edge"
figure = "ac.edge_mhz"
min = 4.85
max = 5.15
unit = "MHz"
about = "-3 dB edge with Vc tuned"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 3.0
samples = 30
statistic = "sigma"
unit = "mV"
about = "input-referred offset"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 5.5
unit = "mW"
corners = ["tt"]
reason = "typical only"
about = "whole filter"
