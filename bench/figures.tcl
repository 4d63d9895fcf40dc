#!/usr/bin/env tclsh
# Usage: tclsh bench/figures.tcl BENCH ?RUN_FOLDER?
# Reads the data files that the deck BENCH wrote in RUN_FOLDER (default $SIGNOFF_DIR)
# and prints its figures as "name = number" lines. Any missing or garbled input is an error.

namespace eval figures {
    # ALIVE LIMITS
    variable vref_low 0.35
    variable vref_high 0.65
    # The start-up is released once its fire net is below this share of vdd.
    variable fire_share 0.2
    # A live core draws tens of unit currents, and the unit current stays above 0.1 nA
    # over the whole range, so it draws 4 nA or more; a dead core draws leakage only.
    # The floor holds at any process, supply and temperature, crossings included.
    variable idd_floor 1e-9
    # A live PNP emitter sits near 0.6 V; a dead one near 0 V.
    variable ve_low 0.4
    variable ve_high 0.85
    # A core that collapses on a selection change stays low for tens of us, while the
    # displacement current of a switching edge lasts well under 1 us.
    variable branch_window 10e-6
    # A sweep point is settled once VREF moves less than this over its last 0.5 ms.
    variable settle_limit 20e-6

    # Printed in place of a figure when the core is dead or a check does not hold.
    variable failing [dict create \
        vref_mv 0 tc_ppm 99999 sensitivity_ppm_per_v 99999 psrr_100hz_db 0 \
        idd_na 99999 error_pct 100 tc_within_80ppm 0 pin_error_mv 9999 \
        vref_shift_mv 9999 phase_margin_deg 0 copy_error_pct 100 \
        bufin_offset_mv 9999 branch_min_ratio 0 margin_mv -9999 \
        open_idd_ratio 99999 open_pin_mv 9999 open_atest_mv 9999 restore_units -9999 \
        exit_shift_mv 9999 psrr_db 0]
    # The restoring current is judged outside this window around the live VREF.
    variable restore_window 0.05
    # A kick that delivers less than this charge does not test the recovery.
    variable kick_charge_low 2.7e-12
    variable kick_charge_high 3.6e-12
}

# READERS

proc figures::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text] \
            || [string match -nocase *inf* $text]} {
        error "$what: '$text' is not a number"
    }
    return [expr {double($text)}]
}

proc figures::read_pairs {path} {
    if {![file readable $path]} { error "missing file $path" }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set pairs [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 2} { error "$path: garbled line '$line'" }
        lassign $line key value
        dict set pairs $key [number $value "$path $key"]
    }
    if {[dict size $pairs] == 0} { error "$path: no values" }
    return $pairs
}

proc figures::pair {pairs key path} {
    if {![dict exists $pairs $key]} { error "$path: no value for $key" }
    return [dict get $pairs $key]
}

# A table written by ngspice's wrdata with wr_singlescale and wr_vecnames:
# one header line of names, then rows of numbers.
proc figures::read_table {path} {
    if {![file readable $path]} { error "missing file $path" }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} { error "$path: no data rows" }
    set names [lindex $lines 0]
    set columns [dict create]
    foreach name $names { dict set columns $name {} }
    if {[dict size $columns] != [llength $names]} { error "$path: repeated column name" }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $names]} { error "$path: row $row has [llength $line] values, not [llength $names]" }
        foreach name $names value $line {
            dict lappend columns $name [number $value "$path row $row"]
        }
    }
    return $columns
}

proc figures::column {table name path} {
    if {![dict exists $table $name]} { error "$path: no column $name" }
    return [dict get $table $name]
}

# ARITHMETIC

proc figures::minimum {values} {
    if {[llength $values] == 0} { error "minimum of nothing" }
    return [tcl::mathfunc::min {*}$values]
}

proc figures::maximum {values} {
    if {[llength $values] == 0} { error "maximum of nothing" }
    return [tcl::mathfunc::max {*}$values]
}

proc figures::mean {values} {
    if {[llength $values] == 0} { error "mean of nothing" }
    return [expr {[tcl::mathfunc::sum {*}$values] / double([llength $values])}]
}

proc tcl::mathfunc::sum {args} {
    set total 0.0
    foreach value $args { set total [expr {$total + $value}] }
    return $total
}

