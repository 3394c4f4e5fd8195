charge amplifier settling after a 0.5 V differential output step
* ------------------------------------------------------------------------------
* settle.sp  charge amplifier settling to 0.1 percent
* ------------------------------------------------------------------------------
.include $ROOT/spice/chargeamp.spice
.include $ROOT/spice/lead.spice

.param tclk = 66.6667n
.param edge = 1n
* The unbalance is a MIM capacitor so that it tracks Cf over the corners, and
* 0.87 allows for the rise of the input common mode.
.param dcf  = {0.5*80.3/(0.87*vdd)}
.param wsn  = {(-0.76 + sqrt(0.5776 + 8*dcf))/4}

* ------------------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------------------
* Separate supply sources per block give the idle currents. The reference
* current also comes from vdd and is left out of the bias figure.
Vdd     vdd     0  {vdd}
Vddca   vdd_ca  0  {vdd}
Vddld   vdd_ld  0  {vdd}
Iref    vdd  iref  10u
Xbias   iref vcm nbias_ca pbias_ca ncas_ca pcas_ca nbias_ld pbias_ld ncas_ld pcas_ld nbias_cmp vcm_electrode vdd 0 bias_tree

* ------------------------------------------------------------------------------
* phases of period 0, 1 ns edges through 1 kOhm
* ------------------------------------------------------------------------------
Vrst    s_rst   0  pulse({vdd} 0 {1*tclk} {edge} {edge} 1 2)
Vrstb   s_rstb  0  pulse(0 {vdd} {1*tclk} {edge} {edge} 1 2)
Vlrst   s_lrst  0  pulse({vdd} 0 {2*tclk} {edge} {edge} 1 2)
Vlrstb  s_lrstb 0  pulse(0 {vdd} {2*tclk} {edge} {edge} 1 2)
Vbefa   s_befa  0  pulse({vdd} 0 {2*tclk} {edge} {edge} 1 2)
Vbefab  s_befab 0  pulse(0 {vdd} {2*tclk} {edge} {edge} 1 2)
Vafta   s_afta  0  pulse({vdd} 0 {9*tclk} {edge} {edge} 1 2)
Vaftab  s_aftab 0  pulse(0 {vdd} {9*tclk} {edge} {edge} 1 2)
Vbefb   s_befb  0  pulse({vdd} 0 {1*tclk} {edge} {edge} 1 2)
Vbefbb  s_befbb 0  pulse(0 {vdd} {1*tclk} {edge} {edge} 1 2)
Vdumpb  s_dmpb  0  pulse(0 {vdd} {2.5*tclk} {edge} {edge} 1 2)
Vdumpbb s_dmpbb 0  pulse({vdd} 0 {2.5*tclk} {edge} {edge} 1 2)
Vlo     s_lo    0  0
Vhi     s_hi    0  {vdd}

Rrst    s_rst   ca_rst      1k
Rrstb   s_rstb  ca_rst_b    1k
Rlrst   s_lrst  lead_rst    1k
Rlrstb  s_lrstb lead_rst_b  1k
Rbefa   s_befa  bef_a       1k
Rbefab  s_befab bef_a_b     1k
Rafta   s_afta  aft_a       1k
Raftab  s_aftab aft_a_b     1k
Rbefb   s_befb  bef_b       1k
Rbefbb  s_befbb bef_b_b     1k
Rdumpb  s_dmpb  dump_b      1k
Rdumpbb s_dmpbb dump_b_b    1k
Rlo     s_lo    lo          1k
Rhi     s_hi    hi          1k

* ------------------------------------------------------------------------------
* sense element, unbalanced for a 0.5 V output step
* ------------------------------------------------------------------------------
Vrot    rot_src 0  pulse(0 {vdd} {2.5*tclk} {edge} {edge} 1 2)
Rrot    rot_src rot   2.7k
Crot    rot     0     300f
Rwp     cap     elp   2.7k
Rwm     cam     elm   2.7k
Cparp   elp     0     300f
Cparm   elm     0     300f
Csnp    elp     rot   {60f - 0.5e-15*dcf}
Csnm    elm     rot   {60f - 0.5e-15*dcf}
XCdp    elp     rot   sky130_fd_pr__cap_mim_m3_1 W={wsn} L={wsn} MF=1 m=1

