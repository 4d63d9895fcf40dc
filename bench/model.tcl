#!/usr/bin/env tclsh
# Usage: tclsh bench/model.tcl (from the project's root, with the SIGNOFF_ variables set)

set model_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $model_root bench figures.tcl]

namespace eval model {
    variable root $::model_root
    variable boltzmann_over_q 8.617333e-5
    variable kelvin 273.15

    # DESIGN VALUES
    # Current and size ratios of the core as drawn, the emission coefficient of Q1
    # (device bench, tt), the supply from which the start-up delay counts, and the
    # shape of the leakage terms. They are never fitted: a block that departs from
    # its ratios shows in the fitted pair terms (the pairN_excess_phit figures).
    variable design [dict create K1 16.0 K2 6.0 S2_OVER_S1 4.444444 S3_OVER_S2 45.0 \
        S4_OVER_S5 1.0 S6_OVER_S7 0.666667 PNP_M 1.044 VDD_MIN_V 1.33 \
        LEAK_TEMP_C 70.0 LEAK_SCALE_C 10.0]

    # SWEEPS
    variable fit_temps {0 10 20 30 40 50 60 70}
    variable circuit_temps {0 5 10 15 20 25 30 35 40 45 50 55 60 65 70}
    variable line_vdds {1.4 1.95}
    variable reference_temp 27.0

    # Each start-up runs to stop_s and is settled once VREF moves less than
    # settle_limit_v over its last settle_span_s. The extracted reference takes about
    # 14 ms to settle within 20 uV at fs_cold and 0 C.
    variable stop_s 20e-3
    variable settle_span_s 2e-3
    variable settle_limit_v 30e-6

    # Test-mode run: entry with VE selected, then VG1, then VREF, each dwell_s long
    variable test_entry_s 6e-3
    variable dwell_s 200e-6

    # VREF is valid once within this share of its settled value
    variable valid_share 0.01

    variable failing_error_mv 9999

    # SHIPPED PARAMETER SETS
    # model/nestar_fit.svh holds one set a corner, tt first, in the order of the
    # parameter list of model/nestar.sv. It is written by make model_fit.
    variable fitted_names {TEMP_REF_C VDD_REF_V LN_UNIT_REF UNIT_SLOPE_PER_C UNIT_CURVE_PER_C2 UNIT_LEAK
        LN_IS_REF PNP_XTI PNP_EG_V DIV_OFFSET_V DIV_N DIV_CURVE_V_PER_C2 DIV_LEAK_V
        PAIR1_OFFSET_V PAIR1_EXCESS PAIR1_CURVE_V_PER_C2 PAIR1_LEAK_V
        PAIR2_OFFSET_V PAIR2_EXCESS PAIR2_CURVE_V_PER_C2 PAIR2_LEAK_V
        PAIR3_OFFSET_V PAIR3_EXCESS PAIR3_CURVE_V_PER_C2 PAIR3_LEAK_V
        LINE_V_PER_V STARTUP_DELAY_NS MUX_DELAY_NS BUFFER_TAU_NS}
    variable shipped_corners {tt slow_cold fast_hot fs_cold sf_hot}
}

# LEAST SQUARES
# Columns is a list of basis columns, each as long as ys. Solved by the normal
# equations with partial pivoting, after scaling each column to unit norm.
proc model::least_squares {columns ys} {
    set count [llength $columns]
    set points [llength $ys]
    if {$count == 0 || $points < $count} { error "least squares needs at least $count points, got $points" }
    set scales {}
    set scaled {}
    foreach column $columns {
        if {[llength $column] != $points} { error "least squares column of [llength $column] points, not $points" }
        set norm 0.0
        foreach value $column { set norm [expr {$norm + $value * $value}] }
        set norm [expr {sqrt($norm)}]
        if {$norm == 0} { error "least squares column is all zero" }
        lappend scales $norm
        set column_scaled {}
        foreach value $column { lappend column_scaled [expr {$value / $norm}] }
        lappend scaled $column_scaled
    }
    set matrix {}
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        for {set j 0} {$j < $count} {incr j} {
            set sum 0.0
            foreach a [lindex $scaled $i] b [lindex $scaled $j] { set sum [expr {$sum + $a * $b}] }
            lappend row $sum
        }
        set sum 0.0
        foreach a [lindex $scaled $i] y $ys { set sum [expr {$sum + $a * $y}] }
        lappend row $sum
        lappend matrix $row
    }
    for {set k 0} {$k < $count} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} { set pivot $i }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-14} { error "least squares basis is singular" }
        if {$pivot != $k} {
            set swap [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $swap
        }
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j <= $count} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }
    set solution [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $count]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    set result {}
    foreach value $solution scale $scales { lappend result [expr {$value / $scale}] }
    return $result
}