# Linear interpolation on an ascending abscissa; outside it is an error.
proc figures::interpolate {xs ys x} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} { error "interpolation needs two or more points" }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    for {set i 1} {$i < $count} {incr i} {
        set x0 [lindex $xs [expr {$i - 1}]]
        set x1 [lindex $xs $i]
        if {$x1 <= $x0} { error "abscissa not ascending at point $i" }
        if {$x <= $x1} {
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + double($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# Effective coefficient by the box method, in ppm per degree.
proc figures::box_tc_ppm {temps vrefs reference_temp} {
    set span [expr {double([maximum $temps] - [minimum $temps])}]
    if {$span <= 0} { error "temperature sweep has no span" }
    set reference [interpolate $temps $vrefs $reference_temp]
    if {$reference <= 0} { error "reference value $reference is not positive" }
    return [expr {1e6 * ([maximum $vrefs] - [minimum $vrefs]) / ($span * $reference)}]
}

# Line sensitivity: the spread of VREF over the supply range, per volt, over its mean.
proc figures::line_ppm_per_v {vdds vrefs} {
    set span [expr {double([maximum $vdds] - [minimum $vdds])}]
    if {$span <= 0} { error "supply sweep has no span" }
    set average [mean $vrefs]
    if {$average <= 0} { error "mean VREF $average is not positive" }
    return [expr {1e6 * ([maximum $vrefs] - [minimum $vrefs]) / ($span * $average)}]
}

# Phase margin of a loop gain T given as magnitude (dB) and phase (degrees).
# The phase is unwrapped from its low-frequency value; the margin is taken at the
# first downward 0 dB crossing, 180 degrees plus the phase there.
proc figures::phase_margin {freqs mags phases} {
    set count [llength $freqs]
    if {$count < 2 || [llength $mags] != $count || [llength $phases] != $count} {
        error "loop gain needs matching columns of two or more points"
    }
    if {[lindex $mags 0] <= 0} { error "loop gain is below unity at the lowest frequency" }
    set unwrapped [list [lindex $phases 0]]
    for {set i 1} {$i < $count} {incr i} {
        set step [expr {[lindex $phases $i] - [lindex $phases [expr {$i - 1}]]}]
        set step [expr {$step - 360.0 * round($step / 360.0)}]
        lappend unwrapped [expr {[lindex $unwrapped end] + $step}]
    }
    set start [lindex $unwrapped 0]
    set start [expr {$start - 360.0 * round($start / 360.0)}]
    set offset [expr {$start - [lindex $unwrapped 0]}]
    if {$start > 5.0} {
        return -code error -errorcode POSITIVE_FEEDBACK \
            [format "loop gain phase starts at %+.1f degrees, so the feedback is positive" $start]
    }
    for {set i 1} {$i < $count} {incr i} {
        set m0 [lindex $mags [expr {$i - 1}]]
        set m1 [lindex $mags $i]
        if {$m0 > 0 && $m1 <= 0} {
            set share [expr {double($m0) / ($m0 - $m1)}]
            set p0 [lindex $unwrapped [expr {$i - 1}]]
            set p1 [lindex $unwrapped $i]
            set phase [expr {$p0 + $share * ($p1 - $p0) + $offset}]
            return [expr {180.0 + $phase}]
        }
    }
    error "loop gain never falls through unity"
}

# Error of a settling waveform at one time against its value at a later time, in percent.
proc figures::settle_error_pct {times values check_time final_time} {
    if {$check_time >= $final_time} { error "check time $check_time is not before final time $final_time" }
    set final [interpolate $times $values $final_time]
    if {$final == 0} { error "final value is zero" }
    set early [interpolate $times $values $check_time]
    return [expr {100.0 * abs($early - $final) / abs($final)}]
}

# Least mean of a waveform over any window of the given width inside from..to,
# with the windows stepped by a quarter width. The integral is trapezoidal.
proc figures::least_window_mean {times values from to width} {
    if {$width <= 0 || $to - $from < $width * (1 - 1e-9)} { error "window $width does not fit in $from to $to" }
    set integral [list 0.0]
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        set area [expr {0.5 * ([lindex $values [expr {$i - 1}]] + [lindex $values $i]) * ($t1 - $t0)}]
        lappend integral [expr {[lindex $integral end] + $area}]
    }
    set least {}
    set steps [expr {int(floor(4.0 * ($to - $from) / $width - 4.0 + 1e-9))}]
    for {set k 0} {$k <= $steps} {incr k} {
        set end [expr {min($from + 0.25 * $width * $k + $width, $to)}]
        set mean [expr {([interpolate $times $integral $end] \
            - [interpolate $times $integral [expr {$end - $width}]]) / $width}]
        if {$least eq "" || $mean < $least} { set least $mean }
    }
    return $least
}

# Least restoring current, in units, of a VREF held at each level. The current is
# the one the reference pushes out of vref. Below the live value it must be
# positive (pushing VREF up) and above it negative (pulling VREF down), so each is
# counted with the sign that points toward the live value.
proc figures::least_restoring {levels currents live unit} {
    variable restore_window
    if {$unit <= 0} { error "unit current $unit is not positive" }
    if {[llength $levels] != [llength $currents]} { error "levels and currents differ in length" }
    set least {}
    set below 0
    set above 0
    foreach level $levels current $currents {
        set offset [expr {$level - $live}]
        if {abs($offset) < $restore_window - 1e-9} continue
        if {$offset < 0} { incr below; set sign 1.0 } else { incr above; set sign -1.0 }
        set restoring [expr {$sign * $current / $unit}]
        if {$least eq "" || $restoring < $least} { set least $restoring }
    }
    if {$below == 0 || $above == 0} { error "held levels do not reach both sides of the live value" }
    return $least
}

# LIVENESS

# Returns an empty string for a live core, else the reason it is judged dead.
proc figures::dead_reason {idd vdd fire vref ve} {
    variable vref_low
    variable vref_high
    variable fire_share
    variable idd_floor
    variable ve_low
    variable ve_high
    if {$vdd <= 0} { return "supply $vdd V is not up" }
    if {$idd < $idd_floor} { return [format "supply current %.3g A is under %.3g A" $idd $idd_floor] }
    if {$fire > $fire_share * $vdd} { return [format "start-up still fires (%.3f V)" $fire] }
    if {$ve < $ve_low || $ve > $ve_high} { return [format "VE %.4f V is outside %.2f to %.2f V" $ve $ve_low $ve_high] }
    if {$vref < $vref_low || $vref > $vref_high} { return [format "VREF %.4f V is outside %.2f to %.2f V" $vref $vref_low $vref_high] }
    return ""
}

proc figures::alive_file {folder {prefix ""}} {
    set path [file join $folder ${prefix}alive.dat]
    set pairs [read_pairs $path]
    return [dead_reason [pair $pairs idd_a $path] [pair $pairs vdd_v $path] \
        [pair $pairs fire_v $path] [pair $pairs vref_v $path] [pair $pairs ve_v $path]]
}

# OUTPUT

proc figures::emit {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc figures::emit_failing {names reason} {
    variable failing
    puts "dead or invalid run: $reason"
    foreach name $names { emit $name [dict get $failing $name] }
}

# Every point of a sweep must keep VREF in its window, the start-up released, and
# VREF settled between its two readings.
proc figures::sweep_reason {vdds fires vrefs earlies} {
    variable vref_low
    variable vref_high
    variable fire_share
    variable settle_limit
    foreach vdd $vdds fire $fires vref $vrefs early $earlies {
        if {$fire > $fire_share * $vdd} { return [format "start-up fires in the sweep (%.3f V)" $fire] }
        if {$vref < $vref_low || $vref > $vref_high} { return [format "VREF %.4f V in the sweep" $vref] }
        if {abs($vref - $early) > $settle_limit} {
            return [format "VREF still moves by %.1f uV at the end of a sweep point" [expr {1e6 * abs($vref - $early)}]]
        }
    }
    return ""
}

# BENCHES

proc figures::bench_function {folder} {
    set names {vref_mv bufin_offset_mv}
    set reason [alive_file $folder]
    if {$reason ne ""} { emit_failing $names $reason; return }
    set path [file join $folder function.dat]
    set pairs [read_pairs $path]
    emit vref_mv [expr {1e3 * [pair $pairs vref_v $path]}]
    set alive [read_pairs [file join $folder alive.dat]]
    emit idd_normal_na [expr {1e9 * [pair $alive idd_a alive.dat]}]
    emit bufin_offset_mv [expr {1e3 * abs([pair $pairs bufin_v $path] - [pair $pairs vref_v $path])}]
    foreach node {vref ve vg1} {
        set pin [pair $pairs pin_${node}_v $path]
        set tapped [pair $pairs node_${node}_v $path]
        emit pin_${node}_mv [expr {1e3 * $pin}]
        emit pin_${node}_error_mv [expr {1e3 * abs($pin - $tapped)}]
    }
    set unit [pair $pairs unit_a $path]
    if {$unit <= 0} { error "$path: unit current $unit is not positive" }
    emit icopy_ratio [expr {[pair $pairs itest_a $path] / $unit}]
}

# VREF of the drawn reference alone, from the same live-core file as the other benches
proc figures::bench_ref {folder} {
    set reason [alive_file $folder]
    if {$reason ne ""} { emit_failing {vref_mv} $reason; return }
    set path [file join $folder alive.dat]
    set alive [read_pairs $path]
    emit vref_mv [expr {1e3 * [pair $alive vref_v $path]}]
    emit idd_na [expr {1e9 * [pair $alive idd_a $path]}]
}

proc figures::bench_tc {folder {names {tc_ppm}}} {
    set reason [alive_file $folder]
    if {$reason ne ""} { emit_failing $names $reason; return {} }
    set path [file join $folder tc.dat]
    set table [read_table $path]
    set temps [column $table temp $path]
    set vrefs [column $table vref $path]
    set reason [sweep_reason [column $table vdd $path] [column $table fire $path] $vrefs \
        [column $table vref_early $path]]
    if {$reason eq "" && ([minimum $temps] > 0 || [maximum $temps] < 70)} {
        error "$path: temperature sweep does not cover 0 to 70 C"
    }
    if {$reason ne ""} { emit_failing $names $reason; return {} }
    set tc [box_tc_ppm $temps $vrefs 27]
    emit tc_ppm $tc
    return [list $tc [interpolate $temps $vrefs 27]]
}

proc figures::bench_mismatch {folder} {
    set names {tc_ppm vref_mv tc_within_80ppm}
    set result [bench_tc $folder $names]
    if {$result eq ""} return
    lassign $result tc vref
    emit vref_mv [expr {1e3 * $vref}]
    emit tc_within_80ppm [expr {$tc <= 80.0 ? 1 : 0}]
}

proc figures::bench_line {folder} {
    set names {sensitivity_ppm_per_v}
    set reason [alive_file $folder]
    if {$reason ne ""} { emit_failing $names $reason; return }
    set path [file join $folder line.dat]
    set table [read_table $path]
    set vdds [column $table vdd $path]
    set vrefs [column $table vref $path]
    set reason [sweep_reason $vdds [column $table fire $path] $vrefs [column $table vref_early $path]]
    if {$reason ne ""} { emit_failing $names $reason; return }
    if {[minimum $vdds] > 1.4 + 1e-3 || [maximum $vdds] < 1.95 - 1e-3} {
        error "$path: supply steps do not cover 1.4 to 1.95 V"
    }
    emit sensitivity_ppm_per_v [line_ppm_per_v $vdds $vrefs]
}

proc figures::bench_psrr {folder} {
    set names {psrr_100hz_db}
    set reason [alive_file $folder]
    if {$reason ne ""} { emit_failing $names $reason; return }
    set path [file join $folder ripple.dat]
    set parts [read_pairs $path]
    foreach name {vdd_sin_v vdd_cos_v vref_sin_v vref_cos_v} { set $name [pair $parts $name $path] }
    set supply [expr {hypot($vdd_sin_v, $vdd_cos_v)}]
    set output [expr {hypot($vref_sin_v, $vref_cos_v)}]
    if {$supply <= 0} { error "$path: no ripple on the supply" }
    if {$output <= 0} { error "$path: no 100 Hz part in VREF" }
    emit psrr_100hz_db [expr {20.0 * log10($output / $supply)}]
}

proc figures::bench_current {folder} {
    set names {idd_na}
    set reason [alive_file $folder]
    if {$reason ne ""} { emit_failing $names $reason; return }
    set path [file join $folder alive.dat]
    emit idd_na [expr {1e9 * [pair [read_pairs $path] idd_a $path]}]
}

proc figures::bench_startup {folder} {
    set names {error_pct}
    set reason [alive_file $folder]
    if {$reason ne ""} { emit_failing $names $reason; return }
    set path [file join $folder startup.dat]
    set table [read_table $path]
    set times [column $table time $path]
    set vrefs [column $table vref $path]
    set path [file join $folder events.dat]
    set events [read_pairs $path]
    emit error_pct [settle_error_pct $times $vrefs [pair $events check_s $path] [pair $events final_s $path]]
}

# Each case is a supply event followed by a check 1 ms later against the final value.
proc figures::bench_startup_cases {folder} {
    set cases {ramp_10ms dip step_up step_down}
    set names {}
    foreach name $cases { lappend names ${name}_error_pct }
    set reason [alive_file $folder]
    if {$reason ne ""} {
        variable failing
        puts "dead or invalid run: $reason"
        foreach name $names { emit $name [dict get $failing error_pct] }
        return
    }
    set path [file join $folder startup.dat]
    set table [read_table $path]
    set times [column $table time $path]
    set vrefs [column $table vref $path]
    set path [file join $folder events.dat]
    set events [read_pairs $path]
    foreach name $cases {
        set check [pair $events ${name}_check_s $path]
        set final [pair $events ${name}_final_s $path]
        emit ${name}_error_pct [settle_error_pct $times $vrefs $check $final]
    }
}

# Dwell records, one line each: selection, then pin, tapped node and VREF at the end
# of the dwell, then the window (s) over which the core copy current is watched.
# branch.dat holds that current (itest) over the whole run, and exit.dat VREF after test mode is left.
proc figures::bench_testmode {folder} {
    variable branch_window
    set names {pin_error_mv vref_shift_mv branch_min_ratio exit_shift_mv}
    set reason [alive_file $folder]
    if {$reason ne ""} { emit_failing $names $reason; return }
    set path [file join $folder dwells.dat]
    if {![file readable $path]} { error "missing file $path" }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] == 0} { error "$path: no dwells" }
    set alive [read_pairs [file join $folder alive.dat]]
    set normal [pair $alive vref_v alive.dat]
    set table [read_table [file join $folder branch.dat]]
    set times [column $table time branch.dat]
    set currents [column $table itest branch.dat]
    foreach line $lines {
        if {[llength $line] != 6} { error "$path: garbled line '$line'" }
        lassign $line selection pin node vref from to
        if {$selection ni {vref ve vg1}} { error "$path: unknown selection '$selection'" }
        foreach value [list $pin $node $vref $from $to] { number $value $path }
        set settled [least_window_mean $times $currents [expr {$to - 4 * $branch_window}] $to [expr {4 * $branch_window}]]
        if {$settled <= 0} { error "$path: settled copy current $settled is not positive" }
        set least [least_window_mean $times $currents $from $to $branch_window]
        puts "dwell $selection"
        emit pin_error_mv [expr {1e3 * abs($pin - $node)}]
        emit vref_shift_mv [expr {1e3 * abs($vref - $normal)}]
        emit branch_min_ratio [expr {$least / $settled}]
    }
    set path [file join $folder exit.dat]
    emit exit_shift_mv [expr {1e3 * abs([pair [read_pairs $path] vref_v $path] - $normal)}]
}

# Files per selection: SELECTION_alive.dat and SELECTION_tones.dat.
proc figures::bench_buffer_loop {folder} {
    set names {phase_margin_deg}
    foreach selection {vref ve vg1} {
        set reason [alive_file $folder ${selection}_]
        puts "selection $selection"
        if {$reason ne ""} { emit_failing $names $reason; continue }
        set path [file join $folder ${selection}_tones.dat]
        lassign [loop_from_tones [read_table $path] $path] freqs mags phases
        if {[catch {phase_margin $freqs $mags $phases} margin options]} {
            if {[dict get $options -errorcode] ne "POSITIVE_FEEDBACK"} { return -options $options $margin }
            emit_failing $names $margin
            continue
        }
        emit phase_margin_deg $margin
    }
}

# Loop gain T = -atest/inn at each tone, from the sine and cosine parts of both nodes
# (columns out_sin, out_cos for atest, inn_sin, inn_cos).
# Returns the frequencies, |T| in dB and the phase of T in degrees.
proc figures::loop_from_tones {table path} {
    set freqs [column $table frequency $path]
    set mags {}
    set phases {}
    foreach out_sin [column $table out_sin $path] out_cos [column $table out_cos $path] \
            inn_sin [column $table inn_sin $path] inn_cos [column $table inn_cos $path] {
        set inn [expr {hypot($inn_sin, $inn_cos)}]
        if {$inn <= 0} { error "$path: no tone at inn" }
        lappend mags [expr {20.0 * log10(hypot($out_sin, $out_cos) / $inn)}]
        set phase [expr {(atan2(-$out_cos, -$out_sin) - atan2($inn_cos, $inn_sin)) * 180.0 / acos(-1)}]
        lappend phases [expr {$phase - 360.0 * round($phase / 360.0)}]
    }
    return [list $freqs $mags $phases]
}

# Copy error of itest against the core unit current, at each compliance end.
proc figures::bench_itest {folder} {
    set names {copy_error_pct}
    set reason [alive_file $folder]
    if {$reason ne ""} { emit_failing $names $reason; return }
    set path [file join $folder itest.dat]
    set pairs [read_pairs $path]
    foreach end {low high} {
        set unit [pair $pairs unit_${end}_a $path]
        if {$unit <= 0} { error "$path: unit current $unit is not positive" }
        emit itest_${end}_v [pair $pairs pin_${end}_v $path]
        emit copy_error_pct [expr {abs([pair $pairs itest_${end}_a $path] / $unit - 1.0) * 100.0}]
    }
}

# VREF held by a source over the whole supply range. alive.dat also holds the unit
# current (unit_a), read from icopy held at 0.5 V.
proc figures::bench_restore {folder} {
    set names {restore_units}
    set reason [alive_file $folder]
    if {$reason ne ""} { emit_failing $names $reason; return }
    set path [file join $folder alive.dat]
    set alive [read_pairs $path]
    set live [pair $alive vref_v $path]
    set vdd [pair $alive vdd_v $path]
    set unit [pair $alive unit_a $path]
    set path [file join $folder restore.dat]
    set table [read_table $path]
    set levels [column $table level $path]
    if {[minimum $levels] > 0.01 || [maximum $levels] < $vdd - 0.01} {
        error "$path: held levels do not cover 0 V to the supply"
    }
    emit restore_units [least_restoring $levels [column $table current $path] $live $unit]
}

# Charge kick into VREF. kick.dat holds the delivered charge and VREF before the
# kick and 1 ms after it.
proc figures::bench_kick {folder} {
    variable kick_charge_low
    variable kick_charge_high
    set names {error_pct}
    set reason [alive_file $folder]
    if {$reason ne ""} { emit_failing $names $reason; return }
    set path [file join $folder kick.dat]
    set pairs [read_pairs $path]
    set charge [pair $pairs charge_c $path]
    if {$charge < $kick_charge_low || $charge > $kick_charge_high} {
        error [format "%s: kick charge %.3g pC is outside %.3g to %.3g pC" $path [expr {1e12 * $charge}] \
            [expr {1e12 * $kick_charge_low}] [expr {1e12 * $kick_charge_high}]]
    }
    set before [pair $pairs vref_before_v $path]
    if {$before <= 0} { error "$path: VREF before the kick $before is not positive" }
    emit charge_pc [expr {1e12 * $charge}]
    emit error_pct [expr {100.0 * abs([pair $pairs vref_check_v $path] - $before) / $before}]
}

# Saturation margin: |VDS| less the thermal voltages each device needs, at the run's
# temperature. headroom.dat lines: "device vds_v thermal_voltages".
proc figures::thermal_voltage {temp_c} {
    return [expr {8.617333e-5 * ($temp_c + 273.15)}]
}

proc figures::bench_headroom {folder} {
    set names {margin_mv}
    set reason [alive_file $folder]
    if {$reason ne ""} { emit_failing $names $reason; return }
    set alive [read_pairs [file join $folder alive.dat]]
    set phit [thermal_voltage [pair $alive temp_c alive.dat]]
    set path [file join $folder headroom.dat]
    if {![file readable $path]} { error "missing file $path" }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] == 0} { error "$path: no devices" }
    foreach line $lines {
        if {[llength $line] != 3} { error "$path: garbled line '$line'" }
        lassign $line device vds multiple
        set vds [number $vds "$path $device"]
        set multiple [number $multiple "$path $device"]
        puts "device $device"
        emit margin_mv [expr {1e3 * (abs($vds) - $multiple * $phit)}]
    }
}

