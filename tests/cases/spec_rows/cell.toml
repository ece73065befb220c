# configuration of the spec_rows tests
include = "tests/cases/spec_rows/limits.toml"

[[spec]]
name = "startup_hot"
figure = "startup.cycles"
max = 20
stretch = true
about = "start-up at the hot corners"
