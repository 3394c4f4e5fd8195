* ------------------------------------------------------------------------------
* phase_drive.spice  phase sequencer bridges and kit-cell drivers
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* phase_drive
* ------------------------------------------------------------------------------
* Ports are the bridged register outputs, then NAME and NAME_b of every phase.

.subckt phase_drive
+ ca_rst_in lead_rst_in smp_bef_a_in smp_bef_b_in smp_aft_a_in smp_aft_b_in
+ smp_bef_a_bot_in smp_bef_b_bot_in smp_aft_a_bot_in smp_aft_b_bot_in dump_a_in
+ dump_b_in zero_in cmp_clk_in sense_in fb_in rotor_lo_in rotor_hi_in st_short_in
+ st_vcm_in cmfb_rfsh_in
+ ca_rst ca_rst_b
+ lead_rst lead_rst_b
+ smp_bef_a smp_bef_a_b
+ smp_bef_b smp_bef_b_b
+ smp_aft_a smp_aft_a_b
+ smp_aft_b smp_aft_b_b
+ smp_bef_a_bot smp_bef_a_bot_b
+ smp_bef_b_bot smp_bef_b_bot_b
+ smp_aft_a_bot smp_aft_a_bot_b
+ smp_aft_b_bot smp_aft_b_bot_b
+ dump_a dump_a_b
+ dump_b dump_b_b
+ zero zero_b
+ cmp_clk cmp_clk_b
+ sense sense_b
+ fb fb_b
+ rotor_lo rotor_lo_b
+ rotor_hi rotor_hi_b
+ st_short st_short_b
+ st_vcm st_vcm_b
+ cmfb_rfsh cmfb_rfsh_b
+ vdd vss

