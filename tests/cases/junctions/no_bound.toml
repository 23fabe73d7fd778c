include = "tests/cases/junctions/corners.toml"

[[spec]]
name = "voltages"
figure = "switch.soa_violations"