# Change of each part of VREF from 0 to 70 C, each pair against its ideal k/q*ln(ratio),
# and the window of the upper PMOS devices at both ends: VSG at least 3 thermal
# voltages, and their gate line 0.1 V or more above vss for the sink under it.
proc figures::bench_slopes {folder} {
    variable fire_share
    set reason [alive_file $folder]
    if {$reason ne ""} { error "dead core: $reason" }
    set alive [read_pairs [file join $folder alive.dat]]
    set vdd [pair $alive vdd_v alive.dat]
    set path [file join $folder ratios.dat]
    set ratios [read_pairs $path]
    set path [file join $folder slopes.dat]
    set table [read_table $path]
    set temps [column $table temp $path]
    if {[llength $temps] != 2 || [lindex $temps 0] != 0 || [lindex $temps 1] != 70} {
        error "$path: expected rows at 0 and 70 C"
    }
    foreach name {vg1 x c vref g4 g6 fire} { set $name [column $table $name $path] }
    foreach end {0 1} {
        if {[lindex $fire $end] > $fire_share * $vdd} { error "$path: start-up fires at [lindex $temps $end] C" }
    }
    set parts [dict create vg1 [list $vg1 {}] npair [list $x $vg1 npair] \
        pair1 [list $c $x pair1] pair2 [list $vref $c pair2]]
    dict for {part spec} $parts {
        lassign $spec upper lower ratio_key
        set values {}
        foreach end {0 1} {
            set value [lindex $upper $end]
            if {$lower ne ""} { set value [expr {$value - [lindex $lower $end]}] }
            lappend values $value
        }
        emit ${part}_slope_mv [expr {1e3 * ([lindex $values 1] - [lindex $values 0])}]
        if {$ratio_key ne ""} {
            set ratio [pair $ratios $ratio_key ratios.dat]
            if {$ratio <= 1} { error "ratios.dat: $ratio_key ratio $ratio is not above 1" }
            set ideal [expr {1e3 * 8.617333e-5 * 70 * log($ratio)}]
            emit ${part}_ideal_mv $ideal
            emit ${part}_share [expr {1e3 * ([lindex $values 1] - [lindex $values 0]) / $ideal}]
        }
    }
    emit vref_change_mv [expr {1e3 * ([lindex $vref 1] - [lindex $vref 0])}]
    foreach end {0 1} tag {cold hot} {
        set phit [thermal_voltage [lindex $temps $end]]
        set vsg4 [expr {[lindex $x $end] - [lindex $g4 $end]}]
        set vsg6 [expr {[lindex $c $end] - [lindex $g6 $end]}]
        emit vsg4_${tag}_mv [expr {1e3 * $vsg4}]
        emit vsg6_${tag}_mv [expr {1e3 * $vsg6}]
        emit saturation_margin_${tag}_mv [expr {1e3 * (min($vsg4, $vsg6) - 3 * $phit)}]
        emit sink_margin_${tag}_mv [expr {1e3 * (min([lindex $g4 $end], [lindex $g6 $end]) - 0.1)}]
    }
}

