# ----------------------------------------------------------------------------
# synth_phase_gen.tcl    Phase generator to sky130_fd_sc_hd cells
# ----------------------------------------------------------------------------

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     $::env(OUT)

# Low-power and probe cells are left out, as the stock flow leaves them out
set dont_use {-dont_use *__lpflow_* -dont_use *__probe_* -dont_use *__probec_* -dont_use *__clkdlybuf*}

read_liberty -lib $liberty
read_slang rtl/fll_phase_gen.sv
synth -top fll_phase_gen -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge
check -assert
stat -liberty $liberty
write_json    $out/fll_phase_gen.json
write_verilog -noattr $out/fll_phase_gen.v
