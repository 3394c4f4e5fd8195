# configuration of the offset histogram cases
include = "limits.toml"

[[spec]]
name      = "offset_sigma"
figure    = "front.offset_mv"
max       = 1.5
unit      = "mV"
samples   = 3
statistic = "sigma"
corners   = ["cold", "hot"]
