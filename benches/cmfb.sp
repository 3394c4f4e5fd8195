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
* stepped charge amplifier and an undisturbed twin as the target
* ------------------------------------------------------------------------------
* The twin sees the same refresh injection and bias, so error_mv and
* overshoot_mv hold the recovery from the step alone. cm_offset_mv reports the
* settled output common mode of the twin against vcm.
* A -1 V step through 20 fF onto cmfb lifts the output common mode by about
* 200 mV once the CM loop has pulled cmfb back. The injection capacitors are
* MIM so that the step tracks Cc over the corners.
Vinj    s_inj   0  pwl(0 0 {tstep} 0 {tstep + edge} -1)
Rinj    s_inj   inj     1k
XCinj   inj     cmfb_s  sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
Vinjr   s_injr  0  0
Rinjr   s_injr  injr    1k
XCinjr  injr    cmfb_r  sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

Xcas    cap_s cam_s outp_s outm_s sump_s sumn_s cmfb_s vcm hi lo
+       hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo lo hi lo hi rfsh rfsh_b nbias_ca pbias_ca ncas_ca pcas_ca vdd 0 chargeamp
Xlds    sump_s sumn_s ldp_s ldm_s cmfbl_s vcm hi lo rfsh rfsh_b nbias_ld pbias_ld ncas_ld pcas_ld vdd 0 lead
Xcar    cap_r cam_r outp_r outm_r sump_r sumn_r cmfb_r vcm hi lo
+       hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo lo hi lo hi rfsh rfsh_b nbias_ca pbias_ca ncas_ca pcas_ca vdd 0 chargeamp
Xldr    sump_r sumn_r ldp_r ldm_r cmfbl_r vcm hi lo rfsh rfsh_b nbias_ld pbias_ld ncas_ld pcas_ld vdd 0 lead

* element parasitics on the inputs, comparator on the lead outputs
Rwps    cap_s  elp_s  2.7k
Rwms    cam_s  elm_s  2.7k
Cps     elp_s  0      360f
Cms     elm_s  0      360f
Rwpr    cap_r  elp_r  2.7k
Rwmr    cam_r  elm_r  2.7k
Cpr     elp_r  0      360f
Cmr     elm_r  0      360f
Ccps    ldp_s  0      30f
Ccms    ldm_s  0      30f
Ccpr    ldp_r  0      30f
Ccmr    ldm_r  0      30f

* operating point fixtures, which follow their nodes after time 0
Bfs     fs   0  V = time > 0 ? v(cmfb_s) : v(nbias_ca) + 20*(0.5*(v(outp_s)+v(outm_s)) - v(vcm))
Lfs     fs   cmfb_s 1e6
Bfr     fr   0  V = time > 0 ? v(cmfb_r) : v(nbias_ca) + 20*(0.5*(v(outp_r)+v(outm_r)) - v(vcm))
Lfr     fr   cmfb_r 1e6
Bfls    fls  0  V = time > 0 ? v(cmfbl_s) : v(nbias_ld) + 20*(0.5*(v(ldp_s)+v(ldm_s)) - v(vcm))
Lfls    fls  cmfbl_s 1e6
Bflr    flr  0  V = time > 0 ? v(cmfbl_r) : v(nbias_ld) + 20*(0.5*(v(ldp_r)+v(ldm_r)) - v(vcm))
Lflr    flr  cmfbl_r 1e6

.control
set num_threads=1
save outp_s outm_s outp_r outm_r vcm
tran 1n 12.8u 0 2n

* step at 2010 ns, read five periods later at 12677 ns
let err = 1e3*(0.5*(v(outp_s) + v(outm_s)) - 0.5*(v(outp_r) + v(outm_r)))
let offset = 1e3*(0.5*(v(outp_r) + v(outm_r)) - v(vcm))
let step_mv = -1e30
let e5 = -1e30
let emin = -1e30
let cm_offset_mv = -1e30
meas tran step_mv find err at=3400n
meas tran e5 find err at=12677n
meas tran emin min err from=2060n to=12.8u
meas tran cm_offset_mv find offset at=12677n
if step_mv = -1e30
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
if cm_offset_mv = -1e30
  echo "error: settled common mode not measured"
  quit 1
end
let error_mv = abs(e5)
let overshoot_mv = 0
if emin < 0
  let overshoot_mv = -emin
end
echo "step_mv = $&step_mv"
echo "cm_offset_mv = $&cm_offset_mv"
echo "error_mv = $&error_mv"
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
