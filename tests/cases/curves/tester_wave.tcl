#!/usr/bin/env tclsh
# Writes tester_live/wave.dat, the known-answer waveform of the tester case: atest
# rising to 0.594 V with 50 us, then stepping 34.1 mV with 100 us; itest at 2 nA for
# 20 us, then 1 nA, and off after 4 ms; VREF 0.5 mV high for one sample at 100 us,
# then 1.6 mV low after 4 ms, recovering with 2 ms.

set channel [open [file join [file dirname [info script]] tester_live wave.dat] w]
puts $channel "time pin itest vref"
for {set k 0} {$k <= 1600} {incr k} {
    set time [expr {$k * 5e-6}]
    if {$time < 2e-3} {
        set pin [expr {0.594 * (1 - exp(-$time / 50e-6))}]
        set itest [expr {$time <= 20e-6 ? 2e-9 : 1e-9}]
    } elseif {$time < 4e-3} {
        set pin [expr {0.594 + 0.0341 * (1 - exp(-($time - 2e-3) / 100e-6))}]
        set itest 1e-9
    } else {
        set pin 0.0
        set itest 0.0
    }
    set vref 0.5937
    if {$k == 20} { set vref 0.5942 }
    if {$k > 800} { set vref [expr {0.5937 - 1.6e-3 * exp(-($time - 4e-3) / 2e-3)}] }
    puts $channel [format "%.6e %.7e %.4e %.8e" $time $pin $itest $vref]
}
close $channel
