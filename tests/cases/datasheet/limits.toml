kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 2.7
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 85
res = "bcs"
cap = "bcs"

[[spec]]
name = "line_fast"
figure = "line.sens_pct_per_v"
max = 1.0
unit = "%/V"
about = "Line sensitivity, fast range"

[[spec]]
name = "ratio"
figure = "match.ratio"
min = 9.7
max = 10.3
about = "Fast-to-sleep current ratio"

[[spec]]
name = "enable_started"
figure = "enable.iout_min_pct"
min = 50.0
unit = "%"
about = "Smallest final output current after an enable step"

[[spec]]
name = "iout_typ"
figure = "match.iout_fast_ua"
min = 4.5
max = 5.5
unit = "uA"
corners = ["tt"]
about = "Output current, fast range"

[[spec]]
name = "idd_off"
figure = "supply.idd_off_na"
max = 20.0
unit = "nA"
corners = ["ff_hot"]
about = "Powered-down supply current"

[[spec]]
name = "mismatch_fast_sink"
figure = "match.pair_fast_sink_pct"
samples = 2
statistic = "sigma"
max = 1.0
unit = "%"
about = "Output-to-output mismatch, fast range, two sinks"

[[spec]]
name = "model_agreement"
figure = "model.error_pct"
max = 2.0
unit = "%"
about = "Python model against the transistors"

[[spec]]
name = "noise_estimate"
figure = "model.noise_na_rms"
stretch = true
unit = "nA"
about = "Output noise, an estimate from .noise"

[[spec]]
name = "trim_error"
figure = "trim.mean_error_pct"
max = 1.0
unit = "%"
about = "Mean of the six outputs after trim, from 5.0 uA"

[[spec]]
name = "trim_error_mismatch"
figure = "trim.mean_error_pct"
max = 1.0
unit = "%"
samples = 2
about = "Mean of the six outputs after trim, every mismatch sample"
