# a sized design that carries a stale series-arm value in the 16 dB bit
spec = "spec/ku_dsa.toml"
z0_ohm = 50
order = [16, 2, 8, 4]

[switch]
series_width_um = 64
shunt_width_um = 16

[cell.shunt_0p5db]
target_db = 0.5
trim_db = 0
scale = 1

[cell.shunt_1db]
target_db = 1
trim_db = 0
scale = 1

[cell.tpad_2db]
target_db = 2
trim_db = 0
scale = 1
comp_position = "bridge"
comp_ff = 5

[cell.tpad_4db]
target_db = 4
trim_db = 0
scale = 1
comp_position = "bridge"
comp_ff = 5

[cell.tpad_8db]
target_db = 8
trim_db = 0
scale = 1
comp_position = "bridge"
comp_ff = 5

[cell.tpad_16db]
r1_ohm = 36.32
target_db = 16
trim_db = 0
scale = 1
comp_position = "bridge"
comp_ff = 5