proc model::thermal_voltage {temp_c} {
    variable boltzmann_over_q
    variable kelvin
    return [expr {$boltzmann_over_q * ($temp_c + $kelvin)}]
}

# FIT
# Points is a list of dicts with temp_c, ve, vg1, x, c, vref (V) and unit_a (A).
# Returns the fitted parameters of model/nestar.sv by name. Each part is linear in its
# parameters: the thermal-voltage terms of the core equations, a square term in the
# temperature and a leakage term that grows e-fold every LEAK_SCALE_C.
proc model::fit_core {points design reference_temp} {
    variable boltzmann_over_q
    variable kelvin
    if {[llength $points] < 5} { error "the core fit needs five or more temperatures" }
    foreach name {K1 K2 S2_OVER_S1 S3_OVER_S2 S4_OVER_S5 S6_OVER_S7 PNP_M LEAK_TEMP_C LEAK_SCALE_C} {
        if {![dict exists $design $name]} { error "no design value $name" }
        set $name [dict get $design $name]
    }
    set reference_k [expr {$reference_temp + $kelvin}]
    foreach column {one negative_one delta delta2 leak log_t inverse_t phit divider_phit
            ln_unit ln_is divider npair pair2 pair3} {
        set $column {}
    }
    set divider_log [expr {log($S2_OVER_S1 * (1.0 - 1.0 / ($K2 * $S3_OVER_S2 + 1.0)))}]
    foreach point $points {
        foreach key {temp_c ve vg1 x c vref unit_a} {
            if {![dict exists $point $key]} { error "fit point has no $key" }
            set $key [dict get $point $key]
        }
        if {$unit_a <= 0} { error "unit current $unit_a A at $temp_c C is not positive" }
        set kelvins [expr {$temp_c + $kelvin}]
        set phi [thermal_voltage $temp_c]
        set delta_c [expr {$temp_c - $reference_temp}]
        lappend one 1.0
        lappend negative_one -1.0
        lappend delta $delta_c
        lappend delta2 [expr {$delta_c * $delta_c}]
        lappend leak [expr {exp(($temp_c - $LEAK_TEMP_C) / $LEAK_SCALE_C)}]
        lappend log_t [expr {log($kelvins / $reference_k)}]
        lappend inverse_t [expr {-(1.0 / $kelvins - 1.0 / $reference_k) / ($PNP_M * $boltzmann_over_q)}]
        lappend phit $phi
        lappend divider_phit [expr {$phi * $divider_log}]
        lappend ln_unit [expr {log($unit_a)}]
        lappend ln_is [expr {log($K1 * $unit_a) - $ve / ($PNP_M * $phi)}]
        lappend divider [expr {2.0 * $vg1 - $ve}]
        lappend npair [expr {$x - $vg1 - $phi * log($K2 * $S3_OVER_S2 + 1.0)}]
        lappend pair2 [expr {$c - $x - $phi * log($K2 * $S4_OVER_S5 + 1.0)}]
        lappend pair3 [expr {$vref - $c - $phi * log(($K2 + 1.0) * $S6_OVER_S7 + 1.0)}]
    }
    set result [dict create TEMP_REF_C $reference_temp]
    foreach name {LN_UNIT_REF UNIT_SLOPE_PER_C UNIT_CURVE_PER_C2 UNIT_LEAK} \
            value [least_squares [list $one $delta $delta2 $leak] $ln_unit] {
        dict set result $name $value
    }
    foreach name {LN_IS_REF PNP_XTI PNP_EG_V} value [least_squares [list $one $log_t $inverse_t] $ln_is] {
        dict set result $name $value
    }
    # 2 VG1 - VE = -DIV_OFFSET_V + DIV_N phi_t ln(...) + square and leakage terms
    foreach name {DIV_OFFSET_V DIV_N DIV_CURVE_V_PER_C2 DIV_LEAK_V} \
            value [least_squares [list $negative_one $divider_phit $delta2 $leak] $divider] {
        dict set result $name $value
    }
    foreach pair {npair pair2 pair3} index {1 2 3} {
        foreach name [list PAIR${index}_OFFSET_V PAIR${index}_EXCESS PAIR${index}_CURVE_V_PER_C2 PAIR${index}_LEAK_V] \
                value [least_squares [list $one $phit $delta2 $leak] [set $pair]] {
            dict set result $name $value
        }
    }
    return $result
}

