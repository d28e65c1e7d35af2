# ----------------------------------------------------------------------------
# ruby_ctrl.tcl  synthesis of ruby_ctrl to sky130_fd_sc_hd
# ----------------------------------------------------------------------------
yosys -import
set liberty $::env(LIBERTY)
set out     [expr {[info exists ::env(LOGIC_OUT)] ? $::env(LOGIC_OUT) : "build/logic"}]

# read_verilog is used in place of read_slang, because slang refuses a flop
# with both an asynchronous set and an asynchronous reset.
read_verilog -sv rtl/ruby_ctrl.sv
synth -top ruby_ctrl
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean
stat -liberty $liberty
write_verilog -noattr $out/ruby_ctrl_gl.v
write_json $out/ruby_ctrl.json