# Lines of SELECTION PIN NODE, one for each of vref, ve and vg1.
proc figures::read_selections {path} {
    if {![file readable $path]} { error "missing file $path" }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set records [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 3} { error "$path: garbled line '$line'" }
        lassign $line key first second
        if {[dict exists $records $key]} { error "$path: $key appears twice" }
        dict set records $key [list [number $first "$path $key"] [number $second "$path $key"]]
    }
    return $records
}

# Pin error of each selection, from pins.dat lines "selection pin_v node_v".
proc figures::bench_offset {folder} {
    set names {pin_error_mv}
    set reason [alive_file $folder]
    if {$reason ne ""} { emit_failing $names $reason; return }
    set path [file join $folder pins.dat]
    set records [read_selections $path]
    foreach selection {vref ve vg1} {
        if {![dict exists $records $selection]} { error "$path: no reading for $selection" }
    }
    if {[dict size $records] != 3} { error "$path: unknown selection among [dict keys $records]" }
    foreach selection {vref ve vg1} {
        lassign [dict get $records $selection] pin node
        puts "selection $selection"
        emit pin_error_mv [expr {1e3 * abs($pin - $node)}]
    }
}

# Two copies from one ramp: low_ with the test pins driven low, open_ with them open.
# pins.dat lines: "pin ramp_peak_v settled_peak_v"; open.dat: atest_v of the open copy.
proc figures::bench_open_pins {folder} {
    set names {open_idd_ratio open_pin_mv open_atest_mv}
    foreach copy {low open} {
        set reason [alive_file $folder ${copy}_]
        if {$reason ne ""} { emit_failing $names "$copy copy: $reason"; return }
    }
    set low_path [file join $folder low_alive.dat]
    set open_path [file join $folder open_alive.dat]
    set idd_low [pair [read_pairs $low_path] idd_a $low_path]
    set idd_open [pair [read_pairs $open_path] idd_a $open_path]
    emit idd_low_na [expr {1e9 * $idd_low}]
    emit idd_open_na [expr {1e9 * $idd_open}]
    emit open_idd_ratio [expr {$idd_open / $idd_low}]
    set path [file join $folder pins.dat]
    set records [read_selections $path]
    foreach pin {test_en test_sel1 test_sel0} {
        if {![dict exists $records $pin]} { error "$path: no reading for $pin" }
    }
    if {[dict size $records] != 3} { error "$path: unknown pin among [dict keys $records]" }
    foreach pin {test_en test_sel1 test_sel0} {
        lassign [dict get $records $pin] ramp settled
        puts "pin $pin"
        emit open_ramp_peak_mv [expr {1e3 * $ramp}]
        emit open_pin_mv [expr {1e3 * $settled}]
    }
    set path [file join $folder open.dat]
    emit open_atest_mv [expr {1e3 * abs([pair [read_pairs $path] atest_v $path])}]
}

