# ------------------------------------------------------------------------------
# synth_phase_seq.tcl  synthesis of phase_seq to sky130_fd_sc_hd
# ------------------------------------------------------------------------------

set liberty  $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist  build/synth/phase_seq.v

# Power-gated, clock-gating, probe and delay cells are kept out of mapping, so
# the netlist holds only plain gates and flip-flops whose functional Verilog
# models run in Icarus under d_cosim.
set excluded {
  sky130_fd_sc_hd__probe_*
  sky130_fd_sc_hd__lpflow_*
  sky130_fd_sc_hd__dlclkp_*
  sky130_fd_sc_hd__sdlclkp_*
  sky130_fd_sc_hd__dlygate*
  sky130_fd_sc_hd__dlymetal*
  sky130_fd_sc_hd__clkdly*
}

file mkdir build/synth

# ------------------------------------------------------------------------------
# Read and elaborate
# ------------------------------------------------------------------------------

yosys read_liberty -lib $liberty
yosys read_slang rtl/phase_seq.sv --top phase_seq
yosys hierarchy -check -top phase_seq
yosys synth -top phase_seq -flatten

# ------------------------------------------------------------------------------
# Map to kit cells
# ------------------------------------------------------------------------------

set dont_use {}
foreach pattern $excluded { lappend dont_use -dont_use $pattern }

yosys dfflibmap -liberty $liberty {*}$dont_use
yosys opt_clean
yosys abc -liberty $liberty {*}$dont_use
yosys setundef -zero
yosys splitnets -ports
yosys opt_clean -purge
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X

# ------------------------------------------------------------------------------
# Check and write
# ------------------------------------------------------------------------------

yosys check -assert
yosys tee -o build/synth/phase_seq_stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $netlist
