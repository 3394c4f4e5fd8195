v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
electrode_driver.sch  rotor and stator switches with feedback gating
------------------------------------------------------------------------------} -40 -260 0 0 0.6 0.6 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=rotor}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=stator_p}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=stator_n}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=cap}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=cam}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=q}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=qb}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=sense}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=sense_b}
C {devices/ipin.sym} -300 360 0 0 {name=p10 lab=fb}
C {devices/ipin.sym} -300 400 0 0 {name=p11 lab=fb_b}
C {devices/ipin.sym} -300 440 0 0 {name=p12 lab=rotor_hi}
C {devices/ipin.sym} -300 480 0 0 {name=p13 lab=rotor_hi_b}
C {devices/ipin.sym} -300 520 0 0 {name=p14 lab=rotor_lo}
C {devices/ipin.sym} -300 560 0 0 {name=p15 lab=rotor_lo_b}
C {devices/ipin.sym} -300 600 0 0 {name=p16 lab=st_short}
C {devices/ipin.sym} -300 640 0 0 {name=p17 lab=st_short_b}
C {devices/ipin.sym} -300 680 0 0 {name=p18 lab=st_vcm}
C {devices/ipin.sym} -300 720 0 0 {name=p19 lab=st_vcm_b}
C {devices/iopin.sym} -300 760 0 0 {name=p20 lab=vcm}
C {devices/iopin.sym} -300 800 0 0 {name=p21 lab=vdd}
C {devices/iopin.sym} -300 840 0 0 {name=p22 lab=vss}
T {rotor_hi, rotor_lo_b and st_short_b are not used inside the cell.
They are kept so that the pin list matches the other phases.} -300 920 0 0 0.2 0.2 {layer=8}
T {feedback gating, stator_p} 0 -110 0 0 0.4 0.4 {}
T {------------------------------------------------------------} 0 -85 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=up_p_b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {fb and qb pull stator_p up} 45 35 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=up_p_b}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=up_p_b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=nand_p_mid}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {stacked, twice the width} 645 35 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=nand_p_mid}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5 L=0.15 W=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=nor_p_mid}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {fb and q pull stator_p down} 1245 35 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M6 L=0.15 W=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=nor_p_mid}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=dn_p}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {stacked PMOS, four times the width} 1545 35 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M7 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 sig_type=std_logic lab=dn_p}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M8 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l29 sig_type=std_logic lab=dn_p}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {feedback gating, stator_n} 0 290 0 0 0.4 0.4 {}
T {------------------------------------------------------------} 0 315 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M9 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 20 430 0 0 {name=l35 sig_type=std_logic lab=up_n_b}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {fb and q pull stator_n up} 45 435 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M10 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 400 0 0 {name=l38 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 320 430 0 0 {name=l39 sig_type=std_logic lab=up_n_b}
C {devices/lab_pin.sym} 320 400 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M11 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l41 sig_type=std_logic lab=up_n_b}
C {devices/lab_pin.sym} 580 400 0 0 {name=l42 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 620 430 0 0 {name=l43 sig_type=std_logic lab=nand_n_mid}
C {devices/lab_pin.sym} 620 400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {stacked, twice the width} 645 435 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M12 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l45 sig_type=std_logic lab=nand_n_mid}
C {devices/lab_pin.sym} 880 400 0 0 {name=l46 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 430 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 400 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M13 L=0.15 W=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l50 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l51 sig_type=std_logic lab=nor_n_mid}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {fb and qb pull stator_n down} 1245 435 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=M14 L=0.15 W=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l53 sig_type=std_logic lab=nor_n_mid}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l54 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l55 sig_type=std_logic lab=dn_n}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {stacked PMOS, four times the width} 1545 435 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M15 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l57 sig_type=std_logic lab=dn_n}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l58 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=M16 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l61 sig_type=std_logic lab=dn_n}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l62 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l64 sig_type=std_logic lab=vss}
T {electrode drivers} 0 690 0 0 0.4 0.4 {}
T {------------------------------------------------------------} 0 715 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M17 L=0.5 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 sig_type=std_logic lab=up_p_b}
C {devices/lab_pin.sym} 20 830 0 0 {name=l67 sig_type=std_logic lab=stator_p}
C {devices/lab_pin.sym} 20 800 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {L 0.5, so the off device leaks 5 pA at ff_hot, not 120 nA} 45 835 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M18 L=0.15 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l69 sig_type=std_logic lab=stator_p}
C {devices/lab_pin.sym} 280 800 0 0 {name=l70 sig_type=std_logic lab=dn_p}
C {devices/lab_pin.sym} 320 830 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 800 0 0 {name=l72 sig_type=std_logic lab=vss}
T {about 300 Ohm at ss_cold,
settles 360 fF through 2.7 kOhm} 345 835 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M19 L=0.5 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 800 0 0 {name=l74 sig_type=std_logic lab=up_n_b}
C {devices/lab_pin.sym} 620 830 0 0 {name=l75 sig_type=std_logic lab=stator_n}
C {devices/lab_pin.sym} 620 800 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {as stator_p} 645 835 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=M20 L=0.15 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 0 {name=l77 sig_type=std_logic lab=stator_n}
C {devices/lab_pin.sym} 880 800 0 0 {name=l78 sig_type=std_logic lab=dn_n}
C {devices/lab_pin.sym} 920 830 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 800 0 0 {name=l80 sig_type=std_logic lab=vss}
T {as stator_p} 945 835 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M21 L=0.15 W=5 mult=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l82 sig_type=std_logic lab=rotor_hi_b}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l83 sig_type=std_logic lab=rotor}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {rotor step, as the stators} 1245 835 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M22 L=0.15 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l85 sig_type=std_logic lab=rotor}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l86 sig_type=std_logic lab=rotor_lo}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l88 sig_type=std_logic lab=vss}
T {as the stators} 1545 835 0 0 0.2 0.2 {layer=8}
T {sense switches} 0 1090 0 0 0.4 0.4 {}
T {------------------------------------------------------------} 0 1115 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=M23 L=0.15 W=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l89 sig_type=std_logic lab=stator_p}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l90 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l91 sig_type=std_logic lab=cap}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l92 sig_type=std_logic lab=vss}
T {adds conduction at tt and ff} 45 1235 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1200 0 0 {name=M24 L=0.35 W=5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l93 sig_type=std_logic lab=stator_p}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l94 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l95 sig_type=std_logic lab=cap}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {1 x 5 um LVT PMOS, about 5.6 kOhm at vcm,
ss_cold, because its channel charge follows the
input common-mode step in moderate inversion} 345 1235 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1200 0 0 {name=M25 L=0.15 W=2.0 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l97 sig_type=std_logic lab=cap}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l98 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l99 sig_type=std_logic lab=cap}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l100 sig_type=std_logic lab=vss}
T {half-size dummies on the
amplifier side} 645 1235 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1200 0 0 {name=M26 L=0.35 W=2.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l101 sig_type=std_logic lab=cap}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l102 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l103 sig_type=std_logic lab=cap}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=M27 L=0.15 W=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l105 sig_type=std_logic lab=stator_n}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l106 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l107 sig_type=std_logic lab=cam}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l108 sig_type=std_logic lab=vss}
T {as stator_p} 1245 1235 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1200 0 0 {name=M28 L=0.35 W=5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l109 sig_type=std_logic lab=stator_n}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l110 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l111 sig_type=std_logic lab=cam}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1200 0 0 {name=M29 L=0.15 W=2.0 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l113 sig_type=std_logic lab=cam}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l114 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l115 sig_type=std_logic lab=cam}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1200 0 0 {name=M30 L=0.35 W=2.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l117 sig_type=std_logic lab=cam}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l118 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l119 sig_type=std_logic lab=cam}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {hold switches} 0 1490 0 0 0.4 0.4 {}
T {------------------------------------------------------------} 0 1515 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M31 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l121 sig_type=std_logic lab=stator_p}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l122 sig_type=std_logic lab=short_on}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l123 sig_type=std_logic lab=stator_n}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l124 sig_type=std_logic lab=vss}
T {standard VT, because an LVT switch
leaks microamperes at ff_hot} 45 1635 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=M32 L=0.15 W=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l125 sig_type=std_logic lab=stator_p}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l126 sig_type=std_logic lab=short_on_b}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l127 sig_type=std_logic lab=stator_n}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1600 0 0 {name=M33 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l129 sig_type=std_logic lab=stator_p}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l130 sig_type=std_logic lab=st_vcm}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l131 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l132 sig_type=std_logic lab=vss}
T {about 7 kOhm at vcm, ss_cold,
tau 4 ns against 13 clocks of hold} 645 1635 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1600 0 0 {name=M34 L=0.35 W=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l133 sig_type=std_logic lab=stator_p}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l134 sig_type=std_logic lab=st_vcm_b}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l135 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1600 0 0 {name=M35 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l137 sig_type=std_logic lab=stator_n}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l138 sig_type=std_logic lab=st_vcm}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l139 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1600 0 0 {name=M36 L=0.35 W=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1570 0 0 {name=l141 sig_type=std_logic lab=stator_n}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l142 sig_type=std_logic lab=st_vcm_b}
C {devices/lab_pin.sym} 1520 1630 0 0 {name=l143 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1520 1600 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1600 0 0 {name=M37 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=l145 sig_type=std_logic lab=rotor}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l146 sig_type=std_logic lab=st_vcm}
C {devices/lab_pin.sym} 1820 1630 0 0 {name=l147 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1820 1600 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1600 0 0 {name=M38 L=0.35 W=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1570 0 0 {name=l149 sig_type=std_logic lab=rotor}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l150 sig_type=std_logic lab=st_vcm_b}
C {devices/lab_pin.sym} 2120 1630 0 0 {name=l151 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2120 1600 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {estimated wire loads} 0 1890 0 0 0.4 0.4 {}
T {------------------------------------------------------------} 0 1915 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 2000 0 0 {name=Cw1 value=10f m=1}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l153 sig_type=std_logic lab=stator_p}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l154 sig_type=std_logic lab=vss}
T {route to the stator pad} 45 2035 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 300 2000 0 0 {name=Cw2 value=10f m=1}
C {devices/lab_pin.sym} 300 1970 0 0 {name=l155 sig_type=std_logic lab=stator_n}
C {devices/lab_pin.sym} 300 2030 0 0 {name=l156 sig_type=std_logic lab=vss}
T {route to the stator pad} 345 2035 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 600 2000 0 0 {name=Cw3 value=10f m=1}
C {devices/lab_pin.sym} 600 1970 0 0 {name=l157 sig_type=std_logic lab=rotor}
C {devices/lab_pin.sym} 600 2030 0 0 {name=l158 sig_type=std_logic lab=vss}
T {route to the rotor pad} 645 2035 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 900 2000 0 0 {name=Cw4 value=5f m=1}
C {devices/lab_pin.sym} 900 1970 0 0 {name=l159 sig_type=std_logic lab=cap}
C {devices/lab_pin.sym} 900 2030 0 0 {name=l160 sig_type=std_logic lab=vss}
T {route to the amplifier} 945 2035 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 1200 2000 0 0 {name=Cw5 value=5f m=1}
C {devices/lab_pin.sym} 1200 1970 0 0 {name=l161 sig_type=std_logic lab=cam}
C {devices/lab_pin.sym} 1200 2030 0 0 {name=l162 sig_type=std_logic lab=vss}
T {route to the amplifier} 1245 2035 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 1500 2000 0 0 {name=Cw6 value=5f m=1}
C {devices/lab_pin.sym} 1500 1970 0 0 {name=l163 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1500 2030 0 0 {name=l164 sig_type=std_logic lab=vss}
T {vcm from the bias tree} 1545 2035 0 0 0.2 0.2 {layer=8}
T {short gating} 0 2290 0 0 0.4 0.4 {}
T {------------------------------------------------------------} 0 2315 0 0 0.3 0.3 {}
T {The short turns on only when the gates of all four stator drivers read off,
so vdd never reaches vss through both stators at the end of feedback.} 0 2340 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 0 2500 0 0 {name=M39 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2470 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l166 sig_type=std_logic lab=dn_p}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l167 sig_type=std_logic lab=nor_dn_mid}
C {devices/lab_pin.sym} 20 2500 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {pull-downs off, stacked twice the width} 45 2535 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 300 2500 0 0 {name=M40 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2470 0 0 {name=l169 sig_type=std_logic lab=nor_dn_mid}
C {devices/lab_pin.sym} 280 2500 0 0 {name=l170 sig_type=std_logic lab=dn_n}
C {devices/lab_pin.sym} 320 2530 0 0 {name=l171 sig_type=std_logic lab=dn_off}
C {devices/lab_pin.sym} 320 2500 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2500 0 0 {name=M41 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2470 0 0 {name=l173 sig_type=std_logic lab=dn_off}
C {devices/lab_pin.sym} 580 2500 0 0 {name=l174 sig_type=std_logic lab=dn_p}
C {devices/lab_pin.sym} 620 2530 0 0 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 2500 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2500 0 0 {name=M42 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2470 0 0 {name=l177 sig_type=std_logic lab=dn_off}
C {devices/lab_pin.sym} 880 2500 0 0 {name=l178 sig_type=std_logic lab=dn_n}
C {devices/lab_pin.sym} 920 2530 0 0 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 2500 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2900 0 0 {name=M43 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2870 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l182 sig_type=std_logic lab=st_short}
C {devices/lab_pin.sym} 20 2930 0 0 {name=l183 sig_type=std_logic lab=short_on_b}
C {devices/lab_pin.sym} 20 2900 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {short phase and every driver off, unit width
for a load of two gates} 45 2935 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 300 2900 0 0 {name=M44 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2870 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 2900 0 0 {name=l186 sig_type=std_logic lab=up_p_b}
C {devices/lab_pin.sym} 320 2930 0 0 {name=l187 sig_type=std_logic lab=short_on_b}
C {devices/lab_pin.sym} 320 2900 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 2900 0 0 {name=M45 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2870 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 2900 0 0 {name=l190 sig_type=std_logic lab=up_n_b}
C {devices/lab_pin.sym} 620 2930 0 0 {name=l191 sig_type=std_logic lab=short_on_b}
C {devices/lab_pin.sym} 620 2900 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 2900 0 0 {name=M46 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2870 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 2900 0 0 {name=l194 sig_type=std_logic lab=dn_off}
C {devices/lab_pin.sym} 920 2930 0 0 {name=l195 sig_type=std_logic lab=short_on_b}
C {devices/lab_pin.sym} 920 2900 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2900 0 0 {name=M47 L=0.5 W=0.42 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2870 0 0 {name=l197 sig_type=std_logic lab=short_on_b}
C {devices/lab_pin.sym} 1180 2900 0 0 {name=l198 sig_type=std_logic lab=st_short}
C {devices/lab_pin.sym} 1220 2930 0 0 {name=l199 sig_type=std_logic lab=short_stack_1}
C {devices/lab_pin.sym} 1220 2900 0 0 {name=l200 sig_type=std_logic lab=vss}
T {weak stack of four, so the output falls only
once every input is near vdd} 1245 2935 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2900 0 0 {name=M48 L=0.5 W=0.42 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2870 0 0 {name=l201 sig_type=std_logic lab=short_stack_1}
C {devices/lab_pin.sym} 1480 2900 0 0 {name=l202 sig_type=std_logic lab=dn_off}
C {devices/lab_pin.sym} 1520 2930 0 0 {name=l203 sig_type=std_logic lab=short_stack_2}
C {devices/lab_pin.sym} 1520 2900 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2900 0 0 {name=M49 L=0.5 W=0.42 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2870 0 0 {name=l205 sig_type=std_logic lab=short_stack_2}
C {devices/lab_pin.sym} 1780 2900 0 0 {name=l206 sig_type=std_logic lab=up_p_b}
C {devices/lab_pin.sym} 1820 2930 0 0 {name=l207 sig_type=std_logic lab=short_stack_3}
C {devices/lab_pin.sym} 1820 2900 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2900 0 0 {name=M50 L=0.5 W=0.42 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2870 0 0 {name=l209 sig_type=std_logic lab=short_stack_3}
C {devices/lab_pin.sym} 2080 2900 0 0 {name=l210 sig_type=std_logic lab=up_n_b}
C {devices/lab_pin.sym} 2120 2930 0 0 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 2900 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3300 0 0 {name=M51 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l214 sig_type=std_logic lab=short_on_b}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l215 sig_type=std_logic lab=short_on}
C {devices/lab_pin.sym} 20 3300 0 0 {name=l216 sig_type=std_logic lab=vdd}
T {gate of the short NMOS, unit width for one gate} 45 3335 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 300 3300 0 0 {name=M52 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 3270 0 0 {name=l217 sig_type=std_logic lab=short_on}
C {devices/lab_pin.sym} 280 3300 0 0 {name=l218 sig_type=std_logic lab=short_on_b}
C {devices/lab_pin.sym} 320 3330 0 0 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 3300 0 0 {name=l220 sig_type=std_logic lab=vss}
