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
C {opin.sym} -100 720 0 0 {name=p1013 lab=vcm_electrode}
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
C {lab_pin.sym} 740 430 0 0 {name=l22 lab=nbias_ca_feed}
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
C {lab_pin.sym} 1000 370 0 0 {name=l28 lab=nbias_ca_tail}
C {lab_pin.sym} 960 400 0 0 {name=l29 lab=nbias_ca}
C {lab_pin.sym} 1000 430 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1000 400 0 0 {name=l31 lab=vss}
T {OTA bias unit (W 2 L 1) diode} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 400 0 0 {name=MP3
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
C {lab_pin.sym} 1260 430 0 0 {name=l34 lab=ncas_ca_feed}
C {lab_pin.sym} 1220 400 0 0 {name=l35 lab=pbias_ca}
C {lab_pin.sym} 1260 370 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 1260 400 0 0 {name=l37 lab=vdd}
T {5 uA, one nbias unit} 1200 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MN3
W=1.33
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
C {lab_pin.sym} 1520 370 0 0 {name=l40 lab=ncas_ca}
C {lab_pin.sym} 1480 400 0 0 {name=l41 lab=ncas_ca}
C {lab_pin.sym} 1520 430 0 0 {name=l42 lab=ncas_ca_unit}
C {lab_pin.sym} 1520 400 0 0 {name=l43 lab=vss}
T {sink cascode replica at the sink density (W 8 at 30 uA)} 1460 440 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 740 830 0 0 {name=l71 lab=nbias_ld_feed}
C {lab_pin.sym} 700 800 0 0 {name=l72 lab=pbias_ld}
C {lab_pin.sym} 740 770 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 740 800 0 0 {name=l74 lab=vdd}
T {3.8 uA, two units of the lead's own PMOS reference} 680 840 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1000 770 0 0 {name=l77 lab=nbias_ld_tail}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 560 0 0 {name=MP2C
W=10.67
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
C {lab_pin.sym} 740 530 0 0 {name=l300 lab=nbias_ca_feed}
C {lab_pin.sym} 700 560 0 0 {name=l301 lab=pcas_ca}
C {lab_pin.sym} 740 590 0 0 {name=l302 lab=nbias_ca}
C {lab_pin.sym} 740 560 0 0 {name=l303 lab=vdd}
T {cascode at the fold density (W 64 at 30 uA), so the feed sees the folds' Vds} 680 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 560 0 0 {name=MN2R
W=4.8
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
C {lab_pin.sym} 1000 530 0 0 {name=l305 lab=nbias_ca}
C {lab_pin.sym} 960 560 0 0 {name=l306 lab=div8}
C {lab_pin.sym} 1000 590 0 0 {name=l307 lab=nbias_ca_tail}
C {lab_pin.sym} 1000 560 0 0 {name=l308 lab=vss}
T {input-pair replica at 5 uA: the diode sits at the tail's Vds, with its gate 0.05 vdd above vcm, half the rotor rise} 940 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 960 0 0 {name=MP6C
W=10.67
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
C {lab_pin.sym} 740 930 0 0 {name=l310 lab=nbias_ld_feed}
C {lab_pin.sym} 700 960 0 0 {name=l311 lab=pcas_ld}
C {lab_pin.sym} 740 990 0 0 {name=l312 lab=nbias_ld}
C {lab_pin.sym} 740 960 0 0 {name=l313 lab=vdd}
T {cascode at the lead fold density} 680 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 960 0 0 {name=MN6R
W=4.8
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
C {lab_pin.sym} 1000 930 0 0 {name=l315 lab=nbias_ld}
C {lab_pin.sym} 960 960 0 0 {name=l316 lab=vcm}
C {lab_pin.sym} 1000 990 0 0 {name=l317 lab=nbias_ld_tail}
C {lab_pin.sym} 1000 960 0 0 {name=l318 lab=vss}
T {input-pair replica at 3.8 uA, gate at vcm} 940 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 560 0 0 {name=MP3C
W=10.67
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
C {lab_pin.sym} 1260 530 0 0 {name=l320 lab=ncas_ca_feed}
C {lab_pin.sym} 1220 560 0 0 {name=l321 lab=pcas_ca}
C {lab_pin.sym} 1260 590 0 0 {name=l322 lab=ncas_ca}
C {lab_pin.sym} 1260 560 0 0 {name=l323 lab=vdd}
T {cascode at the fold density} 1200 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 560 0 0 {name=MN3U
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
C {lab_pin.sym} 1520 530 0 0 {name=l325 lab=ncas_ca_unit}
C {lab_pin.sym} 1480 560 0 0 {name=l326 lab=nbias_ca}
C {lab_pin.sym} 1520 590 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 1520 560 0 0 {name=l328 lab=vss}
T {nbias unit fed its own current, so its Vds settles where the diode's is and the sinks sit there too} 1460 600 0 0 0.2 0.2 {}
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
T {20 pF holds vcm against the bank and CMFB charge} 160 2040 0 0 0.2 0.2 {}
T {electrode hold level, apart from vcm} 200 2130 0 0 0.3 0.3 {}
T {RE1 to RE20: 10.6 kOhm units, 9 over 11 gives 0.55 vdd at 8.5 uA} 200 2170 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 2200 0 0 {name=RE1
W=0.69
L=22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 2170 0 0 {name=l400 lab=vdd}
C {lab_pin.sym} 200 2230 0 0 {name=l401 lab=hold1}
C {lab_pin.sym} 180 2200 0 0 {name=l402 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 2200 0 0 {name=RE2
W=0.69
L=22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 460 2170 0 0 {name=l403 lab=hold1}
C {lab_pin.sym} 460 2230 0 0 {name=l404 lab=hold2}
C {lab_pin.sym} 440 2200 0 0 {name=l405 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 2200 0 0 {name=RE3
W=0.69
L=22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 2170 0 0 {name=l406 lab=hold2}
C {lab_pin.sym} 720 2230 0 0 {name=l407 lab=hold3}
C {lab_pin.sym} 700 2200 0 0 {name=l408 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 2200 0 0 {name=RE4
W=0.69
L=22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 980 2170 0 0 {name=l409 lab=hold3}
C {lab_pin.sym} 980 2230 0 0 {name=l410 lab=hold4}
C {lab_pin.sym} 960 2200 0 0 {name=l411 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1240 2200 0 0 {name=RE5
W=0.69
L=22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1240 2170 0 0 {name=l412 lab=hold4}
C {lab_pin.sym} 1240 2230 0 0 {name=l413 lab=hold5}
C {lab_pin.sym} 1220 2200 0 0 {name=l414 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 2200 0 0 {name=RE6
W=0.69
L=22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 2170 0 0 {name=l415 lab=hold5}
C {lab_pin.sym} 1500 2230 0 0 {name=l416 lab=hold6}
C {lab_pin.sym} 1480 2200 0 0 {name=l417 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1760 2200 0 0 {name=RE7
W=0.69
L=22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 2170 0 0 {name=l418 lab=hold6}
C {lab_pin.sym} 1760 2230 0 0 {name=l419 lab=hold7}
C {lab_pin.sym} 1740 2200 0 0 {name=l420 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2020 2200 0 0 {name=RE8
W=0.69
L=22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2020 2170 0 0 {name=l421 lab=hold7}
C {lab_pin.sym} 2020 2230 0 0 {name=l422 lab=hold8}
C {lab_pin.sym} 2000 2200 0 0 {name=l423 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 2400 0 0 {name=RE9
W=0.69
L=22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 2370 0 0 {name=l424 lab=hold8}
C {lab_pin.sym} 200 2430 0 0 {name=l425 lab=vcm_electrode}
C {lab_pin.sym} 180 2400 0 0 {name=l426 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 2400 0 0 {name=RE10
W=0.69
L=22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 460 2370 0 0 {name=l427 lab=vcm_electrode}
C {lab_pin.sym} 460 2430 0 0 {name=l428 lab=hold10}
C {lab_pin.sym} 440 2400 0 0 {name=l429 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 2400 0 0 {name=RE11
W=0.69
L=22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 2370 0 0 {name=l430 lab=hold10}
C {lab_pin.sym} 720 2430 0 0 {name=l431 lab=hold11}
C {lab_pin.sym} 700 2400 0 0 {name=l432 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 2400 0 0 {name=RE12
W=0.69
L=22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 980 2370 0 0 {name=l433 lab=hold11}
C {lab_pin.sym} 980 2430 0 0 {name=l434 lab=hold12}
C {lab_pin.sym} 960 2400 0 0 {name=l435 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1240 2400 0 0 {name=RE13
W=0.69
L=22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1240 2370 0 0 {name=l436 lab=hold12}
C {lab_pin.sym} 1240 2430 0 0 {name=l437 lab=hold13}
C {lab_pin.sym} 1220 2400 0 0 {name=l438 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 2400 0 0 {name=RE14
W=0.69
L=22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 2370 0 0 {name=l439 lab=hold13}
C {lab_pin.sym} 1500 2430 0 0 {name=l440 lab=hold14}
C {lab_pin.sym} 1480 2400 0 0 {name=l441 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1760 2400 0 0 {name=RE15
W=0.69
L=22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 2370 0 0 {name=l442 lab=hold14}
C {lab_pin.sym} 1760 2430 0 0 {name=l443 lab=hold15}
C {lab_pin.sym} 1740 2400 0 0 {name=l444 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2020 2400 0 0 {name=RE16
W=0.69
L=22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2020 2370 0 0 {name=l445 lab=hold15}
C {lab_pin.sym} 2020 2430 0 0 {name=l446 lab=hold16}
C {lab_pin.sym} 2000 2400 0 0 {name=l447 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 2600 0 0 {name=RE17
W=0.69
L=22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 2570 0 0 {name=l448 lab=hold16}
C {lab_pin.sym} 200 2630 0 0 {name=l449 lab=hold17}
C {lab_pin.sym} 180 2600 0 0 {name=l450 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 2600 0 0 {name=RE18
W=0.69
L=22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 460 2570 0 0 {name=l451 lab=hold17}
C {lab_pin.sym} 460 2630 0 0 {name=l452 lab=hold18}
C {lab_pin.sym} 440 2600 0 0 {name=l453 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 2600 0 0 {name=RE19
W=0.69
L=22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 2570 0 0 {name=l454 lab=hold18}
C {lab_pin.sym} 720 2630 0 0 {name=l455 lab=hold19}
C {lab_pin.sym} 700 2600 0 0 {name=l456 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 2600 0 0 {name=RE20
W=0.69
L=22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 980 2570 0 0 {name=l457 lab=hold19}
C {lab_pin.sym} 980 2630 0 0 {name=l458 lab=vss}
C {lab_pin.sym} 960 2600 0 0 {name=l459 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2800 0 0 {name=CE1 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {lab_pin.sym} 200 2770 0 0 {name=l460 lab=vcm_electrode}
C {lab_pin.sym} 200 2830 0 0 {name=l461 lab=vss}
T {7 pF takes the rotor and stator charge at the start of hold} 160 2840 0 0 0.2 0.2 {}
