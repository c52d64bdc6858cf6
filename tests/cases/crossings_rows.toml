include = "tests/cases/crossings_limits.toml"

[[spec]]
name = "pd_current"
figure = "func.pd_ua"
max = 10
