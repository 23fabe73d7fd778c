include = "tests/cases/junctions/corners.toml"

[[spec]]
name = "voltages"
figure = "switch.soa_violations"
max = 0

[[spec]]
name = "dpdt_match"
figure = "switch.dpdt_rl_db"
min = 15
unit = "dB"

[[spec]]
name = "spdt_loss_goal"
figure = "switch.spdt_il_db"
max = 1.2
unit = "dB"
stretch = true

[[spec]]
name = "ron_typical"
figure = "switch.series_ron_ohm"
max = 11
corners = ["tt"]
reason = "a row held at the typical corner only"

[[spec]]
name = "other_bench"
figure = "sp64.rms_amp_db"
max = 0.5
