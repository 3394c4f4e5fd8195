v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
tgate_sample.sch  LVT transmission gate for the sampling banks
------------------------------------------------------------------------} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -100 200 0 0 {name=p1000 lab=a}
C {iopin.sym} -100 240 0 0 {name=p1001 lab=b}
C {ipin.sym} -100 280 0 0 {name=p1002 lab=en}
C {ipin.sym} -100 320 0 0 {name=p1003 lab=en_b}
C {iopin.sym} -100 360 0 0 {name=p1004 lab=vdd}
C {iopin.sym} -100 400 0 0 {name=p1005 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M1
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
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=a}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=en}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=b}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vss}
T {LVT conducts at vcm at ss, -40 C, 1.62 V. W 2, small for
its charge mismatch, still settles 250 fF in nanoseconds} 160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 200 0 0 {name=M2
W=3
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
C {lab_pin.sym} 480 230 0 0 {name=l7 lab=b}
C {lab_pin.sym} 440 200 0 0 {name=l8 lab=en_b}
C {lab_pin.sym} 480 170 0 0 {name=l9 lab=a}
C {lab_pin.sym} 480 200 0 0 {name=l10 lab=vdd}
T {W 3, L 0.35 is the LVT minimum} 420 240 0 0 0.2 0.2 {}
T {no dummies: the banks are sampled on the bottom plate, so top-plate charge never reaches them} 160 300 0 0 0.2 0.2 {}
