* comparator and electrode driver design check
* ------------------------------------------------------------------------------
* comparator.sp  comparator figures and electrode settling
* ------------------------------------------------------------------------------

.param vs    = {vdd}
.param vcmv  = {0.55*vdd}
.param tclk  = 66.667n
.param tedge = 1.2u

* ------------------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------------------
vdd    vdd   0 {vs}
vddc   vddc  0 {vs}
vvcm   vcm_s 0 {vcmv}
rvcm   vcm_s vcm 100
ibias  vdd   nbias 5u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* inputs through 1 kOhm
* ------------------------------------------------------------------------------
* The differential input holds 5 mV through offset storage, so a decision
* that follows 5 mV rather than 0 shows the storage working. Each step lands
* 40 ns ahead of a clock edge, and the final ramp moves 33 uV per edge.
vdiff  diff 0 pwl(0 5m 1.1u 5m 1.101u 4m 1.36u 4m 1.361u 6m 1.4933u 6m 1.4943u 4m 5.533u 6m)
binp   inp_s 0 v = {vcmv} + v(diff)/2
binm   inm_s 0 v = {vcmv} - v(diff)/2
rinp   inp_s inp 1k
rinm   inm_s inm 1k

* A second comparator stores a zero input and sees a plain ramp, so the level
* at sa_p - sa_n where it flips is the StrongARM's own offset.
vramp  ramp 0 pwl(0 0 1.4933u 0 1.4943u -1m 5.533u 1m)
binp2  inp2_s 0 v = {vcmv} + v(ramp)/2
binm2  inm2_s 0 v = {vcmv} - v(ramp)/2
rinp2  inp2_s inp2 1k
rinm2  inm2_s inm2 1k

* ------------------------------------------------------------------------------
* phases through 1 ns edges and 1 kOhm
* ------------------------------------------------------------------------------
vzero  zero_s   0 pwl(0 {vs} 1u {vs} 1.001u 0)
vzerob zero_b_s 0 pwl(0 0 1u 0 1.001u {vs})
vclk   clk_s    0 pulse(0 {vs} {tedge} 1n 1n {tclk/2-1n} {tclk})
vclkb  clk_b_s  0 pulse({vs} 0 {tedge} 1n 1n {tclk/2-1n} {tclk})
rzero  zero_s   zero   1k
rzerob zero_b_s zero_b 1k
rclk   clk_s    clk    1k
rclkb  clk_b_s  clk_b  1k

* ------------------------------------------------------------------------------
* comparator with its real load
* ------------------------------------------------------------------------------
xdut  inp inm zero zero_b clk clk_b q qb nbias vcm vddc 0 comparator
xload vcm vcm vcm vcm vcm q qb 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd vcm vdd 0 electrode_driver
xsa   inp2 inm2 zero zero_b clk clk_b q2 qb2 nbias vcm vdd 0 comparator
xload2 vcm vcm vcm vcm vcm q2 qb2 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd vcm vdd 0 electrode_driver

* sequencer flip-flop inputs
cflop  q  0 2f
cflop2 q2 0 2f

* ------------------------------------------------------------------------------
* electrode driver with the sense element
* ------------------------------------------------------------------------------
vfb    fb_s   0 pwl(0 0 200n 0 201n {vs})
vfbb   fb_b_s 0 pwl(0 {vs} 200n {vs} 201n 0)
vstv   stv_s  0 pwl(0 {vs} 100n {vs} 101n 0)
vstvb  stvb_s 0 pwl(0 0 100n 0 101n {vs})
rfb    fb_s   fb   1k
rfbb   fb_b_s fb_b 1k
rstv   stv_s  stv  1k
rstvb  stvb_s stvb 1k
xdrive rotor stator_p stator_n cap cam vdd 0 0 vdd fb fb_b 0 vdd fb fb_b 0 vdd stv stvb vcm vdd 0 electrode_driver
rcap   cap vcm 1k
rcam   cam vcm 1k

* sense switches held on, 10 uA through each, at vcm and vcm + 0.3 V
vcmlo  ron_cap 0 {vcmv}
vcmhi  ron_cam 0 {vcmv + 0.3}
ironp  vdd ron_sp 10u
ironn  vdd ron_sn 10u
xron   ron_rotor ron_sp ron_sn ron_cap ron_cam vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd vcm vdd 0 electrode_driver
rronr  ron_rotor vcm 1k

* sense element
rwr    rotor    rotor_e 2.7k
rwp    stator_p sp_e    2.7k
rwn    stator_n sn_e    2.7k
csp    sp_e rotor_e 60f
csn    sn_e rotor_e 60f
cpp    sp_e 0 300f
cpn    sn_e 0 300f
cpr    rotor_e 0 300f

.options reltol=1e-4
.save v(vdd) v(inp) v(inm) v(clk) v(q) v(qb) v(xdut.pre_p) v(xdut.pre_n) v(xdut.sa_p) v(xdut.sa_n)
+ v(q2) v(inp2) v(inm2) v(xsa.sa_p) v(xsa.sa_n) v(fb) v(sp_e) v(sn_e) i(vddc)
+ v(ron_sp) v(ron_sn) v(ron_cap) v(ron_cam)

