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
.param ramp  = 20n

* ------------------------------------------------------------------------------
* supply, bias and phases
* ------------------------------------------------------------------------------
* Both amplifiers stay in reset with the banks tracking, as in the hold phase,
* while cmfb_rfsh runs from start 20 to start 30 of every period.
Vdd     vdd     0  {vdd}
Iref    vdd  iref  10u
Xbias   iref vcm nbias_ca pbias_ca ncas_ca pcas_ca nbias_ld pbias_ld ncas_ld pcas_ld nbias_cmp vcm_electrode vdd 0 bias_tree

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
* A -1 V step through 77 fF onto cmfb lifts the output common mode by about
* 180 mV once the CM loop has pulled cmfb back. The injection capacitor is
* MIM so that the step tracks Cc over the corners. The step ramps over
* 20 ns, because a 1 ns edge couples straight across Cc and pulls both
* outputs 28 mV below vcm (ss_cold) before the CM loop can act, which the
* excursion below would read as overshoot.
Vinj    s_inj   0  pwl(0 0 {tstep} 0 {tstep + ramp} -1)
Rinj    s_inj   inj     1k
XCinj   inj     cmfb_s  sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 m=1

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
tran 1n 14.2u 0 2n

* The step lands at 2010 ns, 10 ns after a refresh ends. The common mode is
* judged from the end of each refresh (start 30 + 10 ns) to the start of the
* next (start 20), outside the refresh window. Both amplifiers stay in reset
* here, so this bench shows the CM loop alone; cm_channel judges the common
* mode where the amplifiers are in use.
let cm = 1e3*(0.5*(v(outp_s) + v(outm_s)) - v(vcm))
let bias = 1e3*(v(cmfb_s) - v(nbias_ca))
let period = 2133.333n
let span = 1456.667n
let before = -1e30
let lifted = -1e30
let late_max = -1e30
let late_min = -1e30
let cmfb_bias_mv = -1e30
meas tran before find cm at=2000n
meas tran lifted find cm at=3400n
meas tran late_max max cm from=12677n to=14133n
meas tran late_min min cm from=12677n to=14133n
meas tran cmfb_bias_mv find bias at=12677n
if before = -1e30
  echo "error: common mode before the step not measured"
  quit 1
end
if lifted = -1e30
  echo "error: step not measured"
  quit 1
end
if late_max = -1e30
  echo "error: common mode five periods after the step not measured"
  quit 1
end
if late_min = -1e30
  echo "error: common mode five periods after the step not measured"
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

* lowest common mode outside the refresh windows of the six periods
let emin = 1e30
let k = 0
while k < 6
  let from = 2010n + k*period
  let to = from + span
  let low = 1e30
  meas tran low min cm from=$&from to=$&to
  if low = 1e30
    echo "error: common mode in period $&k after the step not measured"
    quit 1
  end
  if low < emin
    let emin = low
  end
  let k = k + 1
end

* error and overshoot against vcm, the target
let error_mv = abs(late_max)
if abs(late_min) > error_mv
  let error_mv = abs(late_min)
end
let overshoot_mv = 0
if emin < 0
  let overshoot_mv = -emin
end
echo "step_mv = $&step_mv"
echo "late_max_mv = $&late_max"
echo "late_min_mv = $&late_min"
echo "cmfb_bias_mv = $&cmfb_bias_mv"
echo "error_mv = $&error_mv"
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
