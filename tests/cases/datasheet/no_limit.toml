[[corner]]
name = "tt"

[[spec]]
name   = "gain"
figure = "ota.gain_db"
unit   = "dB"
