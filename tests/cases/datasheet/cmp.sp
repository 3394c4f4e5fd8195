comparator alone
.include $ROOT/level_cmp.spice
X1 a b clk q comparator W=1
.end