xinv_ca_rst_b        ca_rst_in       vss vss vdd vdd ca_rst_b        sky130_fd_sc_hd__inv_1
xinv_ca_rst          ca_rst_b        vss vss vdd vdd ca_rst          sky130_fd_sc_hd__inv_1
xinv_lead_rst_b      lead_rst_in     vss vss vdd vdd lead_rst_b      sky130_fd_sc_hd__inv_1
xinv_lead_rst        lead_rst_b      vss vss vdd vdd lead_rst        sky130_fd_sc_hd__inv_1
xinv_smp_bef_a_b     smp_bef_a_in    vss vss vdd vdd smp_bef_a_b     sky130_fd_sc_hd__inv_1
xinv_smp_bef_a       smp_bef_a_b     vss vss vdd vdd smp_bef_a       sky130_fd_sc_hd__inv_1
xinv_smp_bef_b_b     smp_bef_b_in    vss vss vdd vdd smp_bef_b_b     sky130_fd_sc_hd__inv_1
xinv_smp_bef_b       smp_bef_b_b     vss vss vdd vdd smp_bef_b       sky130_fd_sc_hd__inv_1
xinv_smp_aft_a_b     smp_aft_a_in    vss vss vdd vdd smp_aft_a_b     sky130_fd_sc_hd__inv_1
xinv_smp_aft_a       smp_aft_a_b     vss vss vdd vdd smp_aft_a       sky130_fd_sc_hd__inv_1
xinv_smp_aft_b_b     smp_aft_b_in    vss vss vdd vdd smp_aft_b_b     sky130_fd_sc_hd__inv_1
xinv_smp_aft_b       smp_aft_b_b     vss vss vdd vdd smp_aft_b       sky130_fd_sc_hd__inv_1
xinv_smp_bef_a_bot_b smp_bef_a_bot_in vss vss vdd vdd smp_bef_a_bot_b sky130_fd_sc_hd__inv_1
xinv_smp_bef_a_bot   smp_bef_a_bot_b vss vss vdd vdd smp_bef_a_bot   sky130_fd_sc_hd__inv_1
xinv_smp_bef_b_bot_b smp_bef_b_bot_in vss vss vdd vdd smp_bef_b_bot_b sky130_fd_sc_hd__inv_1
xinv_smp_bef_b_bot   smp_bef_b_bot_b vss vss vdd vdd smp_bef_b_bot   sky130_fd_sc_hd__inv_1
xinv_smp_aft_a_bot_b smp_aft_a_bot_in vss vss vdd vdd smp_aft_a_bot_b sky130_fd_sc_hd__inv_1
xinv_smp_aft_a_bot   smp_aft_a_bot_b vss vss vdd vdd smp_aft_a_bot   sky130_fd_sc_hd__inv_1
xinv_smp_aft_b_bot_b smp_aft_b_bot_in vss vss vdd vdd smp_aft_b_bot_b sky130_fd_sc_hd__inv_1
xinv_smp_aft_b_bot   smp_aft_b_bot_b vss vss vdd vdd smp_aft_b_bot   sky130_fd_sc_hd__inv_1
xinv_dump_a_b        dump_a_in       vss vss vdd vdd dump_a_b        sky130_fd_sc_hd__inv_1
xinv_dump_a          dump_a_b        vss vss vdd vdd dump_a          sky130_fd_sc_hd__inv_1
xinv_dump_b_b        dump_b_in       vss vss vdd vdd dump_b_b        sky130_fd_sc_hd__inv_1
xinv_dump_b          dump_b_b        vss vss vdd vdd dump_b          sky130_fd_sc_hd__inv_1
xinv_zero_b          zero_in         vss vss vdd vdd zero_b          sky130_fd_sc_hd__inv_1
xinv_zero            zero_b          vss vss vdd vdd zero            sky130_fd_sc_hd__inv_1
xinv_cmp_clk_b       cmp_clk_in      vss vss vdd vdd cmp_clk_b       sky130_fd_sc_hd__inv_1
xinv_cmp_clk         cmp_clk_b       vss vss vdd vdd cmp_clk         sky130_fd_sc_hd__inv_1
xinv_sense_b         sense_in        vss vss vdd vdd sense_b         sky130_fd_sc_hd__inv_1
xinv_sense           sense_b         vss vss vdd vdd sense           sky130_fd_sc_hd__inv_1
xinv_fb_b            fb_in           vss vss vdd vdd fb_b            sky130_fd_sc_hd__inv_1
xinv_fb              fb_b            vss vss vdd vdd fb              sky130_fd_sc_hd__inv_1
xinv_rotor_lo_b      rotor_lo_in     vss vss vdd vdd rotor_lo_b      sky130_fd_sc_hd__inv_1
xinv_rotor_lo        rotor_lo_b      vss vss vdd vdd rotor_lo        sky130_fd_sc_hd__inv_1
xinv_rotor_hi_b      rotor_hi_in     vss vss vdd vdd rotor_hi_b      sky130_fd_sc_hd__inv_1
xinv_rotor_hi        rotor_hi_b      vss vss vdd vdd rotor_hi        sky130_fd_sc_hd__inv_1
xinv_st_short_b      st_short_in     vss vss vdd vdd st_short_b      sky130_fd_sc_hd__inv_1
xinv_st_short        st_short_b      vss vss vdd vdd st_short        sky130_fd_sc_hd__inv_1
xinv_st_vcm_b        st_vcm_in       vss vss vdd vdd st_vcm_b        sky130_fd_sc_hd__inv_1
xinv_st_vcm          st_vcm_b        vss vss vdd vdd st_vcm          sky130_fd_sc_hd__inv_1
xinv_cmfb_rfsh_b     cmfb_rfsh_in    vss vss vdd vdd cmfb_rfsh_b     sky130_fd_sc_hd__inv_1
xinv_cmfb_rfsh       cmfb_rfsh_b     vss vss vdd vdd cmfb_rfsh       sky130_fd_sc_hd__inv_1

.ends phase_drive

* ------------------------------------------------------------------------------
* sequencer
* ------------------------------------------------------------------------------
* The synthesised phase_seq runs in Icarus through d_cosim with its own 15 MHz
* clock. The build must have written build/phase_seq.vvp beforehand.

