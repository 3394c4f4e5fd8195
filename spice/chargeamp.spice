* ------------------------------------------------------------------------------
* chargeamp.spice  charge amplifier with CDS sampling banks
* ------------------------------------------------------------------------------

.subckt chargeamp cap cam outp outm sump sumn cmfb vcm ca_rst ca_rst_b
+ smp_bef_a smp_bef_a_b smp_bef_b smp_bef_b_b smp_aft_a smp_aft_a_b smp_aft_b smp_aft_b_b
+ smp_bef_a_bot smp_bef_a_bot_b smp_bef_b_bot smp_bef_b_bot_b
+ smp_aft_a_bot smp_aft_a_bot_b smp_aft_b_bot smp_aft_b_bot_b
+ dump_a dump_a_b dump_b dump_b_b cmfb_rfsh cmfb_rfsh_b nbias pbias ncas pcas vdd vss

* ------------------------------------------------------------------------------
* amplifier, feedback and reset
* ------------------------------------------------------------------------------
Xota    cap cam outp outm cmfb vcm cmfb_rfsh cmfb_rfsh_b nbias pbias ncas pcas vdd vss ota_fc

* Cf 80 fF
XCfp    cap   outm  sky130_fd_pr__cap_mim_m3_1 W=6.15 L=6.15 MF=1 m=1
XCfm    cam   outp  sky130_fd_pr__cap_mim_m3_1 W=6.15 L=6.15 MF=1 m=1

* No dummies on the reset switches: their release charge lands before the
* before-sample and cancels in CDS, and a dummy left on at the input would
* follow the common-mode step.
Xrstp   outm  cap   ca_rst ca_rst_b vdd vss tgate_sample
Xrstm   outp  cam   ca_rst ca_rst_b vdd vss tgate_sample

* ------------------------------------------------------------------------------
* 2C tap to the lead summing nodes
* ------------------------------------------------------------------------------
XC2pa   sump  outp  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XC2pb   sump  outp  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XC2ma   sumn  outm  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XC2mb   sumn  outm  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1

* ------------------------------------------------------------------------------
* ping-pong banks, 250 fF units
* ------------------------------------------------------------------------------
* Plate 1 samples the output against vcm on plate 2, then dumps plate 2 into
* the lead with plate 1 at vcm. Before capacitors dump into the opposite
* summing node, so the bank adds -s[n-1] to the lead output.
* Plate 2 opens half a clock ahead of plate 1 (the _bot phases), so the charge
* of the plate 1 switch, which depends on the signal, never reaches the bank.

* bank a
XCabp   aba_p1 aba_p2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCabm   abm_p1 abm_p2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCaap   aap_p1 aap_p2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCaam   aam_p1 aam_p2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1

Xsabp1  outp  aba_p1  smp_bef_a smp_bef_a_b vdd vss tgate_sample
Xsabp2  vcm   aba_p2  smp_bef_a_bot smp_bef_a_bot_b vdd vss tgate_sample
Xsabm1  outm  abm_p1  smp_bef_a smp_bef_a_b vdd vss tgate_sample
Xsabm2  vcm   abm_p2  smp_bef_a_bot smp_bef_a_bot_b vdd vss tgate_sample
Xsaap1  outp  aap_p1  smp_aft_a smp_aft_a_b vdd vss tgate_sample
Xsaap2  vcm   aap_p2  smp_aft_a_bot smp_aft_a_bot_b vdd vss tgate_sample
Xsaam1  outm  aam_p1  smp_aft_a smp_aft_a_b vdd vss tgate_sample
Xsaam2  vcm   aam_p2  smp_aft_a_bot smp_aft_a_bot_b vdd vss tgate_sample

Xdabp1  vcm   aba_p1  dump_a dump_a_b vdd vss tgate_sample
Xdabp2  sumn  aba_p2  dump_a dump_a_b vdd vss tgate_sample
Xdabm1  vcm   abm_p1  dump_a dump_a_b vdd vss tgate_sample
Xdabm2  sump  abm_p2  dump_a dump_a_b vdd vss tgate_sample
Xdaap1  vcm   aap_p1  dump_a dump_a_b vdd vss tgate_sample
Xdaap2  sump  aap_p2  dump_a dump_a_b vdd vss tgate_sample
Xdaam1  vcm   aam_p1  dump_a dump_a_b vdd vss tgate_sample
Xdaam2  sumn  aam_p2  dump_a dump_a_b vdd vss tgate_sample

* bank b
XCbbp   bbp_p1 bbp_p2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCbbm   bbm_p1 bbm_p2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCbap   bap_p1 bap_p2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCbam   bam_p1 bam_p2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1

Xsbbp1  outp  bbp_p1  smp_bef_b smp_bef_b_b vdd vss tgate_sample
Xsbbp2  vcm   bbp_p2  smp_bef_b_bot smp_bef_b_bot_b vdd vss tgate_sample
Xsbbm1  outm  bbm_p1  smp_bef_b smp_bef_b_b vdd vss tgate_sample
Xsbbm2  vcm   bbm_p2  smp_bef_b_bot smp_bef_b_bot_b vdd vss tgate_sample
Xsbap1  outp  bap_p1  smp_aft_b smp_aft_b_b vdd vss tgate_sample
Xsbap2  vcm   bap_p2  smp_aft_b_bot smp_aft_b_bot_b vdd vss tgate_sample
Xsbam1  outm  bam_p1  smp_aft_b smp_aft_b_b vdd vss tgate_sample
Xsbam2  vcm   bam_p2  smp_aft_b_bot smp_aft_b_bot_b vdd vss tgate_sample

Xdbbp1  vcm   bbp_p1  dump_b dump_b_b vdd vss tgate_sample
Xdbbp2  sumn  bbp_p2  dump_b dump_b_b vdd vss tgate_sample
Xdbbm1  vcm   bbm_p1  dump_b dump_b_b vdd vss tgate_sample
Xdbbm2  sump  bbm_p2  dump_b dump_b_b vdd vss tgate_sample
Xdbap1  vcm   bap_p1  dump_b dump_b_b vdd vss tgate_sample
Xdbap2  sump  bap_p2  dump_b dump_b_b vdd vss tgate_sample
Xdbam1  vcm   bam_p1  dump_b dump_b_b vdd vss tgate_sample
Xdbam2  sumn  bam_p2  dump_b dump_b_b vdd vss tgate_sample

.ends chargeamp
