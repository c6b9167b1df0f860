[[spec]]
name   = "bandwidth_low"
figure = "model.bw_min_mhz"
min    = 5000
unit   = "kHz"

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