.subckt sequencer rst_n q
+ ca_rst ca_rst_b
+ lead_rst lead_rst_b
+ smp_bef_a smp_bef_a_b
+ smp_bef_b smp_bef_b_b
+ smp_aft_a smp_aft_a_b
+ smp_aft_b smp_aft_b_b
+ smp_bef_a_bot smp_bef_a_bot_b
+ smp_bef_b_bot smp_bef_b_bot_b
+ smp_aft_a_bot smp_aft_a_bot_b
+ smp_aft_b_bot smp_aft_b_bot_b
+ dump_a dump_a_b
+ dump_b dump_b_b
+ zero zero_b
+ cmp_clk cmp_clk_b
+ sense sense_b
+ fb fb_b
+ rotor_lo rotor_lo_b
+ rotor_hi rotor_hi_b
+ st_short st_short_b
+ st_vcm st_vcm_b
+ cmfb_rfsh cmfb_rfsh_b
+ dout dout_valid vdd vss

* input bridge
aadc [rst_n q] [rst_n_logic q_logic] sequencer_adc
.model sequencer_adc adc_bridge (in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p)

* logic
acosim [rst_n_logic q_logic] [
+ ca_rst_logic lead_rst_logic smp_bef_a_logic smp_bef_b_logic smp_aft_a_logic
+ smp_aft_b_logic smp_bef_a_bot_logic smp_bef_b_bot_logic smp_aft_a_bot_logic
+ smp_aft_b_bot_logic dump_a_logic dump_b_logic zero_logic cmp_clk_logic sense_logic
+ fb_logic rotor_lo_logic rotor_hi_logic st_short_logic st_vcm_logic cmfb_rfsh_logic
+ dout_logic dout_valid_logic]
+ sequencer_logic
.model sequencer_logic d_cosim (simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/phase_seq.vvp"])

* output bridge
adac [
+ ca_rst_logic lead_rst_logic smp_bef_a_logic smp_bef_b_logic smp_aft_a_logic
+ smp_aft_b_logic smp_bef_a_bot_logic smp_bef_b_bot_logic smp_aft_a_bot_logic
+ smp_aft_b_bot_logic dump_a_logic dump_b_logic zero_logic cmp_clk_logic sense_logic
+ fb_logic rotor_lo_logic rotor_hi_logic st_short_logic st_vcm_logic cmfb_rfsh_logic
+ dout_logic dout_valid_logic] [
+ ca_rst_in lead_rst_in smp_bef_a_in smp_bef_b_in smp_aft_a_in smp_aft_b_in
+ smp_bef_a_bot_in smp_bef_b_bot_in smp_aft_a_bot_in smp_aft_b_bot_in dump_a_in
+ dump_b_in zero_in cmp_clk_in sense_in fb_in rotor_lo_in rotor_hi_in st_short_in
+ st_vcm_in cmfb_rfsh_in dout dout_valid]
+ sequencer_dac
.model sequencer_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n)

* drivers
xdrive
+ ca_rst_in lead_rst_in smp_bef_a_in smp_bef_b_in smp_aft_a_in smp_aft_b_in
+ smp_bef_a_bot_in smp_bef_b_bot_in smp_aft_a_bot_in smp_aft_b_bot_in dump_a_in
+ dump_b_in zero_in cmp_clk_in sense_in fb_in rotor_lo_in rotor_hi_in st_short_in
+ st_vcm_in cmfb_rfsh_in
+ ca_rst ca_rst_b
+ lead_rst lead_rst_b
+ smp_bef_a smp_bef_a_b
+ smp_bef_b smp_bef_b_b
+ smp_aft_a smp_aft_a_b
+ smp_aft_b smp_aft_b_b
+ smp_bef_a_bot smp_bef_a_bot_b
+ smp_bef_b_bot smp_bef_b_bot_b
+ smp_aft_a_bot smp_aft_a_bot_b
+ smp_aft_b_bot smp_aft_b_bot_b
+ dump_a dump_a_b
+ dump_b dump_b_b
+ zero zero_b
+ cmp_clk cmp_clk_b
+ sense sense_b
+ fb fb_b
+ rotor_lo rotor_lo_b
+ rotor_hi rotor_hi_b
+ st_short st_short_b
+ st_vcm st_vcm_b
+ cmfb_rfsh cmfb_rfsh_b
+ vdd vss phase_drive

.ends sequencer
