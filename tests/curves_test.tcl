#!/usr/bin/env tclsh
# Known-answer tests of the curve benches of bench/figures.tcl. Exits non-zero on any failure.

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests harness.tcl]

source [file join $root bench figures.tcl]

# SETTLING TIME
# A 100 us exponential, sampled every 1 us, enters a 1 mV band of a 1 V step at
# 100 us * ln(1000) = 690.8 us, from either side.
set times {}
set rising {}
set falling {}
for {set k 0} {$k <= 2000} {incr k} {
    set time [expr {$k * 1e-6}]
    lappend times $time
    lappend rising [expr {1.0 - exp(-$time / 100e-6)}]
    lappend falling [expr {exp(-$time / 100e-6)}]
}
check settle_rising {[near [figures::settle_time $times $rising 0 2e-3 1e-3] 690e-6 1e-9]}
check settle_falling {[near [figures::settle_time $times $falling 0 2e-3 1e-3] 690e-6 1e-9]}
check settle_late_start {[near [figures::settle_time $times $rising 200e-6 2e-3 1e-3] 490e-6 1e-9]}
set ringing $rising
lset ringing 1500 0.99
check settle_late_excursion {[near [figures::settle_time $times $ringing 0 2e-3 1e-3] 1500e-6 1e-9]}
check settle_empty_window {[raises {figures::settle_time $times $rising 1e-3 1e-3 1e-3} "*empty*"]}
check settle_no_band {[raises {figures::settle_time $times $rising 0 2e-3 0} "*not positive*"]}

# RUN FOLDERS
run_cases [file join $root bench figures.tcl] [file join $root tests cases curves] 0

finish curves
