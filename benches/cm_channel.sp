cm_channel: output common mode of both amplifiers in the running channel
* ------------------------------------------------------------------------------
* cm_channel.sp  common-mode steps under the sequencer
* ------------------------------------------------------------------------------
* The channel runs from its co-simulated sequencer with the proof mass held at
* null. 10 fC lands on both CMFB nodes at mid 30 of period 3, and leaves them
* again at mid 30 of period 9, a step of each sign. The common mode of each
* amplifier is read against vcm where the next stage takes its output.

.include $ROOT/benches/channel.spice
.include $ROOT/benches/sense_element.spice

* period 0 starts 15 clocks after the first rising clock edge after release
.param clock   = 66.6667n
.param period  = {32 * clock}
.param release = 1u
.param edge    = {(ceil(release / clock - 0.5) + 0.5) * clock}
.param first   = {edge + 15 * clock}
.param up      = {first + 3*period + 30.5*clock + 25n}
.param down    = {first + 9*period + 30.5*clock + 25n}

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
* element held at null
* ------------------------------------------------------------------------------
vclamp   x vss 0
xplates  rotor stator_p stator_n x force vss sense_plates

* ------------------------------------------------------------------------------
* sequencer and channel
* ------------------------------------------------------------------------------
xchannel vdd vss iref rst_n rotor stator_p stator_n dout dout_valid channel

* ------------------------------------------------------------------------------
* charge steps
* ------------------------------------------------------------------------------
* 1 V through 10 fF, with a 1 ns edge from 1 kOhm
vinject  inject_source vss pwl (0 0 {up} 0 {up + 1n} 1 {down} 1 {down + 1n} 0)
rinject  inject_source inject 1k
cinj_ca   inject xchannel.xtop.ca_cmfb   10f
cinj_lead inject xchannel.xtop.lead_cmfb 10f

* ------------------------------------------------------------------------------
* run and record
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xchannel.sense) v(inject) v(xchannel.xtop.vcm)
+ v(xchannel.xtop.ca_outp) v(xchannel.xtop.ca_outm)
+ v(xchannel.xtop.lead_outp) v(xchannel.xtop.lead_outm)
tran 20n 34.8u 0 20n

let sense  = v(xchannel.sense)
let inject = v(inject)
let vcm    = v(xchannel.xtop.vcm)
let ca_cm   = 0.5 * (v(xchannel.xtop.ca_outp) + v(xchannel.xtop.ca_outm)) - vcm
let lead_cm = 0.5 * (v(xchannel.xtop.lead_outp) + v(xchannel.xtop.lead_outm)) - vcm
wrdata cm_channel.dat sense inject vcm ca_cm lead_cm

rusage all > cm_channel_rusage.txt
shell sed -n 's/^Total.analysis[^=]*[^=[:space:]]/cpu_s/p' cm_channel_rusage.txt
.endc

.end
