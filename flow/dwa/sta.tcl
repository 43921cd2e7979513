# ==============================================================================
# sta.tcl    OpenSTA of the routed DWA logic at one Liberty corner
# ==============================================================================
# Reads the final netlist and its extracted parasitics with one Liberty file,
# the project's SDC with the clock tree built, and 5% derates. Prints
#   dwa_sta setup SLACK
#   dwa_sta hold SLACK
# in ns, setup with recovery and hold with removal. Any error exits 1.
# Environment: DWA_LIB, DWA_NETLIST, DWA_SPEF, DWA_SDC, DWA_REPORT.

proc fail {message} {
    puts stderr "sta.tcl: $message"
    exit 1
}

# Drivers that the SPEF left out must drive nothing: unused adder sums, tie
# outputs and the tree's dummy loads
proc check_annotation {} {
    sta::with_output_to_variable report {
        report_parasitic_annotation -report_unannotated
    }
    set partial -1
    set missing {}
    set listing 0
    foreach line [split $report "\n"] {
        if {[regexp {^Found (\d+) unannotated drivers} $line -> count]} {
            set listing 1
        } elseif {[regexp {^Found (\d+) partially unannotated drivers} $line -> partial]} {
            set listing 2
        } elseif {$listing == 1 && [string trim $line] ne ""} {
            lappend missing [string trim $line]
        }
    }
    if {$partial != 0} {
        fail "parasitics partly missing ($partial drivers) or report unread"
    }
    foreach name $missing {
        set pin [get_pins -quiet $name]
        if {$pin eq ""} {
            fail "unannotated driver $name not found in the netlist"
        }
        set net [get_nets -quiet -of_objects $pin]
        if {$net ne "" && $net ne "NULL"} {
            set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
            set ports [get_ports -quiet -of_objects $net -filter "direction == output"]
            if {[llength $loads] + [llength $ports] > 0} {
                fail "net of $name has loads but no parasitics"
            }
        }
    }
}

proc slack_of {side} {
    set slack [worst_slack $side]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        fail "no constrained path for [string range $side 1 end] (worst slack $slack)"
    }
    return $slack
}

if {[catch {
    foreach name {DWA_LIB DWA_NETLIST DWA_SPEF DWA_SDC DWA_REPORT} {
        if {![info exists ::env($name)]} {
            fail "$name is not set"
        }
    }
    foreach name {DWA_LIB DWA_NETLIST DWA_SPEF DWA_SDC} {
        if {![file readable $::env($name)]} {
            fail "$::env($name) is missing"
        }
    }

    read_liberty $::env(DWA_LIB)
    read_verilog $::env(DWA_NETLIST)
    link_design dwa_top

    set ::clock_tree_built 1
    source $::env(DWA_SDC)
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05
    set sta_recovery_removal_checks_enabled 1
    read_spef $::env(DWA_SPEF)
    check_annotation

    # Every register on clk, no loop
    if {[llength [get_clocks -quiet clk]] != 1} {
        fail "clock clk is not defined"
    }
    set registers [llength [all_registers]]
    set clocked [llength [all_registers -clock clk]]
    if {$registers == 0 || $clocked != $registers} {
        fail "$clocked of $registers registers are clocked by clk"
    }
    sta::with_output_to_variable report {
        check_setup -verbose -no_clock -loops -generated_clocks
    }
    if {[string trim $report] ne ""} {
        fail "check_setup: $report"
    }

    set setup [slack_of -max]
    set hold [slack_of -min]

    set file [open $::env(DWA_REPORT) w]
    puts $file "registers $registers"
    puts $file "worst setup slack $setup ns, worst hold slack $hold ns"
    close $file
    report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3 >> $::env(DWA_REPORT)
    report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3 >> $::env(DWA_REPORT)

    puts [format "dwa_sta setup %.4f" $setup]
    puts [format "dwa_sta hold %.4f" $hold]
} message]} {
    fail $message
}
exit 0
