* ------------------------------------------------------------------------------
* phase_drive.spice  phase sequencer, bridges and kit-cell drivers
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* phase_buffer
* ------------------------------------------------------------------------------
* The bridged register output drives NAME_b through one kit inverter and NAME
* through a second.

.subckt phase_buffer in out out_b vdd vss
xinv_b in    vss vss vdd vdd out_b sky130_fd_sc_hd__inv_1
xinv   out_b vss vss vdd vdd out   sky130_fd_sc_hd__inv_1
.ends phase_buffer

* ------------------------------------------------------------------------------
* sequencer
* ------------------------------------------------------------------------------
.subckt sequencer rst_n q
+ ca_rst ca_rst_b  lead_rst lead_rst_b  smp_bef_a smp_bef_a_b
+ smp_bef_b smp_bef_b_b  smp_aft_a smp_aft_a_b  smp_aft_b smp_aft_b_b
+ smp_bef_a_bot smp_bef_a_bot_b  smp_bef_b_bot smp_bef_b_bot_b  smp_aft_a_bot smp_aft_a_bot_b
+ smp_aft_b_bot smp_aft_b_bot_b  dump_a dump_a_b  dump_b dump_b_b
+ zero zero_b  cmp_clk cmp_clk_b  sense sense_b
+ fb fb_b  rotor_lo rotor_lo_b  rotor_hi rotor_hi_b
+ st_short st_short_b  st_vcm st_vcm_b  cmfb_rfsh cmfb_rfsh_b
+ dout dout_valid vdd vss

* master clock
* The 15 MHz clock stays digital, so the analog solver takes no breakpoint on
* clock edges that change no phase.
vclock_control clock_control vss 0.5
aclock clock_control clk_logic sequencer_clock
.model sequencer_clock d_osc (cntl_array=[0 1] freq_array=[15e6 15e6]
+ duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p)

* input bridge
aadc [rst_n q] [rst_n_logic q_logic] sequencer_adc
.model sequencer_adc adc_bridge (in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p)

* logic
* The output delay exceeds the benches' 20 ns maximum step, so the netlist's
* outputs never fall inside an analog step already taken, and the step is
* never cut back behind the co-simulation's time. Every phase lags its clock
* edge by the same 25 ns.
acosim [clk_logic rst_n_logic q_logic] [
+ ca_rst_logic lead_rst_logic smp_bef_a_logic smp_bef_b_logic
+ smp_aft_a_logic smp_aft_b_logic smp_bef_a_bot_logic smp_bef_b_bot_logic
+ smp_aft_a_bot_logic smp_aft_b_bot_logic dump_a_logic dump_b_logic
+ zero_logic cmp_clk_logic sense_logic fb_logic
+ rotor_lo_logic rotor_hi_logic st_short_logic st_vcm_logic
+ cmfb_rfsh_logic
+ dout_logic dout_valid_logic]
+ sequencer_logic
.model sequencer_logic d_cosim (simulation="$ROOT/build/cosim/phase_seq.so" delay=25n)

* output bridge
adac [
+ ca_rst_logic lead_rst_logic smp_bef_a_logic smp_bef_b_logic
+ smp_aft_a_logic smp_aft_b_logic smp_bef_a_bot_logic smp_bef_b_bot_logic
+ smp_aft_a_bot_logic smp_aft_b_bot_logic dump_a_logic dump_b_logic
+ zero_logic cmp_clk_logic sense_logic fb_logic
+ rotor_lo_logic rotor_hi_logic st_short_logic st_vcm_logic
+ cmfb_rfsh_logic
+ dout_logic dout_valid_logic] [
+ ca_rst_in lead_rst_in smp_bef_a_in smp_bef_b_in
+ smp_aft_a_in smp_aft_b_in smp_bef_a_bot_in smp_bef_b_bot_in
+ smp_aft_a_bot_in smp_aft_b_bot_in dump_a_in dump_b_in
+ zero_in cmp_clk_in sense_in fb_in
+ rotor_lo_in rotor_hi_in st_short_in st_vcm_in
+ cmfb_rfsh_in
+ dout dout_valid]
+ sequencer_dac
.model sequencer_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=0.3n t_fall=0.3n)

