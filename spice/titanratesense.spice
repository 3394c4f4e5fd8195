* ------------------------------------------------------------------------------
* titanratesense.spice  analog top of the sense channel
* ------------------------------------------------------------------------------
* Each phase arrives with its complement (NAME_b) from the kit buffers of the
* sequencer. q is the latched decision, 1 when the lead output is positive.

.subckt titanratesense vdd vss iref rotor stator_p stator_n
+ ca_rst ca_rst_b lead_rst lead_rst_b
+ smp_bef_a smp_bef_a_b smp_bef_b smp_bef_b_b smp_aft_a smp_aft_a_b smp_aft_b smp_aft_b_b
+ smp_bef_a_bot smp_bef_a_bot_b smp_bef_b_bot smp_bef_b_bot_b
+ smp_aft_a_bot smp_aft_a_bot_b smp_aft_b_bot smp_aft_b_bot_b
+ dump_a dump_a_b dump_b dump_b_b zero zero_b cmp_clk cmp_clk_b
+ sense sense_b fb fb_b rotor_hi rotor_hi_b rotor_lo rotor_lo_b
+ st_short st_short_b st_vcm st_vcm_b cmfb_rfsh cmfb_rfsh_b q qb

* ------------------------------------------------------------------------------
* bias and common mode
* ------------------------------------------------------------------------------
Xbias iref vcm nbias_ca pbias_ca ncas_ca pcas_ca nbias_ld pbias_ld ncas_ld pcas_ld
+ nbias_cmp vcm_electrode vdd vss bias_tree

* ------------------------------------------------------------------------------
* electrodes
* ------------------------------------------------------------------------------
* The electrodes hold at a level of their own, because on vcm the rotor's
* charge at the start of hold pulls vcm down by 14 to 20 mV one clock before
* the CMFB refresh stores it.
Xdriver rotor stator_p stator_n cap cam q qb sense sense_b fb fb_b
+ rotor_hi rotor_hi_b rotor_lo rotor_lo_b st_short st_short_b st_vcm st_vcm_b
+ vcm_electrode vdd vss electrode_driver

* ------------------------------------------------------------------------------
* charge amplifier with CDS banks and lead taps
* ------------------------------------------------------------------------------
Xca cap cam ca_outp ca_outm sump sumn ca_cmfb vcm ca_rst ca_rst_b
+ smp_bef_a smp_bef_a_b smp_bef_b smp_bef_b_b smp_aft_a smp_aft_a_b smp_aft_b smp_aft_b_b
+ smp_bef_a_bot smp_bef_a_bot_b smp_bef_b_bot smp_bef_b_bot_b
+ smp_aft_a_bot smp_aft_a_bot_b smp_aft_b_bot smp_aft_b_bot_b
+ dump_a dump_a_b dump_b dump_b_b cmfb_rfsh cmfb_rfsh_b
+ nbias_ca pbias_ca ncas_ca pcas_ca vdd vss chargeamp

* ------------------------------------------------------------------------------
* lead stage
* ------------------------------------------------------------------------------
Xlead sump sumn lead_outp lead_outm lead_cmfb vcm lead_rst lead_rst_b
+ cmfb_rfsh cmfb_rfsh_b nbias_ld pbias_ld ncas_ld pcas_ld vdd vss lead

* ------------------------------------------------------------------------------
* comparator
* ------------------------------------------------------------------------------
Xcmp lead_outp lead_outm zero zero_b cmp_clk cmp_clk_b q qb nbias_cmp vcm vdd vss comparator
.ends
