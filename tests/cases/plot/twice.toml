# two sample rows of one figure
include = "limits.toml"

[[spec]]
name    = "offset_again"
figure  = "front.offset_mv"
max     = 30
unit    = "mV"
samples = 3
