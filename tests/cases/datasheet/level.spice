* level holding the drawn cell on a continuation line
.subckt top in out
Xamp in out
+ amp
Xsw in out vdd 0 switch
.ends
