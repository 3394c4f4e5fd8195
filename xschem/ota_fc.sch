v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
ota_fc.sch  folded-cascode OTA with switched-capacitor CMFB
------------------------------------------------------------------------} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -100 200 0 0 {name=p1000 lab=inp}
C {ipin.sym} -100 240 0 0 {name=p1001 lab=inm}
C {opin.sym} -100 280 0 0 {name=p1002 lab=outp}
C {opin.sym} -100 320 0 0 {name=p1003 lab=outm}
C {iopin.sym} -100 360 0 0 {name=p1004 lab=cmfb}
C {ipin.sym} -100 400 0 0 {name=p1005 lab=vcm}
C {ipin.sym} -100 440 0 0 {name=p1006 lab=cmfb_rfsh}
C {ipin.sym} -100 480 0 0 {name=p1007 lab=cmfb_rfsh_b}
C {ipin.sym} -100 520 0 0 {name=p1008 lab=nbias}
C {ipin.sym} -100 560 0 0 {name=p1009 lab=pbias}
C {ipin.sym} -100 600 0 0 {name=p1010 lab=ncas}
C {ipin.sym} -100 640 0 0 {name=p1011 lab=pcas}
C {iopin.sym} -100 680 0 0 {name=p1012 lab=vdd}
C {iopin.sym} -100 720 0 0 {name=p1013 lab=vss}
T {input pair and tail} 200 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M1
W=24
L=0.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l2 lab=foldm}
C {lab_pin.sym} 180 200 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 220 230 0 0 {name=l4 lab=tail}
C {lab_pin.sym} 220 200 0 0 {name=l5 lab=vss}
T {LVT keeps the tail saturated at vcm, ss, -40 C} 160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 200 0 0 {name=M2
W=24
L=0.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 480 170 0 0 {name=l8 lab=foldp}
C {lab_pin.sym} 440 200 0 0 {name=l9 lab=inm}
C {lab_pin.sym} 480 230 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 480 200 0 0 {name=l11 lab=vss}
T {gm 0.49 mS at 25 uA, L 0.75 for gain} 420 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M3
W=2
L=1
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 170 0 0 {name=l14 lab=tail}
C {lab_pin.sym} 700 200 0 0 {name=l15 lab=nbias}
C {lab_pin.sym} 740 230 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 740 200 0 0 {name=l17 lab=vss}
T {10 bias units (W 2 L 1), 50 uA} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 200 0 0 {name=M4
W=10
L=4
nf=1
mult=22
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1000 230 0 0 {name=l20 lab=foldm}
C {lab_pin.sym} 960 200 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} 1000 170 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1000 200 0 0 {name=l23 lab=vdd}
T {22 bias units (W 10 L 4), 55 uA} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 200 0 0 {name=M5
W=10
L=4
nf=1
mult=22
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1260 230 0 0 {name=l26 lab=foldp}
C {lab_pin.sym} 1220 200 0 0 {name=l27 lab=pbias}
C {lab_pin.sym} 1260 170 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1260 200 0 0 {name=l29 lab=vdd}
T {22 bias units (W 10 L 4), 55 uA} 1200 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 200 0 0 {name=M6
W=64
L=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 230 0 0 {name=l32 lab=outm}
C {lab_pin.sym} 1480 200 0 0 {name=l33 lab=pcas}
C {lab_pin.sym} 1520 170 0 0 {name=l34 lab=foldm}
C {lab_pin.sym} 1520 200 0 0 {name=l35 lab=vdd}
T {vdsat 0.19 V at ss_hot, L 1.5 for gain} 1460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 200 0 0 {name=M7
W=64
L=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1780 230 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 1740 200 0 0 {name=l39 lab=pcas}
C {lab_pin.sym} 1780 170 0 0 {name=l40 lab=foldp}
C {lab_pin.sym} 1780 200 0 0 {name=l41 lab=vdd}
T {vdsat 0.19 V at ss_hot, L 1.5 for gain} 1720 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 200 0 0 {name=M8
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2040 170 0 0 {name=l44 lab=outm}
C {lab_pin.sym} 2000 200 0 0 {name=l45 lab=ncas}
C {lab_pin.sym} 2040 230 0 0 {name=l46 lab=sinkm}
C {lab_pin.sym} 2040 200 0 0 {name=l47 lab=vss}
T {L 1 for gain, vdsat 0.2 V at ss_hot} 1980 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M9
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 0 {name=l50 lab=outp}
C {lab_pin.sym} 180 400 0 0 {name=l51 lab=ncas}
C {lab_pin.sym} 220 430 0 0 {name=l52 lab=sinkp}
C {lab_pin.sym} 220 400 0 0 {name=l53 lab=vss}
T {L 1 for gain, vdsat 0.2 V at ss_hot} 160 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=M10
W=2
L=1
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 370 0 0 {name=l56 lab=sinkm}
C {lab_pin.sym} 440 400 0 0 {name=l57 lab=cmfb}
C {lab_pin.sym} 480 430 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 480 400 0 0 {name=l59 lab=vss}
T {6 bias units (W 2 L 1), 30 uA when cmfb = nbias} 420 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M11
W=2
L=1
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 370 0 0 {name=l62 lab=sinkp}
C {lab_pin.sym} 700 400 0 0 {name=l63 lab=cmfb}
C {lab_pin.sym} 740 430 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 740 400 0 0 {name=l65 lab=vss}
T {6 bias units (W 2 L 1), 30 uA when cmfb = nbias} 680 440 0 0 0.2 0.2 {}
T {dummies at the ends of the pair row} 200 730 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 800 0 0 {name=MD1
W=6
L=0.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 770 0 0 {name=l300 lab=tail}
C {lab_pin.sym} 180 800 0 0 {name=l301 lab=tail}
C {lab_pin.sym} 220 830 0 0 {name=l302 lab=tail}
C {lab_pin.sym} 220 800 0 0 {name=l303 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 800 0 0 {name=MD2
W=6
L=0.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 480 770 0 0 {name=l310 lab=tail}
C {lab_pin.sym} 440 800 0 0 {name=l311 lab=tail}
C {lab_pin.sym} 480 830 0 0 {name=l312 lab=tail}
C {lab_pin.sym} 480 800 0 0 {name=l313 lab=vss}
T {share the tail columns, gates on the tail} 160 840 0 0 0.2 0.2 {}
T {switched-capacitor CMFB} 200 1330 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1400 0 0 {name=C1 model=cap_mim_m3_1 W=6.4 L=14.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1370 0 0 {name=l69 lab=outp}
C {lab_pin.sym} 200 1430 0 0 {name=l70 lab=cmfb}
T {Cc 190 fF, large beside the sink gates on cmfb, so the rotor step moves the output common mode by about 3 mV} 160 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1400 0 0 {name=C2 model=cap_mim_m3_1 W=6.4 L=14.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 1370 0 0 {name=l73 lab=outm}
C {lab_pin.sym} 460 1430 0 0 {name=l74 lab=cmfb}
T {Cc 190 fF} 420 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1400 0 0 {name=C3 model=cap_mim_m3_1 W=12.8 L=22.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 1370 0 0 {name=l77 lab=storep}
C {lab_pin.sym} 720 1430 0 0 {name=l78 lab=holdp}
T {Cs 590 fF, three times Cc, corrects 0.7 of the CM error per refresh} 680 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1400 0 0 {name=C4 model=cap_mim_m3_1 W=12.8 L=22.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 1370 0 0 {name=l81 lab=storem}
C {lab_pin.sym} 980 1430 0 0 {name=l82 lab=holdm}
T {Cs 590 fF} 940 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1600 0 0 {name=MRpn
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 1570 0 0 {name=l85 lab=outp}
C {lab_pin.sym} 180 1600 0 0 {name=l86 lab=late_p}
C {lab_pin.sym} 220 1630 0 0 {name=l87 lab=storep}
C {lab_pin.sym} 220 1600 0 0 {name=l88 lab=vss}
T {min L, settles 150 fF in a few ns} 160 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1600 0 0 {name=MRpp
W=4.0
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 480 1630 0 0 {name=l91 lab=storep}
C {lab_pin.sym} 440 1600 0 0 {name=l92 lab=late_b_p}
C {lab_pin.sym} 480 1570 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 480 1600 0 0 {name=l94 lab=vdd}
T {twice the nfet W} 420 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1600 0 0 {name=MIpn
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 1570 0 0 {name=l97 lab=vcm}
C {lab_pin.sym} 700 1600 0 0 {name=l98 lab=late_b_p}
C {lab_pin.sym} 740 1630 0 0 {name=l99 lab=storep}
C {lab_pin.sym} 740 1600 0 0 {name=l100 lab=vss}
T {min L, settles 150 fF in a few ns} 680 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 1600 0 0 {name=MIpp
W=4.0
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1000 1630 0 0 {name=l103 lab=storep}
C {lab_pin.sym} 960 1600 0 0 {name=l104 lab=late_p}
C {lab_pin.sym} 1000 1570 0 0 {name=l105 lab=vcm}
C {lab_pin.sym} 1000 1600 0 0 {name=l106 lab=vdd}
T {twice the nfet W} 940 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1600 0 0 {name=MCp
W=0.84
L=0.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1260 1570 0 0 {name=l109 lab=cmfb}
C {lab_pin.sym} 1220 1600 0 0 {name=l110 lab=cmfb_rfsh}
C {lab_pin.sym} 1260 1630 0 0 {name=l111 lab=holdp}
C {lab_pin.sym} 1260 1600 0 0 {name=l112 lab=vss}
T {cmfb near 0.7 V, nfet alone, small charge} 1200 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1600 0 0 {name=MBp
W=0.84
L=0.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 1570 0 0 {name=l115 lab=nbias}
C {lab_pin.sym} 1480 1600 0 0 {name=l116 lab=cmfb_rfsh_b}
C {lab_pin.sym} 1520 1630 0 0 {name=l117 lab=holdp}
C {lab_pin.sym} 1520 1600 0 0 {name=l118 lab=vss}
T {as MCp and MCm} 1460 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 1600 0 0 {name=MDCp
W=0.42
L=0.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1780 1570 0 0 {name=l121 lab=cmfb}
C {lab_pin.sym} 1740 1600 0 0 {name=l122 lab=cmfb_rfsh_b}
C {lab_pin.sym} 1780 1630 0 0 {name=l123 lab=cmfb}
C {lab_pin.sym} 1780 1600 0 0 {name=l124 lab=vss}
T {half-size dummy of MCp} 1720 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 1600 0 0 {name=MDBp
W=0.42
L=0.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2040 1570 0 0 {name=l127 lab=holdp}
C {lab_pin.sym} 2000 1600 0 0 {name=l128 lab=cmfb_rfsh}
C {lab_pin.sym} 2040 1630 0 0 {name=l129 lab=holdp}
C {lab_pin.sym} 2040 1600 0 0 {name=l130 lab=vss}
T {half-size dummy of MBp} 1980 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1800 0 0 {name=MRmn
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 1770 0 0 {name=l133 lab=outm}
C {lab_pin.sym} 180 1800 0 0 {name=l134 lab=late_m}
C {lab_pin.sym} 220 1830 0 0 {name=l135 lab=storem}
C {lab_pin.sym} 220 1800 0 0 {name=l136 lab=vss}
T {min L, settles 150 fF in a few ns} 160 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1800 0 0 {name=MRmp
W=4.0
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 480 1830 0 0 {name=l139 lab=storem}
C {lab_pin.sym} 440 1800 0 0 {name=l140 lab=late_b_m}
C {lab_pin.sym} 480 1770 0 0 {name=l141 lab=outm}
C {lab_pin.sym} 480 1800 0 0 {name=l142 lab=vdd}
T {twice the nfet W} 420 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1800 0 0 {name=MImn
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 1770 0 0 {name=l145 lab=vcm}
C {lab_pin.sym} 700 1800 0 0 {name=l146 lab=late_b_m}
C {lab_pin.sym} 740 1830 0 0 {name=l147 lab=storem}
C {lab_pin.sym} 740 1800 0 0 {name=l148 lab=vss}
T {min L, settles 150 fF in a few ns} 680 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 1800 0 0 {name=MImp
W=4.0
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1000 1830 0 0 {name=l151 lab=storem}
C {lab_pin.sym} 960 1800 0 0 {name=l152 lab=late_m}
C {lab_pin.sym} 1000 1770 0 0 {name=l153 lab=vcm}
C {lab_pin.sym} 1000 1800 0 0 {name=l154 lab=vdd}
T {twice the nfet W} 940 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1800 0 0 {name=MCm
W=0.84
L=0.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1260 1770 0 0 {name=l157 lab=cmfb}
C {lab_pin.sym} 1220 1800 0 0 {name=l158 lab=cmfb_rfsh}
C {lab_pin.sym} 1260 1830 0 0 {name=l159 lab=holdm}
C {lab_pin.sym} 1260 1800 0 0 {name=l160 lab=vss}
T {cmfb near 0.7 V, nfet alone, small charge} 1200 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1800 0 0 {name=MBm
W=0.84
L=0.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 1770 0 0 {name=l163 lab=nbias}
C {lab_pin.sym} 1480 1800 0 0 {name=l164 lab=cmfb_rfsh_b}
C {lab_pin.sym} 1520 1830 0 0 {name=l165 lab=holdm}
C {lab_pin.sym} 1520 1800 0 0 {name=l166 lab=vss}
T {as MCp and MCm} 1460 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 1800 0 0 {name=MDCm
W=0.42
L=0.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1780 1770 0 0 {name=l169 lab=cmfb}
C {lab_pin.sym} 1740 1800 0 0 {name=l170 lab=cmfb_rfsh_b}
C {lab_pin.sym} 1780 1830 0 0 {name=l171 lab=cmfb}
C {lab_pin.sym} 1780 1800 0 0 {name=l172 lab=vss}
T {half-size dummy of MCm} 1720 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 1800 0 0 {name=MDBm
W=0.42
L=0.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2040 1770 0 0 {name=l175 lab=holdm}
C {lab_pin.sym} 2000 1800 0 0 {name=l176 lab=cmfb_rfsh}
C {lab_pin.sym} 2040 1830 0 0 {name=l177 lab=holdm}
C {lab_pin.sym} 2040 1800 0 0 {name=l178 lab=vss}
T {half-size dummy of MBm} 1980 1840 0 0 0.2 0.2 {}
T {refresh delay for bottom-plate order} 200 1930 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2000 0 0 {name=MIApn
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1970 0 0 {name=l900 lab=late_b_p}
C {lab_pin.sym} 180 2000 0 0 {name=l901 lab=cmfb_rfsh}
C {lab_pin.sym} 220 2030 0 0 {name=l902 lab=vss}
C {lab_pin.sym} 220 2000 0 0 {name=l903 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 2000 0 0 {name=MIApp
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 480 2030 0 0 {name=l904 lab=late_b_p}
C {lab_pin.sym} 440 2000 0 0 {name=l905 lab=cmfb_rfsh}
C {lab_pin.sym} 480 1970 0 0 {name=l906 lab=vdd}
C {lab_pin.sym} 480 2000 0 0 {name=l907 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 2000 0 0 {name=MIBpn
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 1970 0 0 {name=l908 lab=late_p}
C {lab_pin.sym} 700 2000 0 0 {name=l909 lab=late_b_p}
C {lab_pin.sym} 740 2030 0 0 {name=l910 lab=vss}
C {lab_pin.sym} 740 2000 0 0 {name=l911 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 980 2000 0 0 {name=MIBpp
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1000 2030 0 0 {name=l912 lab=late_p}
C {lab_pin.sym} 960 2000 0 0 {name=l913 lab=late_b_p}
C {lab_pin.sym} 1000 1970 0 0 {name=l914 lab=vdd}
C {lab_pin.sym} 1000 2000 0 0 {name=l915 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2000 0 0 {name=MIAmn
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 1970 0 0 {name=l916 lab=late_b_m}
C {lab_pin.sym} 1220 2000 0 0 {name=l917 lab=cmfb_rfsh}
C {lab_pin.sym} 1260 2030 0 0 {name=l918 lab=vss}
C {lab_pin.sym} 1260 2000 0 0 {name=l919 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 2000 0 0 {name=MIAmp
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1520 2030 0 0 {name=l920 lab=late_b_m}
C {lab_pin.sym} 1480 2000 0 0 {name=l921 lab=cmfb_rfsh}
C {lab_pin.sym} 1520 1970 0 0 {name=l922 lab=vdd}
C {lab_pin.sym} 1520 2000 0 0 {name=l923 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2000 0 0 {name=MIBmn
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 1970 0 0 {name=l924 lab=late_m}
C {lab_pin.sym} 1740 2000 0 0 {name=l925 lab=late_b_m}
C {lab_pin.sym} 1780 2030 0 0 {name=l926 lab=vss}
C {lab_pin.sym} 1780 2000 0 0 {name=l927 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2020 2000 0 0 {name=MIBmp
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2040 2030 0 0 {name=l928 lab=late_m}
C {lab_pin.sym} 2000 2000 0 0 {name=l929 lab=late_b_m}
C {lab_pin.sym} 2040 1970 0 0 {name=l930 lab=vdd}
C {lab_pin.sym} 2040 2000 0 0 {name=l931 lab=vdd}
T {kit inverter sizes, so the top-plate switches open about 0.4 ns after the cmfb-side ones at tt} 200 2040 0 0 0.2 0.2 {}
