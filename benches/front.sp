front: charge amplifier, lead and comparator with the mass clamped
* ------------------------------------------------------------------------------
* front.sp  lead coefficients and offset under sequencer timing
* ------------------------------------------------------------------------------
* The channel runs from its co-simulated sequencer with the proof mass clamped,
* so there is no loop and the lead sees a known displacement. After the common
* mode has settled, the clamp holds x at 0 0 X 0 0 X 0 nm, one period each,
* which stores X once in each ping-pong bank. The lead taps follow from each
* step and its echo, and the residual offset from the StrongARM input in the
* null periods, referred through the preamplifier.
*
* The StrongARM's own threshold does not show at its input, so a second
* comparator outside the channel, under the same mismatch sample, stores a
* zero input and then sees a ramp that climbs one step in each decision. The
* level at its StrongARM input where its decision flips is that threshold.

.include $ROOT/benches/channel.spice
.include $ROOT/benches/sense_element.spice

* The co-simulated clock rises at (k + 1/2) clocks, and release is the rise
* of vreset. The two release flops take the first two rising edges after it
* and the counter, held at clock 18, starts clock 19 on the third, so period 0
* starts 15 clocks after the first of those edges. Every phase lags its clock
* edge by 25 ns.
.param clock   = 66.6667n
.param period  = {32 * clock}
.param release = 1u
.param edge    = {(ceil(release / clock - 0.5) + 0.5) * clock}
.param first   = {edge + 15 * clock}
.param step    = 16

* ------------------------------------------------------------------------------
* supply, reference and reset
* ------------------------------------------------------------------------------
vsupply supply 0 pwl (0 0 0.5u {vdd})
rsupply supply vdd 1
vvss    vss 0 0
iref    vdd iref pwl (0 0 0.5u 10u)

vreset  reset_source vss pwl (0 0 {release} 0 {release + 1n} {vdd})
rreset  reset_source rst_n 1k
creset  rst_n vss 10f

* ------------------------------------------------------------------------------
* clamped element
* ------------------------------------------------------------------------------
* Periods 0 to 3 let the common mode settle after reset, and the sequence
* fills periods 4 to 10. x moves in clock 24 of the period before, while
* every electrode sits at vcm.
vclamp x vss pwl (0 0
+ {first + 6*period  - 8*clock} 0      {first + 6*period  - 8*clock + 10n} {step}
+ {first + 7*period  - 8*clock} {step} {first + 7*period  - 8*clock + 10n} 0
+ {first + 9*period  - 8*clock} 0      {first + 9*period  - 8*clock + 10n} {step}
+ {first + 10*period - 8*clock} {step} {first + 10*period - 8*clock + 10n} 0)
xplates rotor stator_p stator_n x force vss sense_plates

* ------------------------------------------------------------------------------
* sequencer and channel
* ------------------------------------------------------------------------------
xchannel vdd vss iref rst_n rotor stator_p stator_n dout dout_valid channel

* ------------------------------------------------------------------------------
* StrongARM threshold
* ------------------------------------------------------------------------------
* The second comparator has a supply of its own and takes vcm and the
* comparator bias from the channel through ideal buffers, so that nothing of
* it reaches the channel.
vtwin_supply twin_vdd   vss {vdd}
etwin_vcm    twin_vcm   vss xchannel.xtop.vcm       vss 1
etwin_nbias  twin_nbias vss xchannel.xtop.nbias_cmp vss 1

* Its decisions fall on clocks 0 and 9 of periods 1 to 10, 20 in all,
* because both edges of those clocks already carry phase edges of the
* channel. A decision on a quiet clock was seen to cost about 80 time points
* against about 55 on these.
.param twin_phase = {first + 25n}
.param twin_zero  = {twin_phase + period - 2*clock}

