#!/usr/bin/env tclsh
# Known-answer tests of bench/figures.tcl. Exits non-zero on any failure.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench figures.tcl]

source [file join $root tests harness.tcl]

# BOX METHOD
set temps {0 10 20 30 40 50 60 70}
set rising {}
set falling {}
foreach t $temps {
    lappend rising [expr {0.45 + 1e-4 * $t / 70.0}]
    lappend falling [expr {0.45 + 1e-4 - 1e-4 * $t / 70.0}]
}
check tc_rising {[near [figures::box_tc_ppm $temps $rising 27] 3.17433 1e-4]}
# Both orders of the same spread give the same coefficient.
check tc_falling {[near [figures::box_tc_ppm $temps $falling 27] [expr {100.0 / (70 * (0.45 + 1e-4 - 1e-4 * 27 / 70.0))}] 1e-4]}
set bowed {0.4500 0.4503 0.4505 0.4506 0.4505 0.4503 0.4500 0.4496}
check tc_worst_inside {[near [figures::box_tc_ppm $temps $bowed 30] [expr {1e6 * 0.001 / (70 * 0.4506)}] 1e-4]}
check tc_outside_range {[raises {figures::box_tc_ppm $temps $rising 80} "*outside*"]}
check tc_flat_temps {[raises {figures::box_tc_ppm {27 27} {0.45 0.45} 27} "*no span*"]}

# LINE
set supplies {1.4 1.5 1.6 1.7 1.8 1.95}
set vrefs {0.4500 0.4502 0.4504 0.4506 0.4508 0.4511}
check line_known {[near [figures::line_ppm_per_v $supplies $vrefs] [expr {0.0011 / (0.55 * [figures::mean $vrefs]) * 1e6}] 1e-3]}
check line_reversed {[near [figures::line_ppm_per_v $supplies [lreverse $vrefs]] [figures::line_ppm_per_v $supplies $vrefs] 1e-9]}

# INTERPOLATION
check interpolate_descending {[raises {figures::interpolate {3 2 1} {1 2 3} 2.5} "*"]}

# PHASE MARGIN
set freqs {1e3 1e4 1e5 1e6}
check pm_known {[near [figures::phase_margin $freqs {20 10 -10 -30} {-100 -110 -130 -170}] 60 1e-9]}
check pm_wrapped {[near [figures::phase_margin {1 10 100 1000} {40 20 10 -10} {-10 -90 -150 170}] 10 1e-9]}
check pm_first_crossing {[near [figures::phase_margin {1 10 100 1000 1e4} {10 -10 5 -5 -20} {-80 -100 -120 -140 -170}] 90 1e-9]}
check pm_sign_swapped {[raises {figures::phase_margin $freqs {20 10 -10 -30} {80 70 50 10}} "*positive*"]}
check pm_never_unity {[raises {figures::phase_margin $freqs {40 30 20 10} {-90 -100 -110 -120}} "*never falls*"]}
check pm_below_unity {[raises {figures::phase_margin $freqs {-1 -10 -20 -30} {-90 -100 -110 -120}} "*below unity*"]}

# LOOP GAIN FROM TONES
# T = 10 at -90 degrees, with inn at 2 mV and 30 degrees: atest = -T inn.
set table [dict create frequency {1e4} inn_sin [list [expr {2e-3 * cos(0.5236)}]] inn_cos [list [expr {2e-3 * sin(0.5236)}]] \
    out_sin [list [expr {-20e-3 * cos(0.5236 - 1.5708)}]] out_cos [list [expr {-20e-3 * sin(0.5236 - 1.5708)}]]]
lassign [figures::loop_from_tones $table tones] loop_freqs loop_mags loop_phases
check tones_gain {[near [lindex $loop_mags 0] 20.0 1e-6]}
check tones_phase {[near [lindex $loop_phases 0] -90.0 1e-3]}
# atest in phase with inn is positive feedback: the phase moves by 180 degrees.
dict set table out_sin [list [expr {20e-3 * cos(0.5236 - 1.5708)}]]
dict set table out_cos [list [expr {20e-3 * sin(0.5236 - 1.5708)}]]
check tones_sign {[near [lindex [lindex [figures::loop_from_tones $table tones] 2] 0] 90.0 1e-3]}
check tones_no_inn {[raises {figures::loop_from_tones [dict create frequency {1e4} out_sin {1e-3} out_cos {0} inn_sin {0} inn_cos {0}] tones} "*no tone at inn*"]}
check tones_missing_column {[raises {figures::loop_from_tones [dict create frequency {1e4} out_sin {1e-3} inn_sin {1e-3} inn_cos {0}] tones} "*no column out_cos*"]}