# The same equations as model/nestar.sv, for the fit residuals
proc model::predict {parameters design temp_c vdd} {
    variable boltzmann_over_q
    variable kelvin
    set all [dict merge $design $parameters]
    foreach name [dict keys $all] { set $name [dict get $all $name] }
    set phi [thermal_voltage $temp_c]
    set delta_c [expr {$temp_c - $TEMP_REF_C}]
    set square [expr {$delta_c * $delta_c}]
    set leak [expr {exp(($temp_c - $LEAK_TEMP_C) / $LEAK_SCALE_C)}]
    set kelvins [expr {$temp_c + $kelvin}]
    set reference_k [expr {$TEMP_REF_C + $kelvin}]
    set unit [expr {exp($LN_UNIT_REF + $UNIT_SLOPE_PER_C * $delta_c + $UNIT_CURVE_PER_C2 * $square + $UNIT_LEAK * $leak)}]
    set ln_is [expr {$LN_IS_REF + $PNP_XTI * log($kelvins / $reference_k)
        - $PNP_EG_V / ($PNP_M * $boltzmann_over_q) * (1.0 / $kelvins - 1.0 / $reference_k)}]
    set ve [expr {$PNP_M * $phi * (log($K1 * $unit) - $ln_is)}]
    set vg1 [expr {0.5 * ($ve - $DIV_OFFSET_V + $DIV_N * $phi * log($S2_OVER_S1 * (1.0 - 1.0 / ($K2 * $S3_OVER_S2 + 1.0)))
        + $DIV_CURVE_V_PER_C2 * $square + $DIV_LEAK_V * $leak)}]
    set x [expr {$vg1 + $phi * (log($K2 * $S3_OVER_S2 + 1.0) + $PAIR1_EXCESS) + $PAIR1_OFFSET_V
        + $PAIR1_CURVE_V_PER_C2 * $square + $PAIR1_LEAK_V * $leak}]
    set c [expr {$x + $phi * (log($K2 * $S4_OVER_S5 + 1.0) + $PAIR2_EXCESS) + $PAIR2_OFFSET_V
        + $PAIR2_CURVE_V_PER_C2 * $square + $PAIR2_LEAK_V * $leak}]
    set vref [expr {$c + $phi * (log(($K2 + 1.0) * $S6_OVER_S7 + 1.0) + $PAIR3_EXCESS) + $PAIR3_OFFSET_V
        + $PAIR3_CURVE_V_PER_C2 * $square + $PAIR3_LEAK_V * $leak}]
    if {[dict exists $all LINE_V_PER_V]} {
        set vref [expr {$vref + $LINE_V_PER_V * ($vdd - $VDD_REF_V)}]
    }
    return [dict create ve $ve vg1 $vg1 x $x c $c vref $vref unit_a $unit]
}

# Supply coefficient from two or more settled levels at one temperature
proc model::fit_line {vdds vrefs} {
    if {[llength $vdds] < 2 || [llength $vdds] != [llength $vrefs]} { error "the line fit needs two or more supply levels" }
    if {[figures::maximum $vdds] - [figures::minimum $vdds] <= 0} { error "the supply levels have no span" }
    set one {}
    foreach vdd $vdds { lappend one 1.0 }
    lassign [least_squares [list $one $vdds] $vrefs] offset slope
    return $slope
}

# WAVEFORMS
# Start-up delay: from vdd first reaching vdd_min to the last time VREF is outside
# share of its final value (the value at the last point).
proc model::startup_delay {times vdds vrefs vdd_min share} {
    set count [llength $times]
    if {$count < 2 || [llength $vdds] != $count || [llength $vrefs] != $count} { error "start-up waveform needs matching columns" }
    set final [lindex $vrefs end]
    if {$final <= 0} { error "final VREF $final is not positive" }
    set powered {}
    foreach time $times vdd $vdds {
        if {$vdd >= $vdd_min} { set powered $time; break }
    }
    if {$powered eq ""} { error "the supply never reaches $vdd_min V" }
    set last_out {}
    foreach time $times vref $vrefs {
        if {abs($vref - $final) > $share * $final} { set last_out $time }
    }
    if {$last_out eq ""} { return 0.0 }
    if {$last_out >= [lindex $times end]} { error "VREF is outside its band at the end of the run" }
    return [expr {max(0.0, $last_out - $powered)}]
}

