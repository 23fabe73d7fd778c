include = "tests/cases/junctions/corners.toml"

[[spec]
name = "voltages"
