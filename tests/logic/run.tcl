#!/usr/bin/env tclsh
# Usage: tclsh tests/logic/run.tcl (from the project's root; works in $SIGNOFF_DIR or build/logic)

namespace eval logic {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable failing 9999
}

# The count printed on the line "PREFIX NAME N", which must appear exactly once after a
# line "PREFIX TOTAL M" with M above zero; the lines starting with MARKER must number N.
proc logic::read_count {text prefix total name marker} {
    set totals [regexp -all -line -inline "^$prefix $total (\\S+)\$" $text]
    set counts [regexp -all -line -inline "^$prefix $name (\\S+)\$" $text]
    if {[llength $totals] != 2} { error "no single '$prefix $total' line in the output" }
    if {[llength $counts] != 2} { error "no single '$prefix $name' line in the output" }
    set checked [lindex $totals 1]
    set count [lindex $counts 1]
    foreach value [list $checked $count] {
        if {![string is integer -strict $value] || $value < 0} { error "'$value' is not a count" }
    }
    if {$checked == 0} { error "the bench checked nothing" }
    set marked [llength [regexp -all -line -inline "^$marker " $text]]
    if {$marked != $count} { error "$count $name printed, but $marked lines start with $marker" }
    return $count
}

proc logic::simulate {folder name bench} {
    variable root
    set binary [file join $folder $name.vvp]
    exec iverilog -g2012 -I [file join $root model] -o $binary [file join $root tests logic $bench] \
        [file join $root model nestar.sv] [file join $root rtl nestar_logic.sv] 2>@1
    set output [exec vvp -n $binary 2>@1]
    set channel [open [file join $folder $name.log] w]
    puts $channel $output
    close $channel
    return $output
}

proc logic::main {} {
    global env
    variable root
    variable failing
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic]
    }
    file mkdir $folder
    set status 0
    foreach {name bench prefix total figure marker} {
        logic nestar_logic_tb.sv logic checks failures FAIL
        reset nestar_reset_tb.sv reset samples unknown_outputs UNKNOWN
    } {
        if {[catch {read_count [simulate $folder $name $bench] $prefix $total $figure $marker} count]} {
            puts "invalid run of $bench: $count"
            set count $failing
            set status 1
        }
        puts "$figure = $count"
    }
    exit $status
}

if {[info exists argv0] && [file tail $argv0] eq "run.tcl"} {
    logic::main
}