# First time at or after from when the waveform crosses level, linearly interpolated
proc model::crossing {times values from level} {
    set previous_time {}
    foreach time $times value $values {
        if {$time < $from} { set previous_time $time; set previous_value $value; continue }
        if {$previous_time ne "" && ($previous_value - $level) * ($value - $level) <= 0 && $previous_value != $value} {
            return [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    error "no crossing of $level after $from"
}

# Delay and time constant of one settling step from edge_s to end_s: a first-order
# step from start to the value at end_s, read at its 50 % and 90 % crossings.
proc model::settling {times values edge_s end_s} {
    set start [figures::interpolate $times $values $edge_s]
    set final [figures::interpolate $times $values $end_s]
    set step [expr {$final - $start}]
    if {abs($step) < 1e-3} { error "settling step of [expr {1e3 * $step}] mV is too small to read" }
    set half [crossing $times $values $edge_s [expr {$start + 0.5 * $step}]]
    set most [crossing $times $values $edge_s [expr {$start + 0.9 * $step}]]
    set tau [expr {($most - $half) / log(5.0)}]
    if {$tau <= 0} { error "settling time constant $tau is not positive" }
    return [list [expr {max(0.0, $half - $edge_s - $tau * log(2.0))}] $tau]
}

# Largest difference, in mV, between the model and the circuit at the same temperatures
proc model::worst_error_mv {model_pairs circuit_pairs} {
    if {[llength $model_pairs] == 0} { error "no model points" }
    if {[llength $model_pairs] != [llength $circuit_pairs]} {
        error "model has [llength $model_pairs] temperatures and the circuit [llength $circuit_pairs]"
    }
    set worst {}
    foreach model_point $model_pairs circuit_point $circuit_pairs {
        lassign $model_point model_temp model_vref
        lassign $circuit_point circuit_temp circuit_vref
        if {abs($model_temp - $circuit_temp) > 1e-6} { error "model point at $model_temp C against circuit point at $circuit_temp C" }
        set error_mv [expr {1e3 * abs($model_vref - $circuit_vref)}]
        if {$worst eq "" || $error_mv > $worst} { set worst $error_mv }
    }
    return $worst
}

# READERS
# Start-up records: "temp vdd vref vref_early ve vg1 x c fire idd unit" with a header line
proc model::read_records {path} {
    set table [figures::read_table $path]
    set records {}
    set temps [figures::column $table temp $path]
    foreach name {vdd vref vref_early ve vg1 x c fire idd unit} { set $name [figures::column $table $name $path] }
    foreach t $temps s $vdd r $vref e $vref_early v $ve g $vg1 xx $x cc $c f $fire i $idd u $unit {
        lappend records [dict create temp_c $t vdd $s vref $r vref_early $e ve $v vg1 $g x $xx c $cc fire $f idd $i unit_a $u]
    }
    return $records
}

# A record is usable when the core is alive and VREF has settled
proc model::record_reason {record} {
    variable settle_limit_v
    set reason [figures::dead_reason [dict get $record idd] [dict get $record vdd] \
        [dict get $record fire] [dict get $record vref] [dict get $record ve]]
    if {$reason ne ""} { return "at [dict get $record temp_c] C and [dict get $record vdd] V: $reason" }
    set moved [expr {abs([dict get $record vref] - [dict get $record vref_early])}]
    if {$moved > $settle_limit_v} {
        return [format "at %s C and %s V: VREF still moves by %.1f uV at the end" \
            [dict get $record temp_c] [dict get $record vdd] [expr {1e6 * $moved}]]
    }
    return ""
}

# Lines of "temp vref" printed by the model testbench, after a line "model sweep"
proc model::read_model_sweep {text} {
    set points {}
    set started 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "model sweep"} { set started 1; continue }
        if {!$started || $line eq ""} continue
        if {$line eq "model done"} { return $points }
        if {[llength $line] != 2} { error "garbled model line '$line'" }
        lassign $line temp vref
        lappend points [list [figures::number $temp "model temp"] [figures::number $vref "model vref at $temp C"]]
    }
    error "model output has no complete sweep"
}

# DECKS
proc model::header {} {
    global env
    return [join [list \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)"] \n]
}

# The reference wired to its next stages as in cells/nestar.spice, instantiated alone so
# that its inner nets can be probed, with the wire estimates and the loads of the benches
proc model::stages {} {
    return {Xdut vdd 0 vref ve vg1 icopy nestar_ref
Xmux vdd 0 vref ve vg1 bufin icopy itest sel_vref sel_ve sel_vg1 copy_en tap nestar_mux
Xbuffer vdd 0 bufin atest atest buf_en tap nestar_buffer
Xlogic vdd 0 test_en test_sel1 test_sel0 sel_vref sel_ve sel_vg1 copy_en buf_en nestar_logic

* LOADS
Cwire_ve ve 0 10f
Cwire_vg1 vg1 0 10f
Cwire_vref vref 0 20f
Cwire_bufin bufin 0 10f
Cwire_icopy icopy 0 10f
Cvref vref 0 1p
XMgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ratest atest 0 100k
Catest atest 0 50p
Vitest itest 0 0.5}
}

# One start-up at each temperature and supply, recorded after the run.
proc model::block_deck {title conditions} {
    variable stop_s
    variable settle_span_s
    set early [expr {$stop_s - $settle_span_s}]
    set idd_from [expr {$stop_s - 1e-3}]
    set lines [list "NESTAR model fit: $title" [header] {
Vsupply supply 0 PWL(0 0 100u {supply})
Rsupply supply vdd 10

* TEST PINS HELD LOW
Ren test_en 0 1k
Rsel1 test_sel1 0 1k
Rsel0 test_sel0 0 1k

* REFERENCE AND ITS NEXT STAGES
} [stages] {
* The copy is read at the itest level of test mode, so that the unit current is known
* at every temperature; the mux switch on icopy stays open.
Vicopy icopy 0 0.5
.param supply=1.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref v(vdd) i(vsupply) i(vicopy) v(ve) v(vg1) v(xdut.x) v(xdut.c) v(xdut.fire)
echo "temp vdd vref vref_early ve vg1 x c fire idd unit" > records.dat}]
    foreach condition $conditions {
        lassign $condition temp vdd file
        # reset restores the header's temperature, so the temperature is set after it
        lappend lines "alterparam supply = $vdd" "reset" "set temp = $temp" \
            "tran 2u [format %g $stop_s] 0 50u uic" \
            "let idd = -i(vsupply)" \
            "meas tran m_idd avg idd from=[format %g $idd_from] to=[format %g $stop_s]" \
            "meas tran m_unit find i(vicopy) at=[format %g $stop_s]"
        foreach name {vdd vref ve vg1} node {v(vdd) v(vref) v(ve) v(vg1)} {
            lappend lines "meas tran m_$name find $node at=[format %g $stop_s]"
        }
        foreach name {x c fire} {
            lappend lines "meas tran m_$name find v(xdut.$name) at=[format %g $stop_s]"
        }
        lappend lines "meas tran m_early find v(vref) at=[format %g $early]"
        if {$file ne ""} {
            lappend lines "wrdata $file v(vdd) v(vref)"
        }
        lappend lines "echo \"$temp \$&m_vdd \$&m_vref \$&m_early \$&m_ve \$&m_vg1 \$&m_x \$&m_c \$&m_fire \$&m_idd \$&m_unit\" >> records.dat" \
            "unlet m_idd m_unit m_vdd m_vref m_ve m_vg1 m_x m_c m_fire m_early"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Whole circuit as bench/tc.sp runs it, one live start-up at each temperature
proc model::circuit_deck {title temps vdd} {
    variable stop_s
    variable settle_span_s
    set early [expr {$stop_s - $settle_span_s}]
    set idd_from [expr {$stop_s - 1e-3}]
    set lines [list "NESTAR model comparison: $title" [header] ".include cells/nestar.spice" "
Vsupply supply 0 PWL(0 0 100u $vdd)
Rsupply supply vdd 10

* NORMAL MODE, TEST PINS PULLED LOW BY THE TESTER
Ren test_en 0 1k
Rsel1 test_sel1 0 1k
Rsel0 test_sel0 0 1k

Xdut vdd 0 vref test_en test_sel1 test_sel0 atest itest nestar

* LOADS
Cvref vref 0 1p
XMgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ratest atest 0 100k
Catest atest 0 50p
Vitest itest 0 0.5

.control
set num_threads=1
save vref v(vdd) i(vsupply) v(xdut.xref.fire) v(xdut.ve) v(xdut.vg1)
echo \"temp vdd vref vref_early ve vg1 x c fire idd unit\" > records.dat"]
    foreach temp $temps {
        lappend lines "set temp = $temp" "tran 2u [format %g $stop_s] 0 50u uic" \
            "let idd = -i(vsupply)" \
            "meas tran m_idd avg idd from=[format %g $idd_from] to=[format %g $stop_s]"
        foreach name {vdd vref ve vg1 fire} node {v(vdd) v(vref) v(xdut.ve) v(xdut.vg1) v(xdut.xref.fire)} {
            lappend lines "meas tran m_$name find $node at=[format %g $stop_s]"
        }
        lappend lines "meas tran m_early find v(vref) at=[format %g $early]" \
            "echo \"$temp \$&m_vdd \$&m_vref \$&m_early \$&m_ve \$&m_vg1 0 0 \$&m_fire \$&m_idd 0\" >> records.dat" \
            "unlet m_idd m_vdd m_vref m_ve m_vg1 m_fire m_early"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Test mode entered with VE selected, then VG1, then VREF, through the transistor decoder
proc model::test_deck {temp vdd} {
    variable test_entry_s
    variable dwell_s
    set t1 $test_entry_s
    set t2 [expr {$t1 + $dwell_s}]
    set t3 [expr {$t2 + $dwell_s}]
    set stop [expr {$t3 + $dwell_s}]
    set edge 100n
    set en "PWL(0 0 [format %g $t1] 0 [format %g [expr {$t1 + 1e-7}]] $vdd)"
    set sel1 "PWL(0 0 [format %g $t2] 0 [format %g [expr {$t2 + 1e-7}]] $vdd [format %g $t3] $vdd [format %g [expr {$t3 + 1e-7}]] 0)"
    set sel0 "PWL(0 0 [format %g $t1] 0 [format %g [expr {$t1 + 1e-7}]] $vdd [format %g $t2] $vdd [format %g [expr {$t2 + 1e-7}]] 0)"
    return [join [list "NESTAR model fit: test mux and buffer settling" [header] "
Vsupply supply 0 PWL(0 0 100u $vdd)
Rsupply supply vdd 10

* TESTER DRIVE, 100 ns EDGES THROUGH 1 kOhm
Ven en_drive 0 $en
Ren en_drive test_en 1k
Vsel1 sel1_drive 0 $sel1
Rsel1 sel1_drive test_sel1 1k
Vsel0 sel0_drive 0 $sel0
Rsel0 sel0_drive test_sel0 1k

[stages]
.control
set num_threads=1
set temp = $temp
save v(atest) v(vdd) i(vsupply) v(vref) v(ve) v(vg1) v(xdut.fire)
tran 0.1u [format %g $stop] 0 5u uic
let idd = -i(vsupply)
meas tran m_idd avg idd from=[format %g [expr {$t1 - 1e-3}]] to=[format %g $t1]
meas tran m_vdd find v(vdd) at=[format %g $t1]
meas tran m_fire find v(xdut.fire) at=[format %g $t1]
meas tran m_vref find v(vref) at=[format %g $t1]
meas tran m_ve find v(ve) at=[format %g $t1]
echo \"idd_a \$&m_idd\" > test_alive.dat
echo \"vdd_v \$&m_vdd\" >> test_alive.dat
echo \"fire_v \$&m_fire\" >> test_alive.dat
echo \"vref_v \$&m_vref\" >> test_alive.dat
echo \"ve_v \$&m_ve\" >> test_alive.dat
echo \"entry_s $t1\" > test_events.dat
echo \"vg1_s $t2\" >> test_events.dat
echo \"vref_s $t3\" >> test_events.dat
echo \"stop_s $stop\" >> test_events.dat
set wr_singlescale
set wr_vecnames
wrdata test_wave.dat v(atest)
.endc
.end"] \n]
}

proc model::write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc model::read_file {path} {
    if {![file readable $path]} { error "missing file $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# RUNS
# Each deck runs in its own folder; at most three at once.
proc model::run_decks {folder names} {
    set jobs {}
    foreach name $names { lappend jobs [file join $folder $name] }
    set script {cd "$1" && ngspice -b run.sp > run.log 2>&1}
    if {[catch {exec xargs -P 3 -I@ sh -c $script sh @ << [join $jobs \n]} message]} {
        foreach job $jobs {
            if {[file exists [file join $job run.log]]} {
                set log [read_file [file join $job run.log]]
                if {[regexp -line {^.*[Ee]rror.*$} $log line]} { error "ngspice failed in $job: $line" }
            }
        }
        error "ngspice failed: $message"
    }
    foreach job $jobs {
        set log [read_file [file join $job run.log]]
        foreach pattern {{^Error} {error:} {[Ff]atal} {doAnalyses: } {simulation\(s\) aborted} {[Tt]imestep too small}} {
            if {[regexp -line $pattern $log]} { error "ngspice reported '$pattern' in $job/run.log" }
        }
    }
}

# MODEL RUN
proc model::format_parameters {parameters} {
    set lines {}
    dict for {name value} $parameters {
        lappend lines [format "    .%s(%.10g)" $name $value]
    }
    return [join $lines ",\n"]
}

# The macro that selects a corner's shipped set, for example `NESTAR_FIT_SLOW_COLD
proc model::fit_macro {corner} {
    return "`NESTAR_FIT_[string toupper $corner]"
}

proc model::fit_define {corner name value} {
    return [format "`define NESTAR_%s_%s %.10g" [string toupper $corner] $name $value]
}

# One corner's set as the lines of model/nestar_fit.svh that define its values
proc model::fit_defines {corner parameters} {
    variable fitted_names
    if {![regexp {^[a-z][a-z0-9_]*$} $corner]} { error "corner name '$corner' cannot name a macro" }
    set lines {}
    foreach name $fitted_names {
        if {![dict exists $parameters $name]} { error "the fit has no $name" }
        lappend lines [fit_define $corner $name [dict get $parameters $name]]
    }
    return [join $lines \n]
}

# The whole of model/nestar_fit.svh from the fit_defines lines of every shipped corner,
# given as a dict by corner. Each corner's set is also one macro that a simulation
# passes as the model's parameter list.
proc model::fit_file {fragments} {
    variable fitted_names
    variable shipped_corners
    set lines [list \
        "// Generated by make model_fit from the fits of bench/model.tcl at each corner. Do not edit." \
        "// Select a corner with nestar #(`NESTAR_FIT_SLOW_COLD) ...; the model's defaults are the tt set." \
        "`ifndef NESTAR_FIT_SVH" "`define NESTAR_FIT_SVH"]
    foreach corner $shipped_corners {
        if {![dict exists $fragments $corner]} { error "no fit for corner $corner" }
        set upper [string toupper $corner]
        set values [dict create]
        foreach line [split [string trim [dict get $fragments $corner]] \n] {
            if {![regexp "^`define NESTAR_${upper}_(\\w+) (\\S+)\$" $line -> name value]} {
                error "garbled line of the $corner fit: '$line'"
            }
            if {$name ni $fitted_names || [dict exists $values $name]} { error "unexpected $name in the $corner fit" }
            dict set values $name [figures::number $value "$name of the $corner fit"]
        }
        lappend lines "" "// $corner"
        set assignments {}
        foreach name $fitted_names {
            if {![dict exists $values $name]} { error "the $corner fit has no $name" }
            lappend lines [fit_define $corner $name [dict get $values $name]]
            lappend assignments ".$name\(`NESTAR_${upper}_$name\)"
        }
        lappend lines "`define NESTAR_FIT_$upper [join $assignments {, }]"
    }
    lappend lines "" "`endif"
    return [join $lines \n]
}

# assignments is the text of the model's parameter list, for example a corner's macro
proc model::run_model {folder assignments vdd temps} {
    variable root
    file mkdir $folder
    write_file [file join $folder model_params.svh] $assignments
    write_file [file join $folder model_temps.txt] [join $temps \n]
    write_file [file join $folder model_vdd.txt] $vdd
    set binary [file join $folder model_sweep.vvp]
    exec iverilog -g2012 -I $folder -I [file join $root model] -o $binary [file join $root bench model_tb.sv] \
        [file join $root model nestar.sv] [file join $root rtl nestar_logic.sv] 2>@1
    set output [exec vvp -n $binary +folder=$folder 2>@1]
    write_file [file join $folder model.log] $output
    return $output
}

# MAIN
proc model::main {} {
    global env
    variable fit_temps
    variable circuit_temps
    variable line_vdds
    variable reference_temp
    variable design
    variable valid_share
    variable failing_error_mv
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
        if {![info exists env($name)]} { error "$name is not set" }
    }
    set folder $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
    set corner_temp $env(SIGNOFF_TEMP)

    # DECKS
    set decks [dict create]
    set half [expr {[llength $fit_temps] / 2}]
    set conditions {}
    foreach temp [lrange $fit_temps 0 $half] { lappend conditions [list $temp $vdd ""] }
    dict set decks fit_cold [block_deck "temperatures at the corner supply" $conditions]
    set conditions {}
    foreach temp [lrange $fit_temps [expr {$half + 1}] end] { lappend conditions [list $temp $vdd ""] }
    lappend conditions [list $corner_temp $vdd startup_wave.dat]
    dict set decks fit_hot [block_deck "temperatures at the corner supply, start-up" $conditions]
    set conditions {}
    foreach level $line_vdds { lappend conditions [list $corner_temp $level ""] }
    dict set decks fit_line [block_deck "supply levels" $conditions]
    dict set decks fit_test [test_deck $corner_temp $vdd]
    set third [expr {[llength $circuit_temps] / 3}]
    foreach part {0 1 2} {
        set temps [lrange $circuit_temps [expr {$part * $third}] [expr {$part == 2 ? "end" : ($part + 1) * $third - 1}]]
        dict set decks circuit_$part [circuit_deck "part [expr {$part + 1}] of the temperature sweep" $temps $vdd]
    }
    dict for {name text} $decks {
        file mkdir [file join $folder $name]
        write_file [file join $folder $name run.sp] $text
    }
    run_decks $folder [dict keys $decks]

    # LIVENESS AND SETTLING
    set dead {}
    set records [dict create]
    foreach name {fit_cold fit_hot fit_line circuit_0 circuit_1 circuit_2} {
        dict set records $name [read_records [file join $folder $name records.dat]]
        foreach record [dict get $records $name] {
            set reason [record_reason $record]
            if {$reason ne ""} { lappend dead "$name $reason" }
        }
    }
    set reason [figures::alive_file [file join $folder fit_test] test_]
    if {$reason ne ""} { lappend dead "fit_test $reason" }
    # A dead or unsettled core prints a failing figure and returns normally, since
    # signoff reads a non-zero exit as a run without a value.
    if {[llength $dead] > 0} {
        foreach reason $dead { puts "dead or invalid run: $reason" }
        figures::emit vref_error_mv $failing_error_mv
        return
    }

    # FIT
    set points [concat [dict get $records fit_cold] [lrange [dict get $records fit_hot] 0 end-1]]
    set parameters [fit_core $points $design $reference_temp]
    set vdds {}
    set vrefs {}
    foreach record [dict get $records fit_line] {
        lappend vdds [dict get $record vdd]
        lappend vrefs [dict get $record vref]
    }
    dict set parameters VDD_REF_V $vdd
    dict set parameters LINE_V_PER_V [fit_line $vdds $vrefs]

    set wave [figures::read_table [file join $folder fit_hot startup_wave.dat]]
    set path startup_wave.dat
    set delay [startup_delay [figures::column $wave time $path] [figures::column $wave v(vdd) $path] \
        [figures::column $wave v(vref) $path] [dict get $design VDD_MIN_V] $valid_share]
    dict set parameters STARTUP_DELAY_NS [expr {1e9 * $delay}]

    set path [file join $folder fit_test test_events.dat]
    set events [figures::read_pairs $path]
    set wave [figures::read_table [file join $folder fit_test test_wave.dat]]
    set times [figures::column $wave time test_wave.dat]
    set pins [figures::column $wave v(atest) test_wave.dat]
    set delays {}
    set taus {}
    foreach {from to} {entry_s vg1_s vg1_s vref_s vref_s stop_s} {
        lassign [settling $times $pins [figures::pair $events $from $path] [figures::pair $events $to $path]] step_delay tau
        lappend delays $step_delay
        lappend taus $tau
    }
    dict set parameters MUX_DELAY_NS [expr {1e9 * [figures::maximum $delays]}]
    dict set parameters BUFFER_TAU_NS [expr {1e9 * [figures::maximum $taus]}]

    # MODEL AGAINST THE CIRCUIT
    # The row judges the model with the parameter values that it ships. The fit of
    # this run is compared as well, which tells a stale parameter set from a model
    # whose equations no longer follow the circuit.
    set circuit_points {}
    foreach name {circuit_0 circuit_1 circuit_2} {
        foreach record [dict get $records $name] {
            lappend circuit_points [list [dict get $record temp_c] [dict get $record vref]]
        }
    }
    write_file [file join $folder fit.svh] [fit_defines $env(SIGNOFF_CORNER) $parameters]
    set model_points [read_model_sweep [run_model [file join $folder shipped] \
        [fit_macro $env(SIGNOFF_CORNER)] $vdd $circuit_temps]]
    set fit_points [read_model_sweep [run_model [file join $folder fitted] \
        [format_parameters $parameters] $vdd $circuit_temps]]
    dict for {name value} $parameters { puts [format "parameter %s %.6g" $name $value] }
    foreach node {ve vg1 x c vref} {
        set worst 0.0
        foreach point $points {
            set predicted [dict get [predict $parameters $design [dict get $point temp_c] $vdd] $node]
            set worst [expr {max($worst, 1e3 * abs($predicted - [dict get $point $node]))}]
        }
        figures::emit fit_residual_${node}_mv $worst
    }
    # Each pair's drop at the reference temperature over its ideal, in thermal voltages
    set at_reference [predict $parameters $design $reference_temp $vdd]
    set phi [thermal_voltage $reference_temp]
    foreach index {1 2 3} lower {vg1 x c} upper {x c vref} ratio [list \
            [expr {[dict get $design K2] * [dict get $design S3_OVER_S2] + 1.0}] \
            [expr {[dict get $design K2] * [dict get $design S4_OVER_S5] + 1.0}] \
            [expr {([dict get $design K2] + 1.0) * [dict get $design S6_OVER_S7] + 1.0}]] {
        set drop [expr {[dict get $at_reference $upper] - [dict get $at_reference $lower]}]
        figures::emit pair${index}_excess_phit [expr {$drop / $phi - log($ratio)}]
    }
    set model_temps {}
    set model_vrefs {}
    foreach point $model_points { lappend model_temps [lindex $point 0]; lappend model_vrefs [lindex $point 1] }
    figures::emit model_tc_ppm [figures::box_tc_ppm $model_temps $model_vrefs 27]
    figures::emit startup_delay_us [expr {1e6 * $delay}]
    figures::emit buffer_tau_us [expr {1e6 * [figures::maximum $taus]}]
    figures::emit fit_vref_error_mv [worst_error_mv $fit_points $circuit_points]
    figures::emit vref_error_mv [worst_error_mv $model_points $circuit_points]
}

# Usage: tclsh bench/model.tcl collect OUTPUT FOLDER... with the run folder of each
# shipped corner, named after it
proc model::collect {output folders} {
    set fragments [dict create]
    foreach folder $folders {
        dict set fragments [file tail $folder] [read_file [file join $folder fit.svh]]
    }
    write_file $output [fit_file $fragments]
}

if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    if {[lindex $argv 0] eq "collect"} {
        if {[llength $argv] < 3} {
            puts stderr "model.tcl collect: needs OUTPUT FOLDER..."
            exit 1
        }
        if {[catch {model::collect [lindex $argv 1] [lrange $argv 2 end]} message]} {
            puts stderr "model.tcl collect: $message"
            exit 1
        }
        exit 0
    }
    if {[catch {model::main} message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
