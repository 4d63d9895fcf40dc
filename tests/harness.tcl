# Checks shared by the script tests. A condition that raises an error counts as a failure.

set failures 0
set count 0

proc check {name condition} {
    global failures count
    incr count
    if {[catch {uplevel 1 [list expr $condition]} held] || !$held} {
        incr ::failures
        puts "FAIL $name"
    }
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc raises {script pattern} {
    if {![catch {uplevel 1 $script} message]} { return 0 }
    string match $pattern $message
}

# Runs SCRIPT on each case folder under FOLDER. A case holds a bench name, the data files
# and the expected output. An expected output that starts with "error:" must make the
# script fail with that text, and with figures_on_error 0 also print no figure.
proc run_cases {script folder {figures_on_error 1}} {
    foreach case [lsort [glob -type d [file join $folder *]]] {
        set name [file tail $case]
        set channel [open [file join $case bench]]
        set bench [string trim [read $channel]]
        close $channel
        set channel [open [file join $case expected.txt]]
        set expected [string trim [read $channel]]
        close $channel
        set failed [catch {exec tclsh $script $bench $case 2>@1} output]
        set output [string trim $output]
        if {[string match "error:*" $expected]} {
            set text [string trim [string range $expected 6 end]]
            check case_$name {$failed && [string first $text $output] >= 0
                && ($figures_on_error || [string first " = " $output] < 0)}
        } else {
            check case_$name {!$failed && $output eq $expected}
        }
    }
}

proc finish {label} {
    global failures count
    puts "$label tests: [expr {$count - $failures}] of $count passed"
    exit [expr {$failures > 0}]
}
