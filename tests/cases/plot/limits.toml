# limits of the offset histogram cases

[[corner]]
name = "cold"

[[corner]]
name = "hot"

[[spec]]
name    = "offset"
figure  = "front.offset_mv"
min     = -20
max     = 20
unit    = "mV"
samples = 3
corners = ["cold", "hot"]

[[spec]]
name   = "gain"
figure = "ota.gain_db"
min    = 60
unit   = "dB"
