loop: whole channel closing the force-feedback loop
* ------------------------------------------------------------------------------
* loop.sp  second-order electromechanical loop from a supply ramp
* ------------------------------------------------------------------------------
* A static force of half full scale, (C0/g0) VDD^2 / 16 at the corner's own
* supply, is applied to the mass at rest at null when the sequencer leaves
* reset. The ideal density of ones is then 0.75.

.include $ROOT/benches/channel.spice
.include $ROOT/benches/sense_element.spice

.param clock   = 66.6667n
.param period  = {32 * clock}
.param release = 1u
.param force   = {1e9 * 60f / 1u * vdd * vdd / 16}

* ------------------------------------------------------------------------------
* supply ramp, reference and reset
* ------------------------------------------------------------------------------
vsupply supply 0 pwl (0 0 0.5u {vdd})
rsupply supply vdd 1
vvss    vss 0 0
iref    vdd iref pwl (0 0 0.5u 10u)

vreset  reset_source vss pwl (0 0 {release} 0 {release + 1n} {vdd})
rreset  reset_source rst_n 1k
creset  rst_n vss 10f

* ------------------------------------------------------------------------------
* element, external force in nN
* ------------------------------------------------------------------------------
vforce  external vss pwl (0 0 {release} 0 {release + 10n} {force})
xelement rotor stator_p stator_n external x vss sense_element

* ------------------------------------------------------------------------------
* sequencer and channel
* ------------------------------------------------------------------------------
xchannel vdd vss iref rst_n rotor stator_p stator_n dout dout_valid channel

* ------------------------------------------------------------------------------
* run and record
* ------------------------------------------------------------------------------
* 96 periods follow the first full one at 2.03 us, and the run stops 0.5 us
* after the 96th decision is registered (205.5 us).
* A relative tolerance of 2e-3 takes a fifth fewer iterations than 1e-3,
* with the same 96 decisions at tt.
.option reltol=2e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(dout) v(dout_valid) v(vdd) i(vsupply) v(x)
tran 20n 206u 0 20n

let power = -v(vdd) * i(vsupply)
let dout = v(dout)
let dout_valid = v(dout_valid)
wrdata loop.dat dout dout_valid power

let x = v(x)
wrdata loop_x.dat x

rusage all > loop_rusage.txt
shell sed -n 's/^Total.analysis[^=]*[^=[:space:]]/cpu_s/p' loop_rusage.txt
.endc

.end