# CURVES
# VREF at each supply level. supply.dat columns: vdd vref vref_early fire. A level
# still settling is printed with its drift over the last 0.5 ms, for the plot to show,
# and the sensitivity over the sweep is made only when every level has settled.
proc figures::bench_supply_sweep {folder} {
    variable vref_low
    variable vref_high
    variable fire_share
    variable settle_limit
    set names {vref_mv}
    set reason [alive_file $folder]
    if {$reason ne ""} { emit_failing $names $reason; return }
    set path [file join $folder supply.dat]
    set table [read_table $path]
    set vdds [column $table vdd $path]
    if {[minimum $vdds] > 1.4 + 1e-3 || [maximum $vdds] < 1.95 - 1e-3} {
        error "$path: supply steps do not cover 1.4 to 1.95 V"
    }
    foreach vdd $vdds fire [column $table fire $path] vref [column $table vref $path] {
        if {$fire > $fire_share * $vdd} { emit_failing $names [format "start-up fires at %.3f V" $vdd]; return }
        if {$vref < $vref_low || $vref > $vref_high} {
            emit_failing $names [format "VREF %.4f V at %.3f V" $vref $vdd]
            return
        }
    }
    set vrefs [column $table vref $path]
    set settled 1
    foreach vdd $vdds vref $vrefs early [column $table vref_early $path] {
        puts [format "supply %.3f" $vdd]
        emit vref_mv [expr {1e3 * $vref}]
        emit drift_uv [expr {1e6 * ($vref - $early)}]
        if {abs($vref - $early) > $settle_limit} { set settled 0 }
    }
    if {$settled} {
        emit sensitivity_ppm_per_v [line_ppm_per_v $vdds $vrefs]
    } else {
        puts "VREF still moves at the end of a level, so no sensitivity is made"
    }
}

