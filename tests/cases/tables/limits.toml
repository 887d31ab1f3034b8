[[spec]]
name = "wake_up"
figure = "wake.t_wake_us"
max = 2.0
unit = "us"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 56
unit = "dB"
samples = 10
