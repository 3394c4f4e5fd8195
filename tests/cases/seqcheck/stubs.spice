* ------------------------------------------------------------------------------
* stubs.spice  sequencer and electrode driver with set edges
* ------------------------------------------------------------------------------
* Every edge is a 20 ps ramp centred on its time. fb falls at 3.2 us and
* 5.3 us, and each driver gate edge lies the given number of ns after it.

* ------------------------------------------------------------------------------
* sequencer
* ------------------------------------------------------------------------------
.subckt sequencer rst_n q
+ ca_rst ca_rst_b lead_rst lead_rst_b smp_bef_a smp_bef_a_b
+ smp_bef_b smp_bef_b_b smp_aft_a smp_aft_a_b smp_aft_b smp_aft_b_b
+ smp_bef_a_bot smp_bef_a_bot_b smp_bef_b_bot smp_bef_b_bot_b
+ smp_aft_a_bot smp_aft_a_bot_b smp_aft_b_bot smp_aft_b_bot_b dump_a dump_a_b
+ dump_b dump_b_b zero zero_b cmp_clk cmp_clk_b sense sense_b fb fb_b
+ rotor_lo rotor_lo_b rotor_hi rotor_hi_b st_short st_short_b st_vcm st_vcm_b
+ cmfb_rfsh cmfb_rfsh_b
+ dout dout_valid vdd vss
vfb     fb    vss pwl (0 0 2.69999u 0 2.70001u {vdd} 3.19999u {vdd} 3.20001u 0
+                    4.79999u 0 4.80001u {vdd} 5.29999u {vdd} 5.30001u 0)
vsense  sense vss pwl (0 0 1.99999u 0 2.00001u {vdd} 2.59999u {vdd} 2.60001u 0
+                    4.09999u 0 4.10001u {vdd})
rca_rst           ca_rst           vss 1k
rca_rst_b         ca_rst_b         vss 1k
rlead_rst         lead_rst         vss 1k
rlead_rst_b       lead_rst_b       vss 1k
rsmp_bef_a        smp_bef_a        vss 1k
rsmp_bef_a_b      smp_bef_a_b      vss 1k
rsmp_bef_b        smp_bef_b        vss 1k
rsmp_bef_b_b      smp_bef_b_b      vss 1k
rsmp_aft_a        smp_aft_a        vss 1k
rsmp_aft_a_b      smp_aft_a_b      vss 1k
rsmp_aft_b        smp_aft_b        vss 1k
rsmp_aft_b_b      smp_aft_b_b      vss 1k
rsmp_bef_a_bot    smp_bef_a_bot    vss 1k
rsmp_bef_a_bot_b  smp_bef_a_bot_b  vss 1k
rsmp_bef_b_bot    smp_bef_b_bot    vss 1k
rsmp_bef_b_bot_b  smp_bef_b_bot_b  vss 1k
rsmp_aft_a_bot    smp_aft_a_bot    vss 1k
rsmp_aft_a_bot_b  smp_aft_a_bot_b  vss 1k
rsmp_aft_b_bot    smp_aft_b_bot    vss 1k
rsmp_aft_b_bot_b  smp_aft_b_bot_b  vss 1k
rdump_a           dump_a           vss 1k
rdump_a_b         dump_a_b         vss 1k
rdump_b           dump_b           vss 1k
rdump_b_b         dump_b_b         vss 1k
rzero             zero             vss 1k
rzero_b           zero_b           vss 1k
rcmp_clk          cmp_clk          vss 1k
rcmp_clk_b        cmp_clk_b        vss 1k
rsense_b          sense_b          vss 1k
rfb_b             fb_b             vss 1k
rrotor_lo         rotor_lo         vss 1k
rrotor_lo_b       rotor_lo_b       vss 1k
rrotor_hi         rotor_hi         vss 1k
rrotor_hi_b       rotor_hi_b       vss 1k
rst_short         st_short         vss 1k
rst_short_b       st_short_b       vss 1k
rst_vcm           st_vcm           vss 1k
rst_vcm_b         st_vcm_b         vss 1k
rcmfb_rfsh        cmfb_rfsh        vss 1k
rcmfb_rfsh_b      cmfb_rfsh_b      vss 1k
rdout            dout             vss 1k
rdout_valid      dout_valid       vss 1k
.ends sequencer

* ------------------------------------------------------------------------------
* electrode driver gates
* ------------------------------------------------------------------------------
* stator_n is driven in period 0 and stator_p in period 1.
.subckt electrode_driver rotor stator_p stator_n cap cam q qb sense sense_b fb fb_b
+ rotor_hi rotor_hi_b rotor_lo rotor_lo_b st_short st_short_b st_vcm st_vcm_b vcm vdd vss
vup_n_b    up_n_b     vss pwl (0 {vdd} 2.7u {vdd} 2.71u 0 {3.2u + up_0 * 1n - 10p} 0 {3.2u + up_0 * 1n + 10p} {vdd})
vup_p_b    up_p_b     vss pwl (0 {vdd} 4.8u {vdd} 4.81u 0 {5.3u + up_1 * 1n - 10p} 0 {5.3u + up_1 * 1n + 10p} {vdd})
vdn_p      dn_p       vss pwl (0 0 2.7u 0 2.71u {vdd} {3.2u + dn_0 * 1n - 10p} {vdd} {3.2u + dn_0 * 1n + 10p} 0)
vdn_n      dn_n       vss pwl (0 0 4.8u 0 4.81u {vdd} {5.3u + dn_1 * 1n - 10p} {vdd} {5.3u + dn_1 * 1n + 10p} 0)
vshort_on  short_on   vss pwl (0 {vdd} 2.0u {vdd} 2.01u 0 {3.2u + short_n_0 * 1n - 10p} 0 {3.2u + short_n_0 * 1n + 10p} {vdd}
+                         4.0u {vdd} 4.01u 0 {5.3u + short_n_1 * 1n - 10p} 0 {5.3u + short_n_1 * 1n + 10p} {vdd})
vshort_on_b short_on_b vss pwl (0 0 2.0u 0 2.01u {vdd} {3.2u + short_p_0 * 1n - 10p} {vdd} {3.2u + short_p_0 * 1n + 10p} 0
+                         4.0u 0 4.01u {vdd} {5.3u + short_p_1 * 1n - 10p} {vdd} {5.3u + short_p_1 * 1n + 10p} 0)
rrotor     rotor      vss 1k
rstator_p  stator_p   vss 1k
rstator_n  stator_n   vss 1k
.ends electrode_driver