# Rejection of each supply tone. tones.dat columns: frequency vdd_sin vdd_cos vref_sin
# vref_cos (V); window.dat: drift_v_per_s, the straight drift of VREF over the window.
proc figures::bench_psrr_sweep {folder} {
    set names {psrr_db}
    set reason [alive_file $folder]
    if {$reason ne ""} { emit_failing $names $reason; return }
    set path [file join $folder tones.dat]
    set table [read_table $path]
    set frequencies [column $table frequency $path]
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        if {[lindex $frequencies $i] <= [lindex $frequencies [expr {$i - 1}]]} {
            error "$path: frequencies not ascending at row [expr {$i + 1}]"
        }
    }
    set window [file join $folder window.dat]
    set drift [pair [read_pairs $window] drift_v_per_s $window]
    set rejections {}
    foreach frequency $frequencies vdd_sin [column $table vdd_sin $path] vdd_cos [column $table vdd_cos $path] \
            vref_sin [column $table vref_sin $path] vref_cos [column $table vref_cos $path] {
        set supply [expr {hypot($vdd_sin, $vdd_cos)}]
        set output [expr {hypot($vref_sin, $vref_cos)}]
        if {$supply <= 0} { error [format "%s: no supply tone at %g Hz" $path $frequency] }
        if {$output <= 0} { error [format "%s: no part of VREF at %g Hz" $path $frequency] }
        lappend rejections [expr {20.0 * log10($output / $supply)}]
    }
    emit drift_uv_per_ms [expr {1e3 * $drift}]
    foreach frequency $frequencies rejection $rejections {
        puts [format "frequency %g" $frequency]
        emit psrr_db $rejection
    }
}

