pdk = "ihp-sg13g2"

[band]
low_ghz = 12.0
low_ghz = 13.0
high_ghz = 16.0
z0_ohm = 50.0
