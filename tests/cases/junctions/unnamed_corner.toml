[[corner]]
process = "tt"

[[spec]]
name = "voltages"
figure = "switch.soa_violations"
max = 0
