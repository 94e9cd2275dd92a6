include = "tests/cases/crossings/limits.toml"
name = "crossings_case"

[[corner]]
name = "hot_high"
process = "ff"
vdd = 3.6
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "cold_low"
process = "ss"
vdd = 2.7
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
