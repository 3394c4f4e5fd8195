seqcheck: phase sequencer through d_cosim and kit-cell drivers
* ------------------------------------------------------------------------------
* seqcheck.sp  sequencer timing at the phase driver outputs
* ------------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/phase_drive.spice
.include $ROOT/benches/sense_element.spice

.param clock_period = 66.667n
.param seq_period   = {32 * clock_period}

* ------------------------------------------------------------------------------
* Supply and bench sources
* ------------------------------------------------------------------------------

vvdd vdd 0 {vdd}
vvss vss 0 0

* rst_n released at 1 us, q toggled once a period
vrst rst_n_source vss pwl (0 0 1u 0 1.001u {vdd})
rrst rst_n_source rst_n 1k
crst rst_n        vss   10f

vq q_source vss pulse (0 {vdd} 1.5u 1n 1n {seq_period} {2 * seq_period})
rq q_source q   1k
cq q        vss 10f

vqb qb_source vss pulse ({vdd} 0 1.5u 1n 1n {seq_period} {2 * seq_period})
rqb qb_source qb  1k
cqb qb        vss 10f

* ------------------------------------------------------------------------------
* Sequencer and loads
* ------------------------------------------------------------------------------

xseq rst_n q
+ ca_rst ca_rst_b lead_rst lead_rst_b smp_bef_a smp_bef_a_b smp_bef_b smp_bef_b_b
+ smp_aft_a smp_aft_a_b smp_aft_b smp_aft_b_b
+ smp_bef_a_bot smp_bef_a_bot_b smp_bef_b_bot smp_bef_b_bot_b
+ smp_aft_a_bot smp_aft_a_bot_b smp_aft_b_bot smp_aft_b_bot_b
+ dump_a dump_a_b dump_b dump_b_b
+ zero zero_b cmp_clk cmp_clk_b sense sense_b fb fb_b rotor_lo rotor_lo_b
+ rotor_hi rotor_hi_b st_short st_short_b st_vcm st_vcm_b cmfb_rfsh cmfb_rfsh_b
+ dout dout_valid vdd vss sequencer

cload_ca_rst          ca_rst          vss 5f
cload_ca_rst_b        ca_rst_b        vss 5f
cload_lead_rst        lead_rst        vss 5f
cload_lead_rst_b      lead_rst_b      vss 5f
cload_smp_bef_a       smp_bef_a       vss 5f
cload_smp_bef_a_b     smp_bef_a_b     vss 5f
cload_smp_bef_b       smp_bef_b       vss 5f
cload_smp_bef_b_b     smp_bef_b_b     vss 5f
cload_smp_aft_a       smp_aft_a       vss 5f
cload_smp_aft_a_b     smp_aft_a_b     vss 5f
cload_smp_aft_b       smp_aft_b       vss 5f
cload_smp_aft_b_b     smp_aft_b_b     vss 5f
cload_smp_bef_a_bot   smp_bef_a_bot   vss 5f
cload_smp_bef_a_bot_b smp_bef_a_bot_b vss 5f
cload_smp_bef_b_bot   smp_bef_b_bot   vss 5f
cload_smp_bef_b_bot_b smp_bef_b_bot_b vss 5f
cload_smp_aft_a_bot   smp_aft_a_bot   vss 5f
cload_smp_aft_a_bot_b smp_aft_a_bot_b vss 5f
cload_smp_aft_b_bot   smp_aft_b_bot   vss 5f
cload_smp_aft_b_bot_b smp_aft_b_bot_b vss 5f
cload_dump_a          dump_a          vss 5f
cload_dump_a_b        dump_a_b        vss 5f
cload_dump_b          dump_b          vss 5f
cload_dump_b_b        dump_b_b        vss 5f
cload_zero            zero            vss 5f
cload_zero_b          zero_b          vss 5f
cload_cmp_clk         cmp_clk         vss 5f
cload_cmp_clk_b       cmp_clk_b       vss 5f
cload_cmfb_rfsh       cmfb_rfsh       vss 5f
cload_cmfb_rfsh_b     cmfb_rfsh_b     vss 5f