# SETTLING
set times {0 1e-4 1.1e-3 5e-3 1e-2}
set values {0 0.2 0.44 0.449 0.45}
check settle_known {[near [figures::settle_error_pct $times $values 1.1e-3 1e-2] 2.22222 1e-4]}
check settle_swapped_edges {[raises {figures::settle_error_pct $times $values 1e-2 1.1e-3} "*not before*"]}
check settle_overshoot {[near [figures::settle_error_pct $times {0 0.2 0.46 0.451 0.45} 1.1e-3 1e-2] 2.22222 1e-4]}

# WINDOW MEANS
set times {0 1e-4 1.00001e-4 1.2e-4 1.20001e-4 3e-4}
set values {1.0 1.0 0.5 0.5 1.0 1.0}
check window_dip {[near [figures::least_window_mean $times $values 0 3e-4 10e-6] 0.5 1e-3]}
check window_wide {[near [figures::least_window_mean $times $values 0 3e-4 40e-6] [expr {(20 * 0.5 + 20 * 1.0) / 40.0}] 2e-3]}
check window_outside_dip {[near [figures::least_window_mean $times $values 1.5e-4 3e-4 10e-6] 1.0 1e-9]}
check window_too_wide {[raises {figures::least_window_mean $times $values 0 5e-6 10e-6} "*does not fit*"]}

# RESTORING CURRENT
set levels {0 0.5 0.55 0.58 0.65 1.0 1.8}
set currents {5e-9 3e-9 1.5e-9 -4e-9 -8e-10 -2e-9 -9e-9}
check restore_known {[near [figures::least_restoring $levels $currents 0.6 1e-9] 0.8 1e-9]}
# Halving the unit doubles the figure.
check restore_unit {[near [figures::least_restoring $levels $currents 0.6 0.5e-9] 1.6 1e-9]}
# The worst point may lie on either side of the live value.
check restore_worst_below {[near [figures::least_restoring $levels {5e-9 3e-9 4e-10 -4e-9 -8e-10 -2e-9 -9e-9} 0.6 1e-9] 0.4 1e-9]}
check restore_worst_above {[near [figures::least_restoring $levels {5e-9 3e-9 1.5e-9 -4e-9 -8e-10 -3e-10 -9e-9} 0.6 1e-9] 0.3 1e-9]}
# A current that pushes VREF away from the live value counts as negative.
check restore_pushes_away {[near [figures::least_restoring $levels {5e-9 3e-9 1.5e-9 -4e-9 8e-10 -2e-9 -9e-9} 0.6 1e-9] -0.8 1e-9]}
check restore_one_side {[raises {figures::least_restoring {0 0.3 0.55} {5e-9 3e-9 1e-9} 0.6 1e-9} "*both sides*"]}
check restore_no_unit {[raises {figures::least_restoring $levels $currents 0.6 0} "*not positive*"]}

# LIVENESS
check alive_ok {[figures::dead_reason 2.4e-8 1.8 0.01 0.45 0.62] eq ""}
check alive_least_current {[figures::dead_reason 4.0e-9 1.4 0.01 0.56 0.64] eq ""}
check dead_leakage {[string match "*supply current*" [figures::dead_reason 0.5e-9 1.8 0.01 0.45 0.62]]}
check dead_firing {[string match "*still fires*" [figures::dead_reason 2.4e-8 1.8 1.7 0.45 0.62]]}
check dead_low_vref {[string match "*VREF*outside*" [figures::dead_reason 2.4e-8 1.8 0.01 0.30 0.62]]}
check dead_high_vref {[string match "*VREF*outside*" [figures::dead_reason 2.4e-8 1.8 0.01 0.70 0.62]]}
check dead_emitter {[string match "*VE*outside*" [figures::dead_reason 2.4e-8 1.8 0.01 0.45 0.05]]}
check dead_emitter_high {[string match "*VE*outside*" [figures::dead_reason 2.4e-8 1.8 0.01 0.45 1.2]]}
check dead_no_supply {[string match "*not up*" [figures::dead_reason 2.4e-8 0 0.0 0.45 0.62]]}

# THERMAL VOLTAGE
check thermal_voltage_27 {[near [figures::thermal_voltage 27] 0.025865 1e-6]}
check thermal_voltage_0 {[near [figures::thermal_voltage 0] 0.023539 1e-6]}

# READERS
check number_nan {[raises {figures::number nan x} "*not a number*"]}
check number_text {[raises {figures::number 0.4x x} "*not a number*"]}

# RUN FOLDERS
run_cases [file join $root bench figures.tcl] [file join $root tests cases figures]

finish figures
