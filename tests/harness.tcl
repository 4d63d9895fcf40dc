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

proc finish {label} {
    global failures count
    puts "$label tests: [expr {$count - $failures}] of $count passed"
    exit [expr {$failures > 0}]
}
