# tables of the reader cases
name = "cases"
kind = "models"

[models]
no_liberty = true

[[corner]]
name    = "tt"
process = "tt"
temp    = 27

[[corner]]
name    = "slow"
process = "ss"   # high capacitance
temp    = -40

[[spec]]
name    = "gain"
figure  = "ota.gain_db"
min     = 60
corners = ["tt", "slow"]
note    = this key is not asked for and is passed by

[[spec]]
name    = "settling"
figure  = "settle.settle_ns"
max     = 2.5e2
at      = {vdd5 = 5.5}
limits  = [1.5, -2e-3]
