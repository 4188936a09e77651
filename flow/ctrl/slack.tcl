# ==============================================================================
# slack.tcl   Routed tolvan_ctrl slack at the slow and fast corners
# ==============================================================================

set corners {slow fast}

# ------------------------------------------------------------------------------
# Design, constraints and parasitics
# ------------------------------------------------------------------------------

define_corners {*}$corners
foreach corner $corners {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}

read_db  $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)

# The kit's RCX rules hold one corner, so the flow's SPEF serves both.
foreach corner $corners {
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Every port on a timed path
# ------------------------------------------------------------------------------

foreach port [all_inputs] {
    if {[llength [find_timing_paths -from $port -path_delay min_max]] == 0} {
        error "no timed path from input [get_full_name $port]"
    }
}
foreach port [all_outputs] {
    if {[llength [find_timing_paths -to $port -path_delay min_max]] == 0} {
        error "no timed path to output [get_full_name $port]"
    }
}

# Port names, compared with the simulated netlist
foreach port [concat [all_inputs] [all_outputs]] {
    puts "port [get_full_name $port]"
}

# ------------------------------------------------------------------------------
# Worst paths and slacks
# ------------------------------------------------------------------------------

foreach corner $corners {
    report_checks -corner $corner -path_delay min_max -fields {slew cap input_pins} -digits 4
}

foreach corner $corners {
    foreach {check delay} {setup max hold min} {
        puts [format "slack %s %s = %.4f" $check $corner [sta::worst_slack -corner $corner -$delay]]
    }
}
