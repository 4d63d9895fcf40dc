#!/usr/bin/env tclsh
# The committed netlists that cells/generate.tcl writes must equal a fresh run of it.

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file join [pwd] build generated_test]
file delete -force $folder
file mkdir $folder
exec tclsh [file join $root cells generate.tcl] $folder

set failures 0
foreach cell {nestar_core nestar_mirror} {
    foreach {name path} [list fresh [file join $folder $cell.spice] committed [file join $root cells $cell.spice]] {
        set channel [open $path]
        set text($name) [read $channel]
        close $channel
    }
    if {$text(fresh) ne $text(committed)} {
        puts "FAIL $cell.spice differs from the output of cells/generate.tcl"
        incr failures
    }
}
puts "generated netlists: [expr {2 - $failures}] of 2 match"
exit [expr {$failures > 0}]
