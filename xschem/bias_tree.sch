v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
bias_tree.sch  current mirrors, cascode biases and vcm divider
------------------------------------------------------------------------} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -100 200 0 0 {name=p1000 lab=iref}
C {opin.sym} -100 240 0 0 {name=p1001 lab=vcm}
C {opin.sym} -100 280 0 0 {name=p1002 lab=nbias_ca}
C {opin.sym} -100 320 0 0 {name=p1003 lab=pbias_ca}
C {opin.sym} -100 360 0 0 {name=p1004 lab=ncas_ca}
C {opin.sym} -100 400 0 0 {name=p1005 lab=pcas_ca}
C {opin.sym} -100 440 0 0 {name=p1006 lab=nbias_ld}
C {opin.sym} -100 480 0 0 {name=p1007 lab=pbias_ld}
C {opin.sym} -100 520 0 0 {name=p1008 lab=ncas_ld}
C {opin.sym} -100 560 0 0 {name=p1009 lab=pcas_ld}
C {opin.sym} -100 600 0 0 {name=p1010 lab=nbias_cmp}
C {iopin.sym} -100 640 0 0 {name=p1011 lab=vdd}
C {iopin.sym} -100 680 0 0 {name=p1012 lab=vss}
T {Every bias is mirrored from the bench reference and there is no self-biased loop, so no start-up circuit is needed.} 200 60 0 0 0.25 0.25 {}
T {The nbias diodes are single OTA bias units (nfet W 2 L 1, 5 uA at the charge amplifier) and the PMOS units pfet_lvt W 10 L 4 at 2.5 uA, the same fingers as the OTA sources.} 200 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN0
W=1
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l3 lab=iref}
C {lab_pin.sym} 180 200 0 0 {name=l4 lab=iref}
C {lab_pin.sym} 220 230 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l6 lab=vss}
T {four units at 10 uA} 160 240 0 0 0.2 0.2 {}
T {charge amplifier biases, 2.5 uA branches} 200 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN1
W=1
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
C {lab_pin.sym} 220 370 0 0 {name=l10 lab=pbias_ca}
C {lab_pin.sym} 180 400 0 0 {name=l11 lab=iref}
C {lab_pin.sym} 220 430 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l13 lab=vss}
T {2.5 uA} 160 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 400 0 0 {name=MP1
W=10
L=4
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
C {lab_pin.sym} 480 430 0 0 {name=l16 lab=pbias_ca}
C {lab_pin.sym} 440 400 0 0 {name=l17 lab=pbias_ca}
C {lab_pin.sym} 480 370 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 480 400 0 0 {name=l19 lab=vdd}
T {unit diode} 420 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 400 0 0 {name=MP2
W=20
L=4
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
C {lab_pin.sym} 740 430 0 0 {name=l22 lab=nbias_ca}
C {lab_pin.sym} 700 400 0 0 {name=l23 lab=pbias_ca}
C {lab_pin.sym} 740 370 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 740 400 0 0 {name=l25 lab=vdd}
T {5 uA, two PMOS units} 680 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=MN2
W=2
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
C {lab_pin.sym} 1000 370 0 0 {name=l28 lab=nbias_ca}
C {lab_pin.sym} 960 400 0 0 {name=l29 lab=nbias_ca}
C {lab_pin.sym} 1000 430 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1000 400 0 0 {name=l31 lab=vss}
T {OTA bias unit (W 2 L 1) diode} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 400 0 0 {name=MP3
W=10
L=4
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
C {lab_pin.sym} 1260 430 0 0 {name=l34 lab=ncas_ca}
C {lab_pin.sym} 1220 400 0 0 {name=l35 lab=pbias_ca}
C {lab_pin.sym} 1260 370 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 1260 400 0 0 {name=l37 lab=vdd}
T {2.5 uA} 1200 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MN3
W=0.5
L=8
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
C {lab_pin.sym} 1520 370 0 0 {name=l40 lab=ncas_ca}
C {lab_pin.sym} 1480 400 0 0 {name=l41 lab=ncas_ca}
C {lab_pin.sym} 1520 430 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l43 lab=vss}
T {W/L 1/16 puts the sinks 0.4 V above vss} 1460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 400 0 0 {name=MN4
W=1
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
C {lab_pin.sym} 1780 370 0 0 {name=l46 lab=pcas_ca}
C {lab_pin.sym} 1740 400 0 0 {name=l47 lab=iref}
C {lab_pin.sym} 1780 430 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1780 400 0 0 {name=l49 lab=vss}
T {2.5 uA} 1720 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 400 0 0 {name=MP4
W=1
L=4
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
C {lab_pin.sym} 2040 430 0 0 {name=l52 lab=pcas_ca}
C {lab_pin.sym} 2000 400 0 0 {name=l53 lab=pcas_ca}
C {lab_pin.sym} 2040 370 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 2040 400 0 0 {name=l55 lab=vdd}
T {W/L 1/4 splits the PMOS headroom} 1980 440 0 0 0.2 0.2 {}
T {lead biases, 1.9 uA branches for 0.75 of the current} 200 730 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MN5
W=0.75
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
C {lab_pin.sym} 220 770 0 0 {name=l59 lab=pbias_ld}
C {lab_pin.sym} 180 800 0 0 {name=l60 lab=iref}
C {lab_pin.sym} 220 830 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l62 lab=vss}
T {1.9 uA} 160 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 800 0 0 {name=MP5
W=10
L=4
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
C {lab_pin.sym} 480 830 0 0 {name=l65 lab=pbias_ld}
C {lab_pin.sym} 440 800 0 0 {name=l66 lab=pbias_ld}
C {lab_pin.sym} 480 770 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 480 800 0 0 {name=l68 lab=vdd}
T {unit diode} 420 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 800 0 0 {name=MP6
W=15
L=4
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
C {lab_pin.sym} 740 830 0 0 {name=l71 lab=nbias_ld}
C {lab_pin.sym} 700 800 0 0 {name=l72 lab=pbias_ca}
C {lab_pin.sym} 740 770 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 740 800 0 0 {name=l74 lab=vdd}
T {3.8 uA, two PMOS units of W 7.5} 680 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 800 0 0 {name=MN6
W=2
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
C {lab_pin.sym} 1000 770 0 0 {name=l77 lab=nbias_ld}
C {lab_pin.sym} 960 800 0 0 {name=l78 lab=nbias_ld}
C {lab_pin.sym} 1000 830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1000 800 0 0 {name=l80 lab=vss}
T {OTA bias unit (W 2 L 1) diode} 940 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 800 0 0 {name=MP7
W=7.5
L=4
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
C {lab_pin.sym} 1260 830 0 0 {name=l83 lab=ncas_ld}
C {lab_pin.sym} 1220 800 0 0 {name=l84 lab=pbias_ca}
C {lab_pin.sym} 1260 770 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1260 800 0 0 {name=l86 lab=vdd}
T {1.9 uA} 1200 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MN7
W=0.5
L=8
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
C {lab_pin.sym} 1520 770 0 0 {name=l89 lab=ncas_ld}
C {lab_pin.sym} 1480 800 0 0 {name=l90 lab=ncas_ld}
C {lab_pin.sym} 1520 830 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l92 lab=vss}
T {as MN3} 1460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 800 0 0 {name=MN8
W=0.75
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
C {lab_pin.sym} 1780 770 0 0 {name=l95 lab=pcas_ld}
C {lab_pin.sym} 1740 800 0 0 {name=l96 lab=iref}
C {lab_pin.sym} 1780 830 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1780 800 0 0 {name=l98 lab=vss}
T {1.9 uA} 1720 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 800 0 0 {name=MP8
W=1
L=4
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
C {lab_pin.sym} 2040 830 0 0 {name=l101 lab=pcas_ld}
C {lab_pin.sym} 2000 800 0 0 {name=l102 lab=pcas_ld}
C {lab_pin.sym} 2040 770 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2040 800 0 0 {name=l104 lab=vdd}
T {as MP4} 1980 840 0 0 0.2 0.2 {}
T {comparator bias} 200 1130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1200 0 0 {name=MP9
W=10
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 1230 0 0 {name=l108 lab=nbias_cmp}
C {lab_pin.sym} 180 1200 0 0 {name=l109 lab=pbias_ca}
C {lab_pin.sym} 220 1170 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l111 lab=vdd}
T {5 uA} 160 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1200 0 0 {name=MN9
W=2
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
C {lab_pin.sym} 480 1170 0 0 {name=l114 lab=nbias_cmp}
C {lab_pin.sym} 440 1200 0 0 {name=l115 lab=nbias_cmp}
C {lab_pin.sym} 480 1230 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 480 1200 0 0 {name=l117 lab=vss}
T {5 uA diode for the comparator mirror} 420 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1200 0 0 {name=CB1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l120 lab=nbias_ca}
C {lab_pin.sym} 720 1230 0 0 {name=l121 lab=vss}
T {1 pF, absorbs CMFB refresh kicks} 680 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1200 0 0 {name=CB2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 1170 0 0 {name=l124 lab=nbias_ld}
C {lab_pin.sym} 980 1230 0 0 {name=l125 lab=vss}
T {1 pF, absorbs CMFB refresh kicks} 940 1240 0 0 0.2 0.2 {}
T {vcm divider and decoupling} 200 1330 0 0 0.3 0.3 {}
T {R1 to R20: 5.3 kOhm units, 9 over 11 gives 0.55 vdd at 17 uA} 200 1370 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 1400 0 0 {name=R1
W=0.69
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1370 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 200 1430 0 0 {name=l131 lab=div1}
C {lab_pin.sym} 180 1400 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 1400 0 0 {name=R2
W=0.69
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 460 1370 0 0 {name=l134 lab=div1}
C {lab_pin.sym} 460 1430 0 0 {name=l135 lab=div2}
C {lab_pin.sym} 440 1400 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 1400 0 0 {name=R3
W=0.69
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 1370 0 0 {name=l138 lab=div2}
C {lab_pin.sym} 720 1430 0 0 {name=l139 lab=div3}
C {lab_pin.sym} 700 1400 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 1400 0 0 {name=R4
W=0.69
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 980 1370 0 0 {name=l142 lab=div3}
C {lab_pin.sym} 980 1430 0 0 {name=l143 lab=div4}
C {lab_pin.sym} 960 1400 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1240 1400 0 0 {name=R5
W=0.69
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1240 1370 0 0 {name=l146 lab=div4}
C {lab_pin.sym} 1240 1430 0 0 {name=l147 lab=div5}
C {lab_pin.sym} 1220 1400 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 1400 0 0 {name=R6
W=0.69
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 1370 0 0 {name=l150 lab=div5}
C {lab_pin.sym} 1500 1430 0 0 {name=l151 lab=div6}
C {lab_pin.sym} 1480 1400 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1760 1400 0 0 {name=R7
W=0.69
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 1370 0 0 {name=l154 lab=div6}
C {lab_pin.sym} 1760 1430 0 0 {name=l155 lab=div7}
C {lab_pin.sym} 1740 1400 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2020 1400 0 0 {name=R8
W=0.69
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2020 1370 0 0 {name=l158 lab=div7}
C {lab_pin.sym} 2020 1430 0 0 {name=l159 lab=div8}
C {lab_pin.sym} 2000 1400 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1600 0 0 {name=R9
W=0.69
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1570 0 0 {name=l162 lab=div8}
C {lab_pin.sym} 200 1630 0 0 {name=l163 lab=vcm}
C {lab_pin.sym} 180 1600 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 1600 0 0 {name=R10
W=0.69
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 460 1570 0 0 {name=l166 lab=vcm}
C {lab_pin.sym} 460 1630 0 0 {name=l167 lab=div10}
C {lab_pin.sym} 440 1600 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 1600 0 0 {name=R11
W=0.69
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 1570 0 0 {name=l170 lab=div10}
C {lab_pin.sym} 720 1630 0 0 {name=l171 lab=div11}
C {lab_pin.sym} 700 1600 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 1600 0 0 {name=R12
W=0.69
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 980 1570 0 0 {name=l174 lab=div11}
C {lab_pin.sym} 980 1630 0 0 {name=l175 lab=div12}
C {lab_pin.sym} 960 1600 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1240 1600 0 0 {name=R13
W=0.69
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1240 1570 0 0 {name=l178 lab=div12}
C {lab_pin.sym} 1240 1630 0 0 {name=l179 lab=div13}
C {lab_pin.sym} 1220 1600 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 1600 0 0 {name=R14
W=0.69
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 1570 0 0 {name=l182 lab=div13}
C {lab_pin.sym} 1500 1630 0 0 {name=l183 lab=div14}
C {lab_pin.sym} 1480 1600 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1760 1600 0 0 {name=R15
W=0.69
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 1570 0 0 {name=l186 lab=div14}
C {lab_pin.sym} 1760 1630 0 0 {name=l187 lab=div15}
C {lab_pin.sym} 1740 1600 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2020 1600 0 0 {name=R16
W=0.69
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2020 1570 0 0 {name=l190 lab=div15}
C {lab_pin.sym} 2020 1630 0 0 {name=l191 lab=div16}
C {lab_pin.sym} 2000 1600 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1800 0 0 {name=R17
W=0.69
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1770 0 0 {name=l194 lab=div16}
C {lab_pin.sym} 200 1830 0 0 {name=l195 lab=div17}
C {lab_pin.sym} 180 1800 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 1800 0 0 {name=R18
W=0.69
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 460 1770 0 0 {name=l198 lab=div17}
C {lab_pin.sym} 460 1830 0 0 {name=l199 lab=div18}
C {lab_pin.sym} 440 1800 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 1800 0 0 {name=R19
W=0.69
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 1770 0 0 {name=l202 lab=div18}
C {lab_pin.sym} 720 1830 0 0 {name=l203 lab=div19}
C {lab_pin.sym} 700 1800 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 1800 0 0 {name=R20
W=0.69
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 980 1770 0 0 {name=l206 lab=div19}
C {lab_pin.sym} 980 1830 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 960 1800 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2000 0 0 {name=CV1 model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {lab_pin.sym} 200 1970 0 0 {name=l210 lab=vcm}
C {lab_pin.sym} 200 2030 0 0 {name=l211 lab=vss}
T {20 pF holds the dip from the electrode charge} 160 2040 0 0 0.2 0.2 {}
