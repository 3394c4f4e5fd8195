# ------------------------------------------------------------------------------
# test_offset_budget.tcl  netlist edits and sums of the offset budget
# ------------------------------------------------------------------------------

source [file join $root scripts offset_budget.tcl]

# ------------------------------------------------------------------------------
# gate sources
# ------------------------------------------------------------------------------
# sqrt(2) times 3.356 mV um over 2 um, and 10.89 mV um over sqrt(2.8) um

set cell {
    {.subckt pair a b en en_b vdd vss}
    {XM1 a en b vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad='W * 0.29' mult=1 m=1}
    {XM2 b en_b a vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 mult=1 m=1}
    {.ends}
}
lassign [gate_source $cell XM1] edited volts
check budget_nfet_volts {set ::volts} 2.373050e-3 1e-9
check budget_nfet_gate  {lindex [lindex $::edited 1] 2} offset_gate
check budget_nfet_source {lindex $::edited 2} "Voffset offset_gate en DC $volts"
check budget_nfet_other {lindex $::edited 3} [lindex $cell 2]

lassign [gate_source $cell XM1 -1] edited volts
check budget_nfet_negative {set ::volts} -2.373050e-3 1e-9

lassign [gate_source $cell XM2] edited volts
check budget_pfet_volts {set ::volts} 9.203730e-3 1e-9
check budget_pfet_source {lindex $::edited 3} "Voffset offset_gate en_b DC $volts"

check_error budget_no_device {gate_source $cell XM3} "*0 lines named XM3*"
check_error budget_not_mos {gate_source {{C1 a b 1f}} C1} "*not a MOSFET*"

# ------------------------------------------------------------------------------
# capacitor widths
# ------------------------------------------------------------------------------
# One pair sigma of an 80 fF unit is 0.644 %, applied to the area of the
# continuous model, whose width and length both grow by 0.245 um.

set caps {
    {.subckt caps a b}
    {XC1 a b sky130_fd_pr__cap_mim_m3_1 W=6.15 L=6.15 MF=1 m=1}
    {.ends}
}
lassign [widen_capacitor $caps XC1 [expr {sqrt(2)}]] edited change
check budget_mim_change {set ::change} 0.0064385 1e-6
regexp {W=([0-9.]+)} [lindex $edited 1] -> width
check budget_mim_area {expr {($::width + 0.245) * (6.15 + 0.245) / (6.395 * 6.395) - 1}} 0.0064385 1e-6
check_error budget_not_mim {widen_capacitor $cell XM1 1} "*not a MIM capacitor*"

# ------------------------------------------------------------------------------
# instance copies
# ------------------------------------------------------------------------------

set level {
    {.subckt top x y en en_b vdd vss}
    {Xleft  x y en en_b vdd vss tgate_sample}
    {Xright y x en en_b vdd vss tgate_sample}
    {.ends}
}
lassign [apply_edit $level {mos top Xleft XM2}] edited sigma
check budget_clone_target {lindex [lindex $::edited 1] end} tgate_sample_offset
check budget_clone_other  {lindex [lindex $::edited 2] end} tgate_sample
check budget_clone_header {lindex [lindex $::edited 5] 1} tgate_sample_offset
# PMOS W 3 L 0.35: sqrt(2) x 10.89 mV um / sqrt(3 x 0.35) = 15.03 mV
check budget_clone_sigma  {set ::sigma} "Xleft.XM2 gate +15.03 mV"
check_error budget_no_instance {apply_edit $level {mos top Xmiddle XM1}} "*0 lines named Xmiddle*"

# ------------------------------------------------------------------------------
# figures and sums
# ------------------------------------------------------------------------------

set text "a.x 0\nfront ss_hot: cpu_s=276.5, offset_mv=0.9, offset_bank_a_mv=0.9, offset_bank_b_mv=-0.3, ca_null_mv=0.25\nrow ..."
check budget_summary {summary_figures $::text ss_hot} \
    "cpu_s = 276.5\noffset_mv = 0.9\noffset_bank_a_mv = 0.9\noffset_bank_b_mv = -0.3\nca_null_mv = 0.25\n"
check_error budget_other_corner {summary_figures $text ss_cold} "*no figures at ss_cold*"
check_error budget_missing {summary_figures "front ss_hot: cpu_s=1, offset_bank_a_mv=1, ca_null_mv=0" ss_hot} "*no offset_bank_b_mv*"
check_error budget_garbled {summary_figures "front ss_hot: cpu_s=1, offset_bank_a_mv=x" ss_hot} "*not a number*"

# bank a up by 1.0 mV and bank b by 0.4 mV, then the other way round
set base {offset_bank_a_mv 0.1 offset_bank_b_mv -0.2 ca_null_mv 0.05}
set moved [changes $base {offset_bank_a_mv 1.1 offset_bank_b_mv 0.2 ca_null_mv 0.55}]
check budget_changes_mean {lindex $::moved 0} 0.7 1e-12
check budget_changes_half {lindex $::moved 1} 0.3 1e-12
check budget_changes_ca   {lindex $::moved 2} 0.5 1e-12
set moved [changes $base {offset_bank_a_mv 0.5 offset_bank_b_mv 0.8 ca_null_mv 0.05}]
check budget_changes_swapped_mean {lindex $::moved 0} 0.7 1e-12
check budget_changes_swapped_half {lindex $::moved 1} -0.3 1e-12

# terms {mean 3, half 0} and {mean 0, half 4}: banks 5 and 5, mean 3, half 4
set totals [sums {{3 0 1} {0 4 0}}]
check budget_sum_a    {lindex $::totals 0} 5.0 1e-12
check budget_sum_b    {lindex $::totals 1} 5.0 1e-12
check budget_sum_mean {lindex $::totals 2} 3.0 1e-12
check budget_sum_half {lindex $::totals 3} 4.0 1e-12
check budget_sum_ca   {lindex $::totals 4} 1.0 1e-12
set totals [sums {{2 1 0} {1 -1 0}}]
check budget_sum_a_unequal {lindex $::totals 0} 3.0 1e-12
check budget_sum_b_unequal {lindex $::totals 1} 2.23606797749979 1e-12

# the continuous model draws 0.47 % um on 6.395 um square, against 2.8 % um on
# 6.15 um square
check budget_mim_ratio {lindex [widen_capacitor $::caps XC1 1] 2} 0.1614263 1e-6
check budget_mos_ratio {lindex [apply_edit $::level {mos top Xleft XM1}] 2} 1.0

# step-back messages of the co-simulation, and none in a clean log
set log "x\nInstance: a.x.acosim   Message: XSPICE time is behind vtime:\nXSPICE 2.0335e-06\nCosim  2.034e-06\ny\nInstance: a.x.acosim   Message: XSPICE time is behind vtime:\nXSPICE 1.18e-05\nCosim  1.1801e-05\n"
check budget_step_backs {step_back_times $::log} {{2.0335e-06 1.18e-05} 0}
check budget_step_backs_none {step_back_times "cpu_s = 1\n"} {{} 0}
check budget_reversal {lindex [step_back_times "Icarus: time reversal at 5 ns\n"] 1} 1
