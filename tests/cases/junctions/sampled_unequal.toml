include = "tests/cases/junctions/corners.toml"

[[spec]]
name = "rms_mc"
figure = "short.rms_amp_db"
max = 0.5
samples = 40

[[spec]]
name = "steps_mc"
figure = "short.nonmonotonic_steps"
max = 0
samples = 30
