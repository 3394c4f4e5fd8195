# limits of the datasheet table cases

kind = "models"

[[corner]]
name    = "tt"
process = "tt"

[[corner]]
name    = "slow"
process = "ss"

[[corner]]
name    = "fast"
process = "ff"

[[spec]]
name   = "gain"
figure = "ota.gain_db"
min    = 60
unit   = "dB"
about  = "OTA DC gain"

[[spec]]
name    = "tap_mismatch"
figure  = "front.b0"
min     = 1.96
max     = 2.04
samples = 3
corners = ["slow"]
reason  = "mismatch at the slow corner only"
about   = "current tap, 3 mismatch runs"

[[spec]]
name    = "noise"
figure  = "noise.vn_mv"
max     = 1.2
unit    = "mV rms"
stretch = true
corners = ["tt"]
at      = {temp = 105}

[[spec]]
name    = "agreement"
figure  = "model.density_error"
max     = 0.04