.control
set num_threads=1
tran 0.1n 5.6u 0 0.5n

let vsup   = v(vdd)[0]
let half   = 0.5*vsup
let high   = 0.9*vsup
let din    = v(inp) - v(inm)
let dpre   = v(xdut.pre_p) - v(xdut.pre_n)
let dsa    = v(xdut.sa_p) - v(xdut.sa_n)
let din2   = v(inp2) - v(inm2)
let dsa2   = v(xsa.sa_p) - v(xsa.sa_n)
let period = 66.667n
let first  = 1.2u

* A failed meas leaves its vector alone, so every result starts at a value that
* no measurement here can return and is checked before use.
set results = ( d_store q_low q_high pre_a pre_b in_a in_b t_clk t_q t_flip )
set results = ( $results in_hit in_miss t_flip2 sa2_hit sa2_miss i_supply up_end down_end t_fb t_up t_down )
set results = ( $results ron_p ron_n )
foreach name $results
  let $name = -999
end

* stored input and first decisions
let t_low  = first + 2*period + 30n
let t_high = first + 4*period + 30n
let t_a    = first + 2*period - 2n
let t_b    = first + 4*period - 2n
meas tran d_store find din  at=0.99u
meas tran q_low   find v(q) at=$&t_low
meas tran q_high  find v(q) at=$&t_high
meas tran pre_a   find dpre at=$&t_a
meas tran pre_b   find dpre at=$&t_b
meas tran in_a    find din  at=$&t_a
meas tran in_b    find din  at=$&t_b
meas tran t_clk   when v(clk)=$&half rise=4
meas tran t_q     when v(q)=$&high rise=1 from=1.3u

* ramp crossing
meas tran t_flip when v(q)=$&half rise=1 from=1.54u
if t_flip = -999
  echo "error: no decision change over the ramp"
  quit 1
end
let edge   = first + floor((t_flip - first)/period)*period
let t_hit  = edge - 2n
let t_miss = edge - period - 2n
meas tran in_hit  find din at=$&t_hit
meas tran in_miss find din at=$&t_miss

* StrongARM threshold on the second comparator
meas tran t_flip2 when v(q2)=$&half rise=1 from=1.54u
if t_flip2 = -999
  echo "error: no decision change over the second ramp"
  quit 1
end
let edge2   = first + floor((t_flip2 - first)/period)*period
let t_hit2  = edge2 - 2n
let t_miss2 = edge2 - period - 2n
meas tran sa2_hit  find dsa2 at=$&t_hit2
meas tran sa2_miss find dsa2 at=$&t_miss2

* supply current over the ramp
meas tran i_supply avg i(vddc) from=1.6u to=5.5u

* electrode settling
* The end point is the settled level, not vdd, because off-state leakage of the
* LVT sense switches holds the driven stator short of the rail at ff_hot. The
* shortfall is printed as electrode_droop_mv.
meas tran up_end   find v(sn_e) at=5.5u
meas tran down_end find v(sp_e) at=5.5u
let up_near   = up_end - 1m
let down_near = down_end + 1m
meas tran t_fb   when v(fb)=$&half rise=1
meas tran t_up   when v(sn_e)=$&up_near rise=1
meas tran t_down when v(sp_e)=$&down_near fall=1

* sense switch resistance
let ron_dp = v(ron_sp) - v(ron_cap)
let ron_dn = v(ron_sn) - v(ron_cam)
meas tran ron_p find ron_dp at=50n
meas tran ron_n find ron_dn at=50n

* check every measurement
foreach name $results
  if $name = -999
    echo "error: measurement $name failed"
    quit 1
  end
end

* decision polarity
if q_low > 0.2*vsup
  echo "error: q is high for an input below the stored level"
  quit 1
end
if q_high < 0.8*vsup
  echo "error: q is low for an input above the stored level"
  quit 1
end

* figures
let preamp_gain           = (pre_b - pre_a)/(in_b - in_a)
let resolve_ns            = (t_q - t_clk)/1n
let stored_offset_mv      = abs((in_hit + in_miss)/2 - d_store)/1m
let strongarm_offset_mv   = abs((sa2_hit + sa2_miss)/2)/1m
let comparator_current_ua = abs(i_supply)/1u
let electrode_settle_ns   = (max(t_up, t_down) - t_fb)/1n
let electrode_droop_mv    = max(vsup - up_end, abs(down_end))/1m
let sense_ron_ohm         = max(ron_p, ron_n)/10u

echo "preamp_gain = $&preamp_gain"
echo "strongarm_offset_mv = $&strongarm_offset_mv"
echo "resolve_ns = $&resolve_ns"
echo "stored_offset_mv = $&stored_offset_mv"
echo "comparator_current_ua = $&comparator_current_ua"
echo "electrode_settle_ns = $&electrode_settle_ns"
echo "electrode_droop_mv = $&electrode_droop_mv"
echo "sense_ron_ohm = $&sense_ron_ohm"
.endc
.end
