#!/usr/bin/env tclsh
# Known-answer tests of bench/model.tcl and of model/nestar.sv against it. Exits non-zero on any failure.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench model.tcl]
source [file join $root tests logic run.tcl]
set cases [file join $root tests cases model]

source [file join $root tests harness.tcl]

# LEAST SQUARES
set xs {-2 -1 0 1 2 3}
set ones {}
set squares {}
set ys {}
foreach x $xs {
    lappend ones 1.0
    lappend squares [expr {$x * $x}]
    lappend ys [expr {2.0 + 3.0 * $x - 0.5 * $x * $x}]
}
lassign [model::least_squares [list $ones $xs $squares] $ys] a b c
check lsq_known {[near $a 2.0 1e-9] && [near $b 3.0 1e-9] && [near $c -0.5 1e-9]}
check lsq_too_few {[raises {model::least_squares [list $ones $xs $squares] {1 2}} "*at least*"]}
check lsq_singular {[raises {model::least_squares [list $ones $ones] $ys} "*singular*"]}

# CORE FIT
# Points made by the equations from known parameters must give them back.
set known [dict create TEMP_REF_C 27.0 LN_UNIT_REF [expr {log(0.9e-9)}] UNIT_SLOPE_PER_C 0.0167 \
    UNIT_CURVE_PER_C2 -6e-5 UNIT_LEAK 0.01 LN_IS_REF -41.29 PNP_XTI 5.35 PNP_EG_V 1.117 \
    DIV_OFFSET_V 0.0273 DIV_N 0.94 DIV_CURVE_V_PER_C2 1e-7 DIV_LEAK_V 0.001 \
    PAIR1_OFFSET_V 0.0098 PAIR1_EXCESS 0.077 PAIR1_CURVE_V_PER_C2 2e-7 PAIR1_LEAK_V 0.0004 \
    PAIR2_OFFSET_V 0.0138 PAIR2_EXCESS -0.075 PAIR2_CURVE_V_PER_C2 -1e-7 PAIR2_LEAK_V 0.0002 \
    PAIR3_OFFSET_V 0.0150 PAIR3_EXCESS -0.116 PAIR3_CURVE_V_PER_C2 5e-8 PAIR3_LEAK_V -0.0001]
set design $model::design
set points {}
foreach temp {0 10 20 30 40 50 60 70} {
    set values [model::predict $known $design $temp 1.8]
    lappend points [dict merge [dict create temp_c $temp] $values]
}
set fitted [model::fit_core $points $design 27.0]
set worst 0.0
foreach name [dict keys $known] {
    set scale [expr {max(1e-6, abs([dict get $known $name]))}]
    set worst [expr {max($worst, abs([dict get $fitted $name] - [dict get $known $name]) / $scale)}]
}
check fit_known {$worst < 1e-4}
check fit_vref {[near [dict get [model::predict $fitted $design 35 1.8] vref] [dict get [model::predict $known $design 35 1.8] vref] 1e-7]}
check fit_vref_value {[near [dict get [model::predict $known $design 27 1.8] vref] 0.5932 0.01]}

# A unit current twice as large moves only the unit reference, by ln 2.
set doubled {}
foreach point $points { lappend doubled [dict set point unit_a [expr {2.0 * [dict get $point unit_a]}]] }
set fitted2 [model::fit_core $doubled $design 27.0]
check fit_unit_doubled {[near [expr {[dict get $fitted2 LN_UNIT_REF] - [dict get $fitted LN_UNIT_REF]}] [expr {log(2.0)}] 1e-6]}

# A pair drop one thermal voltage larger shows as one more in its excess, with the same sign.
set raised {}
foreach point $points {
    set phi [model::thermal_voltage [dict get $point temp_c]]
    dict set point vref [expr {[dict get $point vref] + $phi}]
    lappend raised $point
}
set fitted3 [model::fit_core $raised $design 27.0]
check fit_excess_sign {[near [expr {[dict get $fitted3 PAIR3_EXCESS] - [dict get $fitted PAIR3_EXCESS]}] 1.0 1e-6]}
check fit_excess_only_top {[near [dict get $fitted3 PAIR1_EXCESS] [dict get $fitted PAIR1_EXCESS] 1e-6]}
check fit_too_few {[raises {model::fit_core [lrange $points 0 2] $design 27.0} "*five or more*"]}
set broken [lreplace $points 0 0 [dict remove [lindex $points 0] x]]
check fit_missing_node {[raises {model::fit_core $broken $design 27.0} "*no x*"]}

# LINE
check line_known {[near [model::fit_line {1.4 1.95} {0.5936 0.59382}] [expr {0.00022 / 0.55}] 1e-12]}
check line_falling {[near [model::fit_line {1.4 1.95} {0.59382 0.5936}] [expr {-0.00022 / 0.55}] 1e-12]}
check line_one_level {[raises {model::fit_line {1.8} {0.59}} "*two or more*"]}

