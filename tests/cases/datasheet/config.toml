include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "oe_isolation"
figure = "match.enabled_shift_pct"
max = 1.0
unit = "%"
about = "Largest current shift of an enabled output"
