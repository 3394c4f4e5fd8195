# ------------------------------------------------------------------------------
# cosim_phase_seq.tcl  phase_seq netlist flattened for Verilator
# ------------------------------------------------------------------------------

# Verilator misreads the sequential UDPs of the kit's Verilog models (a
# reset release passed through both synchroniser flops at once), so each kit
# cell of the netlist is replaced by the function that its Liberty gives,
# and the result is flattened into plain gates and flip-flops.

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

file mkdir build/cosim

yosys read_liberty -ignore_miss_func $liberty
yosys read_verilog build/synth/phase_seq.v
yosys hierarchy -check -top phase_seq
yosys flatten
yosys opt_clean
yosys check -assert
yosys write_verilog -noattr build/cosim/phase_seq_flat.v
