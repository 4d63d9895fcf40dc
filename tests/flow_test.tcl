#!/usr/bin/env tclsh
# Known-answer tests of flow/figures.tcl. Exits non-zero on any failure.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow figures.tcl]

source [file join $root tests harness.tcl]

proc figures_of {name} {
    set folder [file join $::root tests cases flow $name]
    flowfig::figures [list $folder/timing_slow.rpt $folder/timing_fast.rpt] \
        $folder/route_log.txt $folder/5_route_drc.rpt
}

# KNOWN ANSWERS
set clean [figures_of clean]
check clean_slack {[dict get $clean worst_slack_ns] == 2.573}
check clean_violations {[dict get $clean violations] == 0}
check clean_fast_hold {[dict get $clean fast.hold_slack] == 4.4}

# The worst slack is found whichever corner and check holds it.
check worst_slow_hold {[dict get [figures_of worst_slow_hold] worst_slack_ns] == -0.25}
check worst_fast_setup {[dict get [figures_of worst_fast_setup] worst_slack_ns] == -0.25}

# 2 slew, 1 capacitance, 3 DRC, 1 antenna net and 2 antenna pins
set violations [figures_of violations]
check violations_sum {[dict get $violations violations] == 9}
check violations_drc {[dict get $violations drc] == 3}

# Only the last counts of the log are the routed design's.
check repaired_last_count {[dict get [figures_of repaired] violations] == 0}

# BROKEN INPUTS
check missing_fast {[raises {figures_of missing_fast} "*missing report*"]}
check missing_drc {[raises {figures_of missing_drc} "*missing report*"]}
check garbled_slack {[raises {figures_of garbled_slack} "*not a number*"]}
check no_hold {[raises {figures_of no_hold} "*no hold_slack*"]}
check negative_count {[raises {figures_of negative_count} "*not a count*"]}
check no_antenna {[raises {figures_of no_antenna} "*no antenna_nets count*"]}
check unread_drc {[raises {figures_of unread_drc} "*no violation entry read*"]}
check drc_disagrees {[raises {figures_of drc_disagrees} "*lists 2 violations*"]}
check one_corner {[raises {flowfig::figures [list $root/tests/cases/flow/clean/timing_slow.rpt] \
    $root/tests/cases/flow/clean/route_log.txt $root/tests/cases/flow/clean/5_route_drc.rpt} "*one timing report a corner*"]}

finish flow
