* ------------------------------------------------------------------------------
* channel.spice  sequencer and analog top as one testbench part
* ------------------------------------------------------------------------------
* The phases run from the co-simulated sequencer through kit inverters into
* the analog top, and the latched decision returns to the sequencer.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Newton tolerances of 0.1 nA and 10 uV take 40% fewer iterations than the
* kit defaults, and moved the lead taps by 0.0007 and the offset by 2 uV. The
* relative tolerance stays at 1e-3 in front, because 2e-3 moved b1 of single
* mismatch runs by up to 0.025 and their offset by up to 0.8 mV.
.option klu abstol=1e-10 vntol=1e-5
.include $ROOT/spice/phase_drive.spice
.include $ROOT/spice/chargeamp.spice
.include $ROOT/spice/lead.spice
.include $ROOT/spice/titanratesense.spice

.subckt channel vdd vss iref rst_n rotor stator_p stator_n dout dout_valid

xsequencer rst_n q
+ ca_rst ca_rst_b lead_rst lead_rst_b smp_bef_a smp_bef_a_b smp_bef_b smp_bef_b_b
+ smp_aft_a smp_aft_a_b smp_aft_b smp_aft_b_b smp_bef_a_bot smp_bef_a_bot_b
+ smp_bef_b_bot smp_bef_b_bot_b smp_aft_a_bot smp_aft_a_bot_b smp_aft_b_bot smp_aft_b_bot_b
+ dump_a dump_a_b dump_b dump_b_b zero zero_b cmp_clk cmp_clk_b sense sense_b fb fb_b
+ rotor_lo rotor_lo_b rotor_hi rotor_hi_b st_short st_short_b st_vcm st_vcm_b
+ cmfb_rfsh cmfb_rfsh_b dout dout_valid vdd vss sequencer

xtop vdd vss iref rotor stator_p stator_n
+ ca_rst ca_rst_b lead_rst lead_rst_b
+ smp_bef_a smp_bef_a_b smp_bef_b smp_bef_b_b smp_aft_a smp_aft_a_b smp_aft_b smp_aft_b_b
+ smp_bef_a_bot smp_bef_a_bot_b smp_bef_b_bot smp_bef_b_bot_b
+ smp_aft_a_bot smp_aft_a_bot_b smp_aft_b_bot smp_aft_b_bot_b
+ dump_a dump_a_b dump_b dump_b_b zero zero_b cmp_clk cmp_clk_b
+ sense sense_b fb fb_b rotor_hi rotor_hi_b rotor_lo rotor_lo_b
+ st_short st_short_b st_vcm st_vcm_b cmfb_rfsh cmfb_rfsh_b q qb titanratesense
.ends channel
