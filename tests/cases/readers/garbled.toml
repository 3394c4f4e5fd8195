[[spec]]
name   = "gain"
figure = "ota.gain_db"

[[spec]]
name   = "settling"
figure = "settle.settle_ns
