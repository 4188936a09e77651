# ==============================================================================
# ctrl_synth.tcl   Map tolvan_ctrl onto sky130_fd_sc_hd
# ==============================================================================

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

yosys read_slang rtl/tolvan_ctrl.sv
yosys synth -top tolvan_ctrl -flatten
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys stat -liberty $liberty
yosys write_json build/ctrl/tolvan_ctrl.json
yosys write_verilog -noattr build/ctrl/tolvan_ctrl.v
