include = "limits.toml"

[[spec]]
name = "device_stress_v"
figure = "stress.device_stress_v"
max = 1.95
unit = "V"

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 2.0
unit = "mV"
samples = 30
statistic = "sigma"
