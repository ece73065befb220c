include = "tests/cases/config/limits.toml
[[corner]
