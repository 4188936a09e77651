# ==============================================================================
# ctrl_synth.tcl   Map tolvan_ctrl onto sky130_fd_sc_hd
# ==============================================================================

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Output folder, build/ctrl unless CTRL_OUT names a bench's own
set out build/ctrl
if {[info exists ::env(CTRL_OUT)]} {
    set out $::env(CTRL_OUT)
}

yosys read_slang rtl/tolvan_ctrl.sv
yosys synth -top tolvan_ctrl -flatten
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys stat -liberty $liberty
yosys write_json $out/tolvan_ctrl.json
yosys write_verilog -noattr $out/tolvan_ctrl.v
