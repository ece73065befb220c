include = "tests/cases/config/limits.toml"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.62
temp = 125
