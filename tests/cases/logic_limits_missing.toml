[[spec]]
name   = "bandwidth_high"
figure = "model.bw_max_mhz"
max    = 15
unit   = "MHz"

[[spec]]
name   = "peaking"
figure = "model.peaking_db"
max    = 1.5
unit   = "dB"
