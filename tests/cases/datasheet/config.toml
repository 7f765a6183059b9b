# The project's part of the known configuration for tests/test_datasheet.py.
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "startup_time"
figure = "startup.startup_ns"
max = 300
unit = "ns"
