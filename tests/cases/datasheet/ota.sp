amplifier alone
Xdut in out amp
Xload out 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
.end