* ------------------------------------------------------------------------------
* charge amplifier and its load
* ------------------------------------------------------------------------------
Xca     cap cam outp outm sump sumn cmfb_ca vcm ca_rst ca_rst_b
+       bef_a bef_a_b bef_b bef_b_b aft_a aft_a_b bef_b bef_b_b
+       bef_a bef_a_b bef_b bef_b_b aft_a aft_a_b bef_b bef_b_b
+       lo hi dump_b dump_b_b lo hi nbias_ca pbias_ca ncas_ca pcas_ca vdd_ca 0 chargeamp
Xlead   sump sumn ld_outp ld_outm cmfb_ld vcm lead_rst lead_rst_b lo hi
+       nbias_ld pbias_ld ncas_ld pcas_ld vdd_ld 0 lead
Ccmpp   ld_outp 0  30f
Ccmpm   ld_outm 0  30f

* The CMFB nodes have no DC path in the operating point, so an ideal CM loop
* behind 1 MH sets it. After time 0 the fixture follows the node and carries
* no current. 1 GH stalled the first time step at the hot corners.
Bcmca   fca  0  V = time > 0 ? v(cmfb_ca) : v(nbias_ca) + 20*(0.5*(v(outp)+v(outm)) - v(vcm))
Lcmca   fca  cmfb_ca 1e6
Bcmld   fld  0  V = time > 0 ? v(cmfb_ld) : v(nbias_ld) + 20*(0.5*(v(ld_outp)+v(ld_outm)) - v(vcm))
Lcmld   fld  cmfb_ld 1e6

.control
set num_threads=1
save outp outm cap cam vddca#branch vddld#branch vdd#branch
tran 0.1n 600n 0 0.5n

let vd = v(outp) - v(outm)
let t0 = 2.5*66.6667e-9
let v0 = -1e30
let vf = -1e30
let ica = -1e30
let ild = -1e30
let ibias = -1e30
meas tran v0 find vd at=160n
meas tran vf find vd at=595n
meas tran ica avg vddca#branch from=20n to=60n
meas tran ild avg vddld#branch from=20n to=60n
meas tran ibias avg vdd#branch from=20n to=60n
if v0 = -1e30
  echo "error: output before the step not measured"
  quit 1
end
if vf = -1e30
  echo "error: final output not measured"
  quit 1
end
if ica = -1e30
  echo "error: charge amplifier supply current not measured"
  quit 1
end
if ild = -1e30
  echo "error: lead supply current not measured"
  quit 1
end
if ibias = -1e30
  echo "error: bias supply current not measured"
  quit 1
end
let step_v = abs(vf - v0)
let band = 1e-3*step_v
let err = abs(vd - vf)
let tlast = -1e30
meas tran tlast when err=band cross=LAST from=165n
if tlast = -1e30
  echo "error: settling time not measured"
  quit 1
end
let settle_ns = (tlast - t0)*1e9
let ca_supply_ua = -ica*1e6
let lead_supply_ua = -ild*1e6
let bias_supply_ua = -ibias*1e6 - 10
let incm_rise_mv = 1e3*(0.5*(v(cap)[length(vd)-1] + v(cam)[length(vd)-1]) - 0.5*(v(cap)[0] + v(cam)[0]))
echo "step_v = $&step_v"
echo "incm_rise_mv = $&incm_rise_mv"
echo "ca_supply_ua = $&ca_supply_ua"
echo "lead_supply_ua = $&lead_supply_ua"
echo "bias_supply_ua = $&bias_supply_ua"
echo "settle_ns = $&settle_ns"
.endc
.end
