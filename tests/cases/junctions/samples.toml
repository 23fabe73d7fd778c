include = "tests/cases/junctions/corners.toml"

[[spec]]
name = "voltages_mc"
figure = "switch.soa_violations"
max = 0
samples = 40