# TESTER SEQUENCE
# Time from the start of a window until a waveform last leaves the band around its
# value at the window's end.
proc figures::settle_time {times values from to band} {
    if {$to <= $from} { error "window $from to $to is empty" }
    if {$band <= 0} { error "settling band $band is not positive" }
    set final [interpolate $times $values $to]
    set last $from
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        if {abs($value - $final) > $band} { set last $time }
    }
    return [expr {$last - $from}]
}

# Greatest distance of a waveform from a level over from..to.
proc figures::peak_deviation {times values from to level} {
    set peak {}
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        set deviation [expr {abs($value - $level)}]
        if {$peak eq "" || $deviation > $peak} { set peak $deviation }
    }
    if {$peak eq ""} { error "no samples from $from to $to" }
    return $peak
}

# dwells.dat lines: "code node from_s to_s pin_v node_v idd_a", read 50 us before the end;
# wave.dat columns: time pin itest vref; events.dat: enable_s, disable_s and end_s of
# test mode and the run; after.dat: atest_v and idd_a at the end, in normal mode.
# atest is settled within 0.5 mV, a tenth of the test-pin limit, and itest within 1 %.
# VREF is held against its value before test mode.
proc figures::bench_tester {folder} {
    set names {pin_error_mv}
    set reason [alive_file $folder]
    if {$reason ne ""} { emit_failing $names $reason; return }
    set alive [read_pairs [file join $folder alive.dat]]
    set before [pair $alive vref_v alive.dat]
    set path [file join $folder wave.dat]
    set table [read_table $path]
    set times [column $table time $path]
    set pins [column $table pin $path]
    set currents [column $table itest $path]
    set vrefs [column $table vref $path]
    set path [file join $folder events.dat]
    set events [read_pairs $path]
    foreach name {enable_s disable_s end_s} { set $name [pair $events $name $path] }
    if {!($enable_s < $disable_s && $disable_s + 2e-3 <= $end_s)} { error "$path: events out of order" }
    set path [file join $folder dwells.dat]
    if {![file readable $path]} { error "missing file $path" }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] == 0} { error "$path: no dwells" }
    set results {}
    foreach line $lines {
        if {[llength $line] != 7} { error "$path: garbled line '$line'" }
        lassign $line code node from to pin tapped idd
        if {$node ni {vref ve vg1}} { error "$path: unknown node '$node'" }
        foreach value [list $code $from $to $pin $tapped $idd] { number $value $path }
        set reading [expr {$to - 50e-6}]
        set current [interpolate $times $currents $reading]
        if {$current <= 0} { error "$path: itest $current A at the end of the $node dwell is not positive" }
        lappend results [list [expr {int($code)}] $node [expr {1e3 * abs($pin - $tapped)}] [expr {1e3 * $pin}] \
            [expr {1e6 * [settle_time $times $pins $from $reading 0.5e-3]}] [expr {1e9 * $current}] \
            [expr {1e6 * [settle_time $times $currents $from $reading [expr {0.01 * $current}]]}] \
            [expr {1e6 * $idd}]]
    }
    set path [file join $folder after.dat]
    set after [read_pairs $path]
    set atest_off [pair $after atest_v $path]
    set idd_after [pair $after idd_a $path]
    foreach result $results {
        lassign $result code node error pin atest_settle current itest_settle idd
        puts "selection $code $node"
        emit pin_error_mv $error
        emit pin_mv $pin
        emit atest_settle_us $atest_settle
        emit itest_na $current
        emit itest_settle_us $itest_settle
        emit idd_test_ua $idd
    }
    emit vref_test_peak_mv [expr {1e3 * [peak_deviation $times $vrefs $enable_s $disable_s $before]}]
    emit vref_exit_peak_mv [expr {1e3 * [peak_deviation $times $vrefs $disable_s $end_s $before]}]
    emit vref_return_2ms_mv [expr {1e3 * abs([interpolate $times $vrefs [expr {$disable_s + 2e-3}]] - $before)}]
    emit vref_return_end_mv [expr {1e3 * abs([interpolate $times $vrefs $end_s] - $before)}]
    emit atest_off_mv [expr {1e3 * $atest_off}]
    emit idd_after_na [expr {1e9 * $idd_after}]
}

# MAIN

proc figures::main {arguments} {
    global env
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: figures.tcl BENCH ?RUN_FOLDER?"
    }
    lassign $arguments bench folder
    if {$folder eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} { error "no run folder given and SIGNOFF_DIR is not set" }
        set folder $env(SIGNOFF_DIR)
    }
    if {![file isdirectory $folder]} { error "run folder $folder does not exist" }
    if {[info commands ::figures::bench_$bench] eq ""} { error "unknown bench '$bench'" }
    bench_$bench $folder
}

if {[info exists argv0] && [file tail $argv0] eq "figures.tcl"} {
    if {[catch {figures::main $argv} message]} {
        puts stderr "figures.tcl: $message"
        exit 1
    }
}
