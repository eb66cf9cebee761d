# Synthesis of the wake-up sequencer to sky130_fd_sc_hd (yosys -c)
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/rtl

read_liberty -lib $liberty
read_slang rtl/sequencer.sv --top sequencer
synth -top sequencer -flatten

# map to kit cells
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*

# dfflibmap gives every flop its own inverter on pd, and plain opt_merge leaves
# library cells alone, so -share_all is what folds them into one.
opt_merge -share_all
opt_clean -purge

# A port tied straight to another port or a constant has no SPICE form, so it gets a buffer.
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

tee -o $out/sequencer_stat.txt stat -liberty $liberty
check -assert
write_json $out/sequencer.json
write_verilog -noattr $out/sequencer_netlist.v
