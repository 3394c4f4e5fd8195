* comparator level without a drawn cell
.subckt comparator a b clk q
Xsw a q vdd 0 switch
.ends