# START-UP DELAY
# The supply ramps to 1.8 V in 100 us and crosses 1.33 V at 73.89 us; VREF settles with
# a 100 us time constant from 200 us, so it enters its 1 % band at 200 us + 100 us ln(100).
set times {}
set vdds {}
set vrefs {}
for {set i 0} {$i <= 4000} {incr i} {
    set t [expr {$i * 1e-6}]
    lappend times $t
    lappend vdds [expr {min(1.8, 1.8 * $t / 100e-6)}]
    lappend vrefs [expr {$t < 200e-6 ? 0.0 : 0.6 * (1.0 - exp(-($t - 200e-6) / 100e-6))}]
}
set expected [expr {200e-6 + 100e-6 * log(100.0 * (1 - exp(-3800e-6 / 100e-6))) - 1.33 / 1.8 * 100e-6}]
check startup_known {[near [model::startup_delay $times $vdds $vrefs 1.33 0.01] $expected 2e-6]}
set overshoot {}
foreach t $times v $vrefs { lappend overshoot [expr {$t < 200e-6 ? $v : 0.6 + 0.6 * exp(-($t - 200e-6) / 100e-6)}] }
check startup_from_above {[near [model::startup_delay $times $vdds $overshoot 1.33 0.01] $expected 2e-6]}
check startup_never_powered {[raises {model::startup_delay $times $vdds $vrefs 1.9 0.01} "*never reaches*"]}

# SETTLING
# A first-order step that starts 2 us after the edge with a 5 us time constant
set times {}
set pins {}
for {set i 0} {$i <= 2000} {incr i} {
    set t [expr {$i * 50e-9}]
    lappend times $t
    lappend pins [expr {$t < 12e-6 ? 0.63 : 0.32 + 0.31 * exp(-($t - 12e-6) / 5e-6)}]
}
lassign [model::settling $times $pins 10e-6 99e-6] delay tau
check settling_known {[near $delay 2e-6 0.05e-6] && [near $tau 5e-6 0.05e-6]}
set rising {}
foreach value $pins { lappend rising [expr {0.95 - $value}] }
lassign [model::settling $times $rising 10e-6 99e-6] delay tau
check settling_rising {[near $delay 2e-6 0.05e-6] && [near $tau 5e-6 0.05e-6]}
check settling_no_step {[raises {model::settling $times [lrepeat [llength $times] 0.5] 10e-6 99e-6} "*too small*"]}

# WORST DIFFERENCE
set circuit {{0 0.5930} {35 0.5938} {70 0.5939}}
check worst_first {[near [model::worst_error_mv {{0 0.5942} {35 0.5933} {70 0.5939}} $circuit] 1.2 1e-9]}
check worst_second {[near [model::worst_error_mv {{0 0.5933} {35 0.5926} {70 0.5939}} $circuit] 1.2 1e-9]}
check worst_below {[near [model::worst_error_mv {{0 0.5930} {35 0.5938} {70 0.5919}} $circuit] 2.0 1e-9]}
check worst_count {[raises {model::worst_error_mv {{0 0.593} {35 0.5938}} $circuit} "*temperatures*"]}
check worst_temps {[raises {model::worst_error_mv {{0 0.593} {30 0.5938} {70 0.5939}} $circuit} "*against*"]}

# RECORDS
set records [model::read_records [file join $cases records_live.dat]]
check records_live {[llength $records] == 2 && [model::record_reason [lindex $records 1]] eq ""}
check records_value {[near [dict get [lindex $records 1] unit_a] 1.6444e-9 1e-15]}
set reason [model::record_reason [lindex [model::read_records [file join $cases records_unsettled.dat]] 0]]
check records_unsettled {[string match "*still moves by 199.0 uV*" $reason]}
set reason [model::record_reason [lindex [model::read_records [file join $cases records_dead.dat]] 0]]
check records_dead {[string match "*VREF*outside*" $reason]}
check records_garbled {[raises {model::read_records [file join $cases records_garbled.dat]} "*row 2*"]}
check records_no_column {[raises {model::read_records [file join $cases records_no_column.dat]} "*no column fire*"]}
check records_missing {[raises {model::read_records [file join $cases absent.dat]} "missing file*"]}

# MODEL OUTPUT
set sweep [model::read_model_sweep [model::read_file [file join $cases sweep_good.txt]]]
check sweep_good {[llength $sweep] == 2 && [near [lindex $sweep 1 1] 0.5932 1e-12]}
check sweep_truncated {[raises {model::read_model_sweep [model::read_file [file join $cases sweep_truncated.txt]]} "*no complete sweep*"]}
check sweep_unknown {[raises {model::read_model_sweep [model::read_file [file join $cases sweep_unknown.txt]]} "*not a number*"]}

