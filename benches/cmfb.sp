charge amplifier output common-mode step and SC CMFB recovery
* ------------------------------------------------------------------------------
* cmfb.sp  output common-mode recovery over five refresh periods
* ------------------------------------------------------------------------------
.include $ROOT/spice/chargeamp.spice
.include $ROOT/spice/lead.spice

.param tclk  = 66.6667n
.param ts    = {32*tclk}
.param edge  = 1n
.param tstep = {30*tclk + 10n}

* ------------------------------------------------------------------------------
* supply, bias and phases
* ------------------------------------------------------------------------------
* Both amplifiers stay in reset with the banks tracking, as in the hold phase,
* while cmfb_rfsh runs from start 20 to start 30 of every period.
Vdd     vdd     0  {vdd}
Iref    vdd  iref  10u
Xbias   iref vcm nbias_ca pbias_ca ncas_ca pcas_ca nbias_ld pbias_ld ncas_ld pcas_ld nbias_cmp vdd 0 bias_tree

Vrf     s_rf    0  pulse(0 {vdd} {20*tclk} {edge} {edge} {10*tclk - edge} {ts})
Vrfb    s_rfb   0  pulse({vdd} 0 {20*tclk} {edge} {edge} {10*tclk - edge} {ts})
Vlo     s_lo    0  0
Vhi     s_hi    0  {vdd}
Rrf     s_rf    rfsh    1k
Rrfb    s_rfb   rfsh_b  1k
Rlo     s_lo    lo      1k
Rhi     s_hi    hi      1k

* ------------------------------------------------------------------------------
* stepped charge amplifier
* ------------------------------------------------------------------------------
* A -1 V step through 20 fF onto cmfb lifts the output common mode by about
* 200 mV once the CM loop has pulled cmfb back. The injection capacitor is
* MIM so that the step tracks Cc over the corners.
Vinj    s_inj   0  pwl(0 0 {tstep} 0 {tstep + edge} -1)
Rinj    s_inj   inj     1k
XCinj   inj     cmfb_s  sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

Xcas    cap_s cam_s outp_s outm_s sump_s sumn_s cmfb_s vcm hi lo
+       hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo lo hi lo hi rfsh rfsh_b nbias_ca pbias_ca ncas_ca pcas_ca vdd 0 chargeamp
Xlds    sump_s sumn_s ldp_s ldm_s cmfbl_s vcm hi lo rfsh rfsh_b nbias_ld pbias_ld ncas_ld pcas_ld vdd 0 lead

* element parasitics on the inputs, comparator on the lead outputs
Rwps    cap_s  elp_s  2.7k
Rwms    cam_s  elm_s  2.7k
Cps     elp_s  0      360f
Cms     elm_s  0      360f
Ccps    ldp_s  0      30f
Ccms    ldm_s  0      30f

* operating point fixtures, which follow their nodes after time 0
Bfs     fs   0  V = time > 0 ? v(cmfb_s) : v(nbias_ca) + 20*(0.5*(v(outp_s)+v(outm_s)) - v(vcm))
Lfs     fs   cmfb_s 1e6
Bfls    fls  0  V = time > 0 ? v(cmfbl_s) : v(nbias_ld) + 20*(0.5*(v(ldp_s)+v(ldm_s)) - v(vcm))
Lfls    fls  cmfbl_s 1e6

.control
set num_threads=1
save outp_s outm_s vcm cmfb_s nbias_ca
tran 1n 12.8u 0 2n

* step at 2010 ns, read five periods later at 12677 ns
let cm = 1e3*(0.5*(v(outp_s) + v(outm_s)) - v(vcm))
let bias = 1e3*(v(cmfb_s) - v(nbias_ca))
let before = -1e30
let lifted = -1e30
let e5 = -1e30
let emin = -1e30
let cmfb_bias_mv = -1e30
meas tran before find cm at=2000n
meas tran lifted find cm at=3400n
meas tran e5 find cm at=12677n
meas tran emin min cm from=2060n to=12.8u
meas tran cmfb_bias_mv find bias at=12677n
if before = -1e30
  echo "error: common mode before the step not measured"
  quit 1
end
if lifted = -1e30
  echo "error: step not measured"
  quit 1
end
if e5 = -1e30
  echo "error: error after five periods not measured"
  quit 1
end
if emin = -1e30
  echo "error: overshoot not measured"
  quit 1
end
if cmfb_bias_mv = -1e30
  echo "error: cmfb against nbias not measured"
  quit 1
end
let step_mv = lifted - before
if step_mv < 100
  echo "error: the step lifted the common mode by $&step_mv mV only"
  quit 1
end

* error and overshoot against vcm, the target
let settled_mv = e5
let error_mv = abs(e5)
let overshoot_mv = 0
if emin < 0
  let overshoot_mv = -emin
end
echo "step_mv = $&step_mv"
echo "settled_mv = $&settled_mv"
echo "cmfb_bias_mv = $&cmfb_bias_mv"
echo "error_mv = $&error_mv"
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
