# a sized design cut short inside a table
spec = "spec/ku_dsa.toml"
z0_ohm = 50
order = [16, 2, 8