# LOGIC BENCH OUTPUT
set text "FAIL one\nFAIL two\nlogic checks 12\nlogic failures 2\n"
check logic_count {[logic::read_count $text logic checks failures FAIL] == 2}
check logic_clean {[logic::read_count "logic checks 12\nlogic failures 0" logic checks failures FAIL] == 0}
check logic_no_count {[raises {logic::read_count "logic checks 12\n" logic checks failures FAIL} "*no single*"]}
check logic_twice {[raises {logic::read_count "logic checks 1\nlogic failures 0\nlogic failures 0" logic checks failures FAIL} "*no single*"]}
check logic_nothing_checked {[raises {logic::read_count "logic checks 0\nlogic failures 0" logic checks failures FAIL} "*checked nothing*"]}
check logic_garbled {[raises {logic::read_count "logic checks 4\nlogic failures two" logic checks failures FAIL} "*not a count*"]}
check logic_lines_disagree {[raises {logic::read_count "FAIL one\nlogic checks 4\nlogic failures 0" logic checks failures FAIL} "*lines start*"]}

# MODEL IN ICARUS
# model/nestar.sv must give the VREF of the same equations at every temperature.
set folder [file join [pwd] build model_test]
file delete -force $folder
file mkdir $folder
set parameters [dict merge $known [dict create VDD_REF_V 1.8 LINE_V_PER_V 3e-4 STARTUP_DELAY_NS 890000.0 \
    MUX_DELAY_NS 6000.0 BUFFER_TAU_NS 5000.0]]
set temps {0 25 70}
if {[catch {model::read_model_sweep [model::run_model $folder [model::format_parameters $parameters] 1.6 $temps]} sweep]} {
    check model_runs 0
    puts $sweep
} else {
    set worst 0.0
    foreach point $sweep {
        lassign $point temp vref
        set expected [dict get [model::predict $parameters $design $temp 1.6] vref]
        set worst [expr {max($worst, abs($vref - $expected))}]
    }
    check model_equations {[llength $sweep] == 3 && $worst < 1e-8}
}

# SHIPPED SETS
# Five sets that differ only in the unit current, one decade apart, so that a set
# taken for another corner's is seen.
proc decades_up {parameters known count} {
    dict set parameters LN_UNIT_REF [expr {[dict get $known LN_UNIT_REF] + $count * log(10.0)}]
}
set fragments [dict create]
set scale 0
foreach corner $model::shipped_corners {
    dict set fragments $corner [model::fit_defines $corner [decades_up $parameters $known $scale]]
    incr scale
}
set tt_lines [split [dict get $fragments tt] \n]
check defines_known {[llength $tt_lines] == [llength $model::fitted_names]
    && [lindex $tt_lines 0] eq "`define NESTAR_TT_TEMP_REF_C 27"}
check defines_missing {[raises {model::fit_defines tt [dict remove $parameters LINE_V_PER_V]} "*no LINE_V_PER_V*"]}
check defines_bad_corner {[raises {model::fit_defines "slow cold" $parameters} "*cannot name*"]}
set text [model::fit_file $fragments]
check file_list {[string first "`define NESTAR_FIT_FS_COLD .TEMP_REF_C(`NESTAR_FS_COLD_TEMP_REF_C), " $text] >= 0}
check file_missing_corner {[raises {model::fit_file [dict remove $fragments sf_hot]} "*no fit for corner sf_hot*"]}
set swapped [dict replace $fragments slow_cold [dict get $fragments tt]]
check file_swapped {[raises {model::fit_file $swapped} "*garbled line of the slow_cold fit*"]}
set short [dict replace $fragments fast_hot [join [lrange [split [dict get $fragments fast_hot] \n] 0 end-1] \n]]
check file_short {[raises {model::fit_file $short} "*fast_hot fit has no BUFFER_TAU_NS*"]}
set garbled [dict replace $fragments tt [string map {"NESTAR_TT_DIV_N 0.94" "NESTAR_TT_DIV_N 0,94"} [dict get $fragments tt]]]
check file_garbled {[raises {model::fit_file $garbled} "*not a number*"]}

# In Icarus the defaults are the tt set and each macro selects its corner's set.
set folder [file join [pwd] build model_test_sets]
file delete -force $folder
file mkdir $folder
model::write_file [file join $folder nestar_fit.svh] $text
foreach corner {tt fs_cold} assignments {{} "`NESTAR_FIT_FS_COLD"} expected_scale {0 3} {
    set expected [dict get [model::predict [decades_up $parameters $known $expected_scale] $design 25 1.6] vref]
    if {[catch {model::read_model_sweep [model::run_model $folder $assignments 1.6 {25}]} sweep]} {
        check sets_$corner 0
        puts $sweep
    } else {
        check sets_$corner {[near [lindex $sweep 0 1] $expected 1e-8]}
    }
}

finish model
