* ------------------------------------------------------------------------------
* lead.spice  lead stage amplifier with input offset storage
* ------------------------------------------------------------------------------

.subckt lead sump sumn outp outm cmfb vcm lead_rst lead_rst_b cmfb_rfsh cmfb_rfsh_b
+ nbias pbias ncas pcas vdd vss

* ------------------------------------------------------------------------------
* amplifier and offset storage
* ------------------------------------------------------------------------------
Xota    inp inm outp outm cmfb vcm cmfb_rfsh cmfb_rfsh_b nbias pbias ncas pcas vdd vss ota_fc

* Cos 0.74 pF, about 15 times the OTA input capacitance
XCosp   sump  inp   sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1
XCosm   sumn  inm   sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1

* CL, one 250 fF bank unit
XCLp    sump  outm  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCLm    sumn  outp  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1

* ------------------------------------------------------------------------------
* reset and offset storage switches
* ------------------------------------------------------------------------------
* The sampling switch (NMOS W 2, PMOS W 3, no dummies): the PMOS dummies of
* a compensated gate turned on near threshold at the release and were the
* largest lead terms of the offset budget. The release charge is common to
* both sides, and only its mismatch reaches the output.
Xrsp    vcm   sump  lead_rst lead_rst_b vdd vss tgate_sample
Xrsm    vcm   sumn  lead_rst lead_rst_b vdd vss tgate_sample
Xrip    outm  inp   lead_rst lead_rst_b vdd vss tgate_sample
Xrim    outp  inm   lead_rst lead_rst_b vdd vss tgate_sample

* ------------------------------------------------------------------------------
* output load
* ------------------------------------------------------------------------------
* 0.98 pF per side holds the reset-phase margin above 45 deg, where the
* feedback factor is close to 1, down to 46.8 deg at ss, -40 C with low MIM
* capacitance (a crossed corner), with the reset switches' series resistance
* in the loop. The signal loop then keeps more than 85 deg.
XCop    outp  vss   sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XCom    outm  vss   sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* ------------------------------------------------------------------------------
* estimated wire loads
* ------------------------------------------------------------------------------
* The top-plate contact of a drawn 250 fF unit adds about 2.4 fF across it,
* as extracted on the bank and tap units of the drawn core, so CL carries the
* same until the lead is drawn.
CwCLp   sump  outm 2.4f
CwCLm   sumn  outp 2.4f
Cwsump  sump  vss  5f
Cwsumn  sumn  vss  5f
Cwoutp  outp  vss  10f
Cwoutm  outm  vss  10f

.ends lead
