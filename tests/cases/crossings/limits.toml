kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "hot"
process = "ff"
vdd = 3.6
temp = 85

[[spec]]
name = "line_fast"
figure = "line.sens_pct_per_v"
max = 1.0
unit = "%/V"

[[spec]]
name = "line_fast_typ"
figure = "line.sens_pct_per_v"
max = 0.3
unit = "%/V"
stretch = true
corners = ["tt"]

[[spec]]
name = "phase_margin"
figure = "loopgain.phase_margin_deg"
min = 45.0
unit = "deg"

[[spec]]
name = "ratio"
figure = "supply.ratio"
min = 9.7
max = 10.3

[[spec]]
name = "ratio_sigma"
figure = "supply.ratio"
samples = 30
statistic = "sigma/mean"
max = 0.01

[[spec]]
name = "idd_off"
figure = "supply.idd_off_na"
max = 20.0
unit = "nA"
corners = ["hot"]

[[spec]]
name = "model_agreement"
figure = "model.error_pct"
max = 2.0
unit = "%"
