front through a SPICE level
.include $ROOT/level.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
xtop in out top
.end
