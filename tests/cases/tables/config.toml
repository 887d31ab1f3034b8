include = "limits.toml"

[[spec]]
name = "device_stress_v"
figure = "stress.device_stress_v"
max = 1.95
unit = "V"