* phases through 1 ns edges and 1 kOhm
vtwin_zero   twin_zero_s   vss pwl (0 {vdd} {twin_zero} {vdd} {twin_zero + 1n} 0)
vtwin_zero_b twin_zero_b_s vss pwl (0 0 {twin_zero} 0 {twin_zero + 1n} {vdd})
vtwin_clk0   twin_clk0  vss       pulse (0 {vdd} {twin_phase + period}            1n 1n {clock/2 - 1n} {period} 10)
vtwin_clk9   twin_clk_s twin_clk0 pulse (0 {vdd} {twin_phase + period + 9*clock}  1n 1n {clock/2 - 1n} {period} 10)
btwin_clk_b  twin_clk_b_s  vss v = {vdd} - v(twin_clk_s)
rtwin_zero   twin_zero_s   twin_zero   1k
rtwin_zero_b twin_zero_b_s twin_zero_b 1k
rtwin_clk    twin_clk_s    twin_clk    1k
rtwin_clk_b  twin_clk_b_s  twin_clk_b  1k

* ramp input through 1 kOhm
* The input steps to -0.8 mV one clock after the zero phase and climbs by
* 84 uV in each decision, about 1.3 mV at the StrongARM input or 0.08 mV at
* the comparator input, to +0.8 mV in the last. The climb integrates the clock, so the input holds still while the
* comparator resets and decides, however far apart the decisions are. The
* integrator is 1 F, with 1 TOhm only to give its node a DC path.
.param twin_range = 0.8m
.param twin_step  = {2 * twin_range / 19}
gtwin_climb  vss        twin_climb twin_clk_s vss {twin_step / (vdd * clock / 2)}
ctwin_climb  twin_climb vss        1
rtwin_climb  twin_climb vss        1T
vtwin_start  twin_ramp  twin_climb pwl (0 0 {twin_zero + clock} 0 {twin_zero + clock + 1n} {-twin_range})
etwin_inp    twin_inp_s twin_vcm   twin_ramp vss 0.5
etwin_inm    twin_inm_s twin_vcm   twin_ramp vss -0.5
rtwin_inp    twin_inp_s twin_inp   1k
rtwin_inm    twin_inm_s twin_inm   1k

* comparator and load
xtwin twin_inp twin_inm twin_zero twin_zero_b twin_clk twin_clk_b twin_q twin_qb
+ twin_nbias twin_vcm twin_vdd vss comparator

* In the channel q and qb each drive four gates of the electrode driver, 8 um
* of 0.15 um gate, and q also the sequencer's input flop. Fixed capacitors
* stand in for them, because q changes once over the ramp and the latch
* buffers keep its load away from the StrongARM.
ctwin_q  twin_q  vss 17f
ctwin_qb twin_qb vss 15f

* ------------------------------------------------------------------------------
* run and record
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xchannel.sense) v(x) v(xchannel.xtop.ca_outp) v(xchannel.xtop.ca_outm) v(xchannel.xtop.lead_outp) v(xchannel.xtop.lead_outm)
+ v(xchannel.xtop.xcmp.sa_p) v(xchannel.xtop.xcmp.sa_n)
+ v(twin_clk) v(twin_q) v(xtwin.sa_p) v(xtwin.sa_n)
tran 20n 25.65u 0 20n

let ca   = v(xchannel.xtop.ca_outp) - v(xchannel.xtop.ca_outm)
let lead = v(xchannel.xtop.lead_outp) - v(xchannel.xtop.lead_outm)
let sa   = v(xchannel.xtop.xcmp.sa_p) - v(xchannel.xtop.xcmp.sa_n)
let sense = v(xchannel.sense)
let x = v(x)
let twin_clk = v(twin_clk)
let twin_q   = v(twin_q)
let twin_sa  = v(xtwin.sa_p) - v(xtwin.sa_n)
wrdata front.dat sense x ca lead sa twin_clk twin_q twin_sa

rusage all > front_rusage.txt
shell sed -n 's/^Total.analysis[^=]*[^=[:space:]]/cpu_s/p' front_rusage.txt
.endc

.end
