# the committed sized design with 0.5 dB end pads at both ends added, for the pad cells' tests
spec = "spec/ku_dsa.toml"
z0_ohm = 50
order = [16, 2, 8, 4]

[switch]
series_width_um = 64
shunt_width_um = 16

[cell.shunt_0p5db]
target_db = 0.5
trim_db = 0.0793
scale = 1

[cell.shunt_1db]
target_db = 1
trim_db = 0.1955
scale = 1

[cell.tpad_2db]
target_db = 2
trim_db = -0.5724
scale = 1
comp_position = "bridge"
comp_ff = 282.2

[cell.tpad_4db]
target_db = 4
trim_db = -0.257
scale = 1
comp_position = "bridge"
comp_ff = 69.27

[cell.tpad_8db]
target_db = 8
trim_db = -0.1342
scale = 1
comp_position = "bridge"
comp_ff = 5.639

[cell.tpad_16db]
target_db = 16
trim_db = -0.7752
scale = 1
comp_position = "centre"
comp_ff = 2.15

[cell.pad_in]
target_db = 0.5
scale = 1

[cell.pad_out]
target_db = 0.5
scale = 1
