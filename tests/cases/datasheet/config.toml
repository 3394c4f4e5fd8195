# configuration of the datasheet table cases
include = "limits.toml"

[[cell]]
name   = "amp"
layout = "build/amp.gds"

[[cell]]
name      = "switch"
schematic = "switch.spice"

[[bench]]
name = "ota"
deck = "ota.sp"

[[bench]]
name = "front"
deck = "front.sp"

[[bench]]
name = "cmp"
deck = "cmp.sp"

[[bench]]
name    = "noise"
command = "tclsh noise.tcl"
cell    = "amp"

[[spec]]
name      = "offset_sigma"
figure    = "front.offset_mv"
max       = 1.5
unit      = "mV"
samples   = 3
statistic = "sigma"
corners   = ["slow", "fast"]

[[spec]]
name   = "decision"
figure = "cmp.delay_ns"
max    = 5
unit   = "ns"