* drivers
xbuffer_ca_rst        ca_rst_in        ca_rst        ca_rst_b        vdd vss phase_buffer
xbuffer_lead_rst      lead_rst_in      lead_rst      lead_rst_b      vdd vss phase_buffer
xbuffer_smp_bef_a     smp_bef_a_in     smp_bef_a     smp_bef_a_b     vdd vss phase_buffer
xbuffer_smp_bef_b     smp_bef_b_in     smp_bef_b     smp_bef_b_b     vdd vss phase_buffer
xbuffer_smp_aft_a     smp_aft_a_in     smp_aft_a     smp_aft_a_b     vdd vss phase_buffer
xbuffer_smp_aft_b     smp_aft_b_in     smp_aft_b     smp_aft_b_b     vdd vss phase_buffer
xbuffer_smp_bef_a_bot smp_bef_a_bot_in smp_bef_a_bot smp_bef_a_bot_b vdd vss phase_buffer
xbuffer_smp_bef_b_bot smp_bef_b_bot_in smp_bef_b_bot smp_bef_b_bot_b vdd vss phase_buffer
xbuffer_smp_aft_a_bot smp_aft_a_bot_in smp_aft_a_bot smp_aft_a_bot_b vdd vss phase_buffer
xbuffer_smp_aft_b_bot smp_aft_b_bot_in smp_aft_b_bot smp_aft_b_bot_b vdd vss phase_buffer
xbuffer_dump_a        dump_a_in        dump_a        dump_a_b        vdd vss phase_buffer
xbuffer_dump_b        dump_b_in        dump_b        dump_b_b        vdd vss phase_buffer
xbuffer_zero          zero_in          zero          zero_b          vdd vss phase_buffer
xbuffer_cmp_clk       cmp_clk_in       cmp_clk       cmp_clk_b       vdd vss phase_buffer
xbuffer_sense         sense_in         sense         sense_b         vdd vss phase_buffer
xbuffer_fb            fb_in            fb            fb_b            vdd vss phase_buffer
xbuffer_rotor_lo      rotor_lo_in      rotor_lo      rotor_lo_b      vdd vss phase_buffer
xbuffer_rotor_hi      rotor_hi_in      rotor_hi      rotor_hi_b      vdd vss phase_buffer
xbuffer_st_short      st_short_in      st_short      st_short_b      vdd vss phase_buffer
xbuffer_st_vcm        st_vcm_in        st_vcm        st_vcm_b        vdd vss phase_buffer
xbuffer_cmfb_rfsh     cmfb_rfsh_in     cmfb_rfsh     cmfb_rfsh_b     vdd vss phase_buffer

* route loads
* Estimated, about 0.2 fF per um of minimum-width metal in a bus of phases.
* The sequencer and its buffers are placed in a column with the lead, the
* comparator and the electrode driver beside the long side of the drawn core
* (164.8 x 230.4 um). A phase runs the core's height (230 um, 46 fF) to the
* charge amplifier's switch rows above and below its array, and half of it
* (115 um, 23 fF) to a block of the column. cmfb_rfsh reaches both OTAs.
cwire_ca_rst           ca_rst           vss 46f
cwire_ca_rst_b         ca_rst_b         vss 46f
cwire_smp_bef_a        smp_bef_a        vss 46f
cwire_smp_bef_a_b      smp_bef_a_b      vss 46f
cwire_smp_bef_b        smp_bef_b        vss 46f
cwire_smp_bef_b_b      smp_bef_b_b      vss 46f
cwire_smp_aft_a        smp_aft_a        vss 46f
cwire_smp_aft_a_b      smp_aft_a_b      vss 46f
cwire_smp_aft_b        smp_aft_b        vss 46f
cwire_smp_aft_b_b      smp_aft_b_b      vss 46f
cwire_smp_bef_a_bot    smp_bef_a_bot    vss 46f
cwire_smp_bef_a_bot_b  smp_bef_a_bot_b  vss 46f
cwire_smp_bef_b_bot    smp_bef_b_bot    vss 46f
cwire_smp_bef_b_bot_b  smp_bef_b_bot_b  vss 46f
cwire_smp_aft_a_bot    smp_aft_a_bot    vss 46f
cwire_smp_aft_a_bot_b  smp_aft_a_bot_b  vss 46f
cwire_smp_aft_b_bot    smp_aft_b_bot    vss 46f
cwire_smp_aft_b_bot_b  smp_aft_b_bot_b  vss 46f
cwire_dump_a           dump_a           vss 46f
cwire_dump_a_b         dump_a_b         vss 46f
cwire_dump_b           dump_b           vss 46f
cwire_dump_b_b         dump_b_b         vss 46f
cwire_cmfb_rfsh        cmfb_rfsh        vss 69f
cwire_cmfb_rfsh_b      cmfb_rfsh_b      vss 69f
cwire_lead_rst         lead_rst         vss 23f
cwire_lead_rst_b       lead_rst_b       vss 23f
cwire_zero             zero             vss 23f
cwire_zero_b           zero_b           vss 23f
cwire_cmp_clk          cmp_clk          vss 23f
cwire_cmp_clk_b        cmp_clk_b        vss 23f
cwire_sense            sense            vss 23f
cwire_sense_b          sense_b          vss 23f
cwire_fb               fb               vss 23f
cwire_fb_b             fb_b             vss 23f
cwire_rotor_lo         rotor_lo         vss 23f
cwire_rotor_lo_b       rotor_lo_b       vss 23f
cwire_rotor_hi         rotor_hi         vss 23f
cwire_rotor_hi_b       rotor_hi_b       vss 23f
cwire_st_short         st_short         vss 23f
cwire_st_short_b       st_short_b       vss 23f
cwire_st_vcm           st_vcm           vss 23f
cwire_st_vcm_b         st_vcm_b         vss 23f

.ends sequencer
