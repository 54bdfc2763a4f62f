[[spec]]
name = "sfdr"
figure = "model.sfdr_dbc"
min = 68
unit = "dBc"

[[spec]]
name = "cdac_dnl_mid"
figure = "cdac_dnl.dnl_mid_lsb"
samples = 2
statistic = "sigma"
max = 0.3
unit = "LSB"

[[spec]]
name = "bottom_plate_return"
figure = "power.return_lsb"
max = 0.05
unit = "LSB"

[[spec]]
name = "power"
figure = "power.total_uw"
max = 400
unit = "uW"
