#!/usr/bin/env tclsh
# Writes cells/nestar_core.spice and cells/nestar_mirror.spice, whose matched devices are
# long runs of identical instances. Edit this script, not the netlists.
# Usage: tclsh cells/generate.tcl ?OUTPUT_FOLDER?

proc mos {name drain gate source bulk model w l} {
    set area [expr {0.29 * $w}]
    set perimeter [expr {2 * ($w + 0.29)}]
    format "X%s %s %s %s %s sky130_fd_pr__%s w=%s l=%s ad=%s as=%s pd=%s ps=%s" $name $drain $gate \
        $source $bulk $model $w $l [round $area] [round $area] [round $perimeter] [round $perimeter]
}

proc round {value} {
    return [format %.4g $value]
}

# COUNT instances named PREFIX_1 to PREFIX_COUNT
proc units {prefix count drain gate source bulk model w l} {
    set lines {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines [mos ${prefix}_$i $drain $gate $source $bulk $model $w $l]
    }
    return [join $lines \n]
}

# CORE
set nestar_core [subst {.subckt nestar_core vdd vss ve vg1 vref g4 g6

* BJT
* Smallest vertical PNP, biased at K1 = 16 unit currents
XQ1 vss vss ve sky130_fd_pr__pnp_05v5_W0p68L0p68

* VE DIVIDER
* M1 is six units of the NMOS mirror, so it carries K2 = 6 unit currents
[units M1 6 vg1 vg1 vss vss nfet_01v8 6 8]

* NMOS SELF-CASCODE PAIR
* M2 and M3 sit in their own p-well inside a deep n-well, with the p-well at vg1
* and the deep n-well at vdd. With the bulk at vss the body effect of M3 holds x
* about 60 mV lower at the same current, and the sink under g4 then runs out of
* headroom at slow_cold and sf_hot.
* M2 is one 20/1 unit and M3 is 45 of them, so K2*S3/S2 = 270
[mos M2 x ve vg1 vg1 nfet_01v8 20 1]
[units M3 45 ve ve x vg1 nfet_01v8 20 1]

* FIRST PMOS SELF-CASCODE PAIR
* Well at c. M4 carries the unit current reused from M3, M5 carries K2 units.
* Two 5/5 units each, so that the M4 window holds at the five corners
[units M4 2 g4 g4 x c pfet_01v8_lvt 5 5]
[units M5 2 x g4 c c pfet_01v8_lvt 5 5]

* SECOND PMOS SELF-CASCODE PAIR
* Well at vref. M7 carries K2 + 1 units, and S6/S7 = 2/3 trims the PTAT slope
[units M6 2 g6 g6 c vref pfet_01v8_lvt 5 5]
[units M7 3 c g6 vref vref pfet_01v8_lvt 5 5]

* GATE LINE CAPACITORS
* About 0.5 pF on g4 and g6. The lvt gates couple g4 to c and g6 to vref through
* their wells, and without these the gates ride up with vref during start-up, turn
* off M5 and M7 and leave vref near the rail for milliseconds.
XCg4 g4 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCg6 g6 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* TAP CAPACITORS
* 1 pF each, so that the 35 fF of the mux input moves ve and vg1 by under 1 %
XCve ve vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCvg1 vg1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends nestar_core}]

# MIRROR
set nestar_mirror [subst {.subckt nestar_mirror vdd vss ve vg1 vref g4 g6 icopy ibias pgate pcas

* NMOS SINKS
* One M1 unit each, so every sink carries the unit current. L = 8 keeps the
* drain-voltage error small between sinks that sit at different drain levels.
[mos M10 g4 vg1 vss vss nfet_01v8 6 8]
[mos M11 g6 vg1 vss vss nfet_01v8 6 8]
[mos Mnb pcas vg1 vss vss nfet_01v8 6 8]
[mos Mnbias ibias vg1 vss vss nfet_01v8 6 8]

* LOOP FEEDBACK
* Two units into the PMOS mirror input, which reduces the input mismatch and
* doubles the speed of the pgate line. The cascode gate at ve holds d8 within
* 80 mV of the M1 drain voltage and keeps the supply swing off M8.
[units M8 2 d8 vg1 vss vss nfet_01v8 6 8]
[mos M8c pgate ve d8 vss nfet_01v8 4 1]

* CASCODE BIAS
* Six 1/8 devices in series make a 1/48 diode, so the mirror devices under the
* 4/0.5 cascodes sit about six thermal voltages into saturation
[mos Mpb_1 pb1 pcas vdd vdd pfet_01v8 1 8]
[mos Mpb_2 pb2 pcas pb1 vdd pfet_01v8 1 8]
[mos Mpb_3 pb3 pcas pb2 vdd pfet_01v8 1 8]
[mos Mpb_4 pb4 pcas pb3 vdd pfet_01v8 1 8]
[mos Mpb_5 pb5 pcas pb4 vdd pfet_01v8 1 8]
[mos Mpb_6 pcas pcas pb5 vdd pfet_01v8 1 8]

* PMOS MIRROR INPUT
* 4/5 units (20 um2) for matching, two of them for the doubled input current
[units Mpin 2 sin pgate vdd vdd pfet_01v8 4 5]
[units Mcin 2 pgate pcas sin vdd pfet_01v8 4 0.5]

* VE SOURCE
* K1 + 1 = 17 units: K1 to Q1, one to M3
[units Mpve 17 sve pgate vdd vdd pfet_01v8 4 5]
[units Mcve 17 ve pcas sve vdd pfet_01v8 4 0.5]

* VREF SOURCE
* K2 + 1 = 7 units into the PTAT chain
[units Mpref 7 sref pgate vdd vdd pfet_01v8 4 5]
[units Mcref 7 vref pcas sref vdd pfet_01v8 4 0.5]

* TEST COPY
* One unit. With icopy open the cascode drain rises to vdd and the leg carries nothing.
[mos Mpcopy scopy pgate vdd vdd pfet_01v8 4 5]
[mos Mccopy icopy pcas scopy vdd pfet_01v8 4 0.5]

* WIRE LOADS
* pgate runs over the n-well of the PMOS array, so its wire load goes to vdd.
* A load to vss there lets pgate lag the supply and costs over 10 dB of PSRR.
Cwire_pgate pgate vdd 20f
Cwire_pcas pcas vss 20f

.ends nestar_mirror}]

# WRITE
set folder [expr {[llength $argv] ? [lindex $argv 0] : [file dirname [info script]]}]
foreach cell {nestar_core nestar_mirror} {
    set channel [open [file join $folder $cell.spice] w]
    puts $channel "* Written by cells/generate.tcl; edit that script, not this file."
    puts -nonewline $channel [set $cell]
    puts $channel ""
    close $channel
}
