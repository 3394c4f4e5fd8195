front: charge amplifier, lead and comparator with the mass clamped
* ------------------------------------------------------------------------------
* front.sp  lead coefficients and offset under sequencer timing
* ------------------------------------------------------------------------------
* The sequencer leaves reset at 1 us and starts its first full period (period
* 0) at 2.033 us, with every phase 25 ns after its clock edge. Periods 0 to 3
* let the common mode settle after reset, then the clamp holds x at
* 0 0 X 0 0 X 0 nm in periods 4 to 10, so X is stored once in each ping-pong
* bank. x moves in clock 24 of the period before, while every electrode sits
* at vcm.

.include $ROOT/benches/channel.spice
.include $ROOT/benches/sense_element.spice

* The co-simulated clock rises at (k + 1/2) clocks, and release is the rise
* of vreset. The two release flops take the first two rising edges after it
* and the counter, held at clock 18, starts clock 19 on the third, so period 0
* starts 15 clocks after the first of those edges.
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
* run and record
* ------------------------------------------------------------------------------
* Newton tolerances of 0.1 nA and 10 uV take 40% fewer iterations than the
* kit defaults, and moved the lead taps by 0.0007 and the offset by 2 uV. The
* relative tolerance stays at 1e-3, because 2e-3 moved b1 of single mismatch
* runs by up to 0.025 and their offset by up to 0.8 mV.
.option klu abstol=1e-10 vntol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xchannel.sense) v(x) v(xchannel.xtop.ca_outp) v(xchannel.xtop.ca_outm) v(xchannel.xtop.lead_outp) v(xchannel.xtop.lead_outm)
+ v(xchannel.xtop.xcmp.sa_p) v(xchannel.xtop.xcmp.sa_n)
tran 20n 25.65u 0 20n

let ca   = v(xchannel.xtop.ca_outp) - v(xchannel.xtop.ca_outm)
let lead = v(xchannel.xtop.lead_outp) - v(xchannel.xtop.lead_outm)
let sa   = v(xchannel.xtop.xcmp.sa_p) - v(xchannel.xtop.xcmp.sa_n)
let sense = v(xchannel.sense)
let x = v(x)
wrdata front.dat sense x ca lead sa

rusage all > front_rusage.txt
shell sed -n 's/^Total.analysis[^=]*[^=[:space:]]/cpu_s/p' front_rusage.txt
.endc

.end