* electrode driver on the stators, mass held at null
* The short's break-before-make is judged at the gates of the driver's
* output devices, so the driver is the real cell with its electrodes loaded.
vvcm   vcm vss {vdd / 2}
vclamp x   vss 0
xdriver rotor stator_p stator_n vcm vcm q qb sense sense_b fb fb_b
+ rotor_hi rotor_hi_b rotor_lo rotor_lo_b st_short st_short_b st_vcm st_vcm_b
+ vcm vdd vss electrode_driver
xplates rotor stator_p stator_n x force vss sense_plates

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(sense) v(fb) v(vdd) v(xdriver.up_p_b) v(xdriver.up_n_b) v(xdriver.dn_p) v(xdriver.dn_n)
+ v(xdriver.short_on) v(xdriver.short_on_b)
tran 10n 7u

let half = v(vdd)[0] / 2
let clock_ns = 66.667

* edges of period 0
let fb_on = -1
let fb_off = -1
let sense_first = -1
let sense_second = -1
let sense_off = -1
meas tran fb_on when v(fb)=$&half rise=1
meas tran fb_off when v(fb)=$&half fall=1
meas tran sense_first when v(sense)=$&half rise=1
meas tran sense_second when v(sense)=$&half rise=2
meas tran sense_off when v(sense)=$&half fall=1

if fb_on < 0 or fb_off < 0 or sense_first < 0 or sense_second < 0 or sense_off < 0
  echo "seqcheck: an edge of fb or sense is missing"
  quit 1
end

let fb_clocks = (fb_off - fb_on) / (clock_ns * 1e-9)
let period_ns = (sense_second - sense_first) * 1e9
let gap_sense_fb_ns = (fb_on - sense_off) * 1e9
echo "fb_clocks = $&fb_clocks"
echo "period_ns = $&period_ns"
echo "gap_sense_fb_ns = $&gap_sense_fb_ns"

* end of feedback to start of the short
* q is 1 in period 0, so stator_n is pulled up and stator_p down, and 0 in
* period 1. Feedback ends when the last of the two active gates has crossed
* half supply toward off, and the short starts when the first of its two
* gates has crossed toward on.
let fb_end_0 = -1
let fb_end_1 = -1
meas tran fb_end_0 when v(fb)=$&half fall=1
meas tran fb_end_1 when v(fb)=$&half fall=2
if fb_end_0 < 0 or fb_end_1 < 0
  echo "seqcheck: feedback does not end twice"
  quit 1
end
let from_0 = fb_end_0 - 5n
let from_1 = fb_end_1 - 5n

let up_off_0 = -1
let dn_off_0 = -1
let short_n_0 = -1
let short_p_0 = -1
meas tran up_off_0 when v(xdriver.up_n_b)=$&half rise=1 td=$&from_0
meas tran dn_off_0 when v(xdriver.dn_p)=$&half fall=1 td=$&from_0
meas tran short_n_0 when v(xdriver.short_on)=$&half rise=1 td=$&from_0
meas tran short_p_0 when v(xdriver.short_on_b)=$&half fall=1 td=$&from_0

let up_off_1 = -1
let dn_off_1 = -1
let short_n_1 = -1
let short_p_1 = -1
meas tran up_off_1 when v(xdriver.up_p_b)=$&half rise=1 td=$&from_1
meas tran dn_off_1 when v(xdriver.dn_n)=$&half fall=1 td=$&from_1
meas tran short_n_1 when v(xdriver.short_on)=$&half rise=1 td=$&from_1
meas tran short_p_1 when v(xdriver.short_on_b)=$&half fall=1 td=$&from_1

if up_off_0 < 0 or dn_off_0 < 0 or short_n_0 < 0 or short_p_0 < 0
  echo "seqcheck: a driver or short gate edge of period 0 is missing"
  quit 1
end
if up_off_1 < 0 or dn_off_1 < 0 or short_n_1 < 0 or short_p_1 < 0
  echo "seqcheck: a driver or short gate edge of period 1 is missing"
  quit 1
end

let drive_end_0 = max(up_off_0, dn_off_0)
let short_start_0 = min(short_n_0, short_p_0)
let drive_end_1 = max(up_off_1, dn_off_1)
let short_start_1 = min(short_n_1, short_p_1)
let gap_fb_short_ns = min(short_start_0 - drive_end_0, short_start_1 - drive_end_1) * 1e9
echo "gap_fb_short_ns = $&gap_fb_short_ns"

* CPU time
* ngspice gives its analysis time only as rusage text, so the line is written
* to a file and renamed by sed. The shell command loses its quotes, hence the
* pattern without spaces or parentheses.
rusage time > seqcheck_rusage.txt
shell sed -n s/^Total.analysis[^=]*[^=[:space:]]/cpu_s/p seqcheck_rusage.txt
.endc

.end
