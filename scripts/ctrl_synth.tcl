# ctrl to sky130_fd_sc_hd cells
yosys -import
set liberty $::env(LIBERTY)

read_slang rtl/ctrl.sv
synth -top ctrl -flatten
abc -liberty $liberty
opt_clean -purge

# Outputs that only copy an input get a real buffer, so the SPICE netlist has no shorted ports.
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean
stat -liberty $liberty
write_json build/ctrl/ctrl.json
write_verilog -noattr build/ctrl/ctrl.v
