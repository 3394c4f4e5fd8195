# rows.toml  rows for the crossed table tests

kind = "models"

[[corner]]
name    = "hot"
process = "ss"

[[bench]]
name = "ota"
deck = "benches/ota.sp"

[[spec]]
name   = "ota_gain"
figure = "ota.gain_db"
min    = 60
unit   = "dB"

[[spec]]
name   = "settle_first"
figure = "settle.settle_ns"   # two rows on one figure
max    = 250

[[spec]]
name   = "settle_second"
figure = "settle.settle_ns"
max    = 150

[[spec]]
name    = "noise"
figure  = "noise.vn_mv"
max     = 1.2
stretch = true
