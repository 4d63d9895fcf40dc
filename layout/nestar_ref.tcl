# SIZES AND COUNTS
# Unit sizes in um. Each array's unit pattern is drawn row by row in its own section
# below, one letter a unit, with the letters listed beside it.
set mirror_unit   {w 4 l 5}       ;# PMOS mirror unit
set cascode_unit  {w 4 l 0.5}     ;# its cascode
set stack_unit    {w 1 l 8}       ;# cascode bias stack, six in series
set sink_unit     {w 6 l 8}       ;# NMOS sink unit, M1 and M8 included
set m3_unit       {w 10 l 1}      ;# half of an M2 or M3 unit (20/1 in the schematic)
set lvt_unit      {w 5 l 5}       ;# M4 to M7
set m8c_unit      {w 4 l 1}
set kick_unit     {w 0.42 l 1}
set startup_ref   {w 2 l 4}       ;# lvt, zero gate drive
set cap_ve        {w 22 l 22}     ;# MIM, over the sink array
set cap_vg1       {w 22 l 22}
set cap_g4        {w 15 l 15}     ;# MIM, over the lvt pairs
set cap_g6        {w 15 l 15}
set cap_fire      {w 5 l 5}       ;# MIM, over the start-up reference

# Routing grid
set bus_width   0.36      ;# m2 bus, as tall as a via1 landing
set bus_pitch   0.7
set track_width 0.4       ;# m3 track
set track_pitch 1.0

# UNITS AND PAINT
snap internal
proc u {v} { expr {int(round($v * 200.0))} }
proc um {v} { expr {$v / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# Contacts centred on (x, y), drawn by the kit's own procedures
proc mcon {x y} {
    box values [u [expr {$x - 0.085}]] [u [expr {$y - 0.085}]] [u [expr {$x + 0.085}]] [u [expr {$y + 0.085}]]
    sky130::mcon_draw
}
proc via1 {x y} {
    box values [u [expr {$x - 0.13}]] [u [expr {$y - 0.13}]] [u [expr {$x + 0.13}]] [u [expr {$y + 0.13}]]
    sky130::via1_draw
}
proc via2 {x y} {
    box values [u [expr {$x - 0.14}]] [u [expr {$y - 0.14}]] [u [expr {$x + 0.14}]] [u [expr {$y + 0.14}]]
    sky130::via2_draw
}
proc via3 {x y} {
    box values [u [expr {$x - 0.16}]] [u [expr {$y - 0.16}]] [u [expr {$x + 0.16}]] [u [expr {$y + 0.16}]]
    sky130::via3_draw
}

# Stacked vias with a metal 3 landing large enough for its minimum area
proc via_stack {x y {vias {via1 via2 via3}}} {
    foreach via $vias { $via $x $y }
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Wires of a given width along x or along y
proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc pin {net layer x1 y1 x2 y2 {port 0}} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $net FreeSans 0.2um 0 0 0 c $layer
    if {$port} { port make }
}

# DEVICES
# A device cell is made once by the kit's generator. Its terminals are found from its
# contacts: the left and right diffusion strips and the gate strip, all on metal 1.
proc layer_box {cell layer} {
    load $cell
    select top cell
    select area $layer
    set found [lmap v [select bbox] {um $v}]
    select clear
    return $found
}

proc device {type size args} {
    global terminal
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$size nf 1 guard 0 {*}$args]
    set contact [expr {[string match n* $type] ? "ndiffc" : "pdiffc"}]
    lassign [layer_box $cell $contact] x1 y1 x2 y2
    set terminal($cell,L) [list [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x1 + 0.2}] [expr {$y2 + 0.06}]]
    set terminal($cell,R) [list [expr {$x2 - 0.2}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]]
    lassign [layer_box $cell polycont] x1 y1 x2 y2
    set terminal($cell,G) [list [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]]
    set terminal($cell,box) [layer_box $cell $contact]
    load nestar_ref
    return $cell
}

# Places a device with its origin at (x, y). A flipped device has its drain on the right.
proc place {cell name x y {flip 0}} {
    global placed
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
    if {$flip} { sideways }
    identify $name
    set placed($name) [list $cell $x $y $flip]
}

# Absolute rectangle of a terminal (d, s or g) of a placed device
proc term {name which} {
    global placed terminal
    lassign $placed($name) cell x y flip
    set side [dict get {d L s R g G} $which]
    lassign $terminal($cell,$side) x1 y1 x2 y2
    if {$flip} { lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2 }
    list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}
proc term_x {name which} {
    lassign [term $name $which] x1 y1 x2 y2
    expr {($x1 + $x2) / 2.0}
}

# A metal 1 run from a terminal straight up or down to y, ending on a via1 there
proc drop {name which y {via 1}} {
    lassign [term $name $which] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    if {$y < $y1} { rect m1 $x1 [expr {$y - 0.18}] $x2 $y1 } else { rect m1 $x1 $y2 $x2 [expr {$y + 0.18}] }
    if {$via} { via1 $x $y }
}

# Ties the gate strip to the drain (diode) or to both diffusions (dummy)
proc strap {name which} {
    lassign [term $name g] gx1 gy1 gx2 gy2
    foreach side $which {
        lassign [term $name $side] x1 y1 x2 y2
        if {$x2 < $gx2} { set x2 [expr {$gx1 + 0.3}] } else { set x1 [expr {$gx2 - 0.3}] }
        if {$gy1 > $y2} { rect m1 $x1 [expr {$y2 - 0.3}] $x2 $gy2 } else { rect m1 $x1 $gy1 $x2 [expr {$y1 + 0.3}] }
    }
}

# A bus along x on metal 2
proc bus {y x1 x2} {
    global bus_width
    hwire m2 $y $x1 $x2 $bus_width
}

# A tap ring on the outline of a box, by the kit's guard ring procedures, with metal 1
# over it. kind is nwell (an n-well with its ring), dnwell (a deep n-well with its
# n-well ring), ptap or ntap.
proc tap_ring {kind x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    switch $kind {
        nwell { sky130::nwell_draw }
        ptap { sky130::guard_ring_draw psc psd }
        ntap { sky130::guard_ring_draw nsc nsd }
        dnwell {
            # the kit draws the ring 0.03 outside the deep n-well
            sky130::deep_nwell_draw
            lassign [list [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]] x1 y1 x2 y2
        }
    }
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect mcon [expr {$a1 - 0.085}] [expr {$b1 + 0.3}] [expr {$a2 + 0.085}] [expr {$b2 - 0.3}]
        rect m1 [expr {$a1 - 0.145}] [expr {$b1 - 0.145}] [expr {$a2 + 0.145}] [expr {$b2 + 0.145}]
    }
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect mcon [expr {$a1 + 0.3}] [expr {$b1 - 0.085}] [expr {$a2 - 0.3}] [expr {$b2 + 0.085}]
        rect m1 [expr {$a1 - 0.145}] [expr {$b1 - 0.145}] [expr {$a2 + 0.145}] [expr {$b2 + 0.145}]
    }
}

# A straight tap stripe along x on local interconnect, joined to a ring at its ends
proc tap_stripe {kind y x1 x2} {
    set diffusion [dict get {ntap nsd ptap psd} $kind]
    set contact [dict get {ntap nsc ptap psc} $kind]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $diffusion $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

proc trunk {net y1 y2} {
    global track track_width
    vwire m3 $track($net) [expr {min($y1, $y2) - 0.3}] [expr {max($y1, $y2) + 0.3}] $track_width
}
proc highest {buses net} {
    set ys {}
    foreach {name y} $buses { if {$name eq $net} { lappend ys $y } }
    tcl::mathfunc::max {*}$ys
}
proc lowest {buses net} {
    set ys {}
    foreach {name y} $buses { if {$name eq $net} { lappend ys $y } }
    tcl::mathfunc::min {*}$ys
}

# Checks that a unit pattern holds the counts that the netlist needs
proc count_units {pattern expected} {
    foreach {letter count} $expected {
        set found [llength [lsearch -all [join $pattern] $letter]]
        if {$found != $count} { error "pattern holds $found units '$letter', not $count" }
    }
}

load nestar_ref -silent

# PMOS MIRROR ARRAY
# Letters: i mirror input (drain pgate), v VE source, r VREF source, c test copy.
# Each group's mirror drains and cascode sources share one node, as in the schematic.
# Common centroid about the middle unit, dummies all round. The odd units of v and r
# sit on either side of the centre.
set mirror_pattern {
    {v v r v v v r v v}
    {v r i v c r i r v}
    {v v r v v v r v v}
}
count_units $mirror_pattern {i 2 v 17 r 7 c 1}
set mirror_output {i pgate v ve r vref c icopy}
set mirror_node {i sin v sve r sref c scopy}
set mirror_pitch 6.2
set mirror_origin {2 27}

set mirror [device pfet_01v8 $mirror_unit topc 1 botc 0]
set cascode [device pfet_01v8 $cascode_unit topc 0 botc 1]
lassign $mirror_origin ax ay
set rows [llength $mirror_pattern]
set columns [expr {[llength [lindex $mirror_pattern 0]] + 2}]
set ring_left $ax
set x_stack [expr {$ax + 5.6}]
set x_first [expr {$x_stack + 9.0}]
set x_last [expr {$x_first + ($columns - 1) * $mirror_pitch}]
set ring_right [expr {$x_last + 3.3}]
set bus_left [expr {$x_first - 3.3}]
set x_track [expr {$ring_right + 1.5}]
# The quiet nets (ve, vref, vg1) keep a spare track from the nets that follow the
# supply. A femtofarad from pgate to vref, or from vref to icopy, costs a fraction of
# a dB of supply rejection (extracted runs at slow_cold).
foreach net {sin sve sref scopy - ve vref - icopy pgate pcas -} {
    if {$net ne "-"} { set track($net) $x_track }
    set x_track [expr {$x_track + $track_pitch}]
}
proc mirror_bus {net y} {
    global track bus_left ring_right mirror_buses
    if {$net eq "vdd"} { set x2 [expr {$ring_right + 0.2}] } else { set x2 [expr {$track($net) + 0.2}] }
    bus $y $bus_left $x2
    lappend mirror_buses $net $y
}

# Rows are stacked from the bottom: gate channel, cascode row, output channel, mirror row.
set mirror_buses {}
set y [expr {$ay + 1.0}]
for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
    set y_pcas $y
    mirror_bus pcas $y_pcas
    set y_cascode [expr {$y_pcas + 2.8}]
    set y_jog [expr {$y_cascode + 2.18 + 0.35}]
    set y_out [expr {$y_jog + 0.65}]
    # n-tap stripe, tied to the ring, so that no diffusion is far from a tap
    tap_stripe ntap [expr {$y_jog + 0.3}] $bus_left $ring_right
    foreach net {sin sve sref scopy - ve vref - icopy pgate vdd} {
        if {$net ne "-"} {
            set y_bus($net) $y_out
            mirror_bus $net $y_out
        }
        set y_out [expr {$y_out + $bus_pitch}]
    }
    set y_mirror [expr {$y_bus(vdd) + 0.18 + 0.3 + 2.18}]
    set y_gate_bus [expr {$y_mirror + 2.255 + 0.48}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$x_first + $column * $mirror_pitch}]
        set letter D
        if {$column > 0 && $column < $columns - 1} {
            set letter [lindex $mirror_pattern $row [expr {$column - 1}]]
        }
        set upper mp_${row}_$column
        set lower mc_${row}_$column
        place $mirror $upper $x $y_mirror
        place $cascode $lower $x $y_cascode 1
        if {$letter eq "D"} {
            foreach device [list $upper $lower] {
                strap $device {d s}
                drop $device d $y_bus(vdd)
                drop $device s $y_bus(vdd)
            }
            continue
        }
        drop $upper s $y_bus(vdd)
        drop $lower d $y_bus([dict get $mirror_output $letter])
        # The mirror drain meets the cascode source by a jog above the cascode row.
        drop $upper d $y_jog 0
        drop $lower s $y_jog 0
        hwire m1 $y_jog [expr {[term_x $upper d] - 0.115}] [expr {[term_x $lower s] + 0.115}] 0.23
        via1 [term_x $upper d] $y_bus([dict get $mirror_node $letter])
        lassign [term $upper g] x1 y1 x2 y2
        vwire m1 $x $y1 [expr {$y_gate_bus + 0.18}] 0.3
        via1 $x $y_gate_bus
        lassign [term $lower g] x1 y1 x2 y2
        vwire m1 $x [expr {$y_pcas - 0.18}] $y2 0.3
        via1 $x $y_pcas
    }
    mirror_bus pgate $y_gate_bus
    set y [expr {$y_gate_bus + $bus_pitch}]
}

# Top row of dummies over a vdd bus
set y_bus(vdd) $y
mirror_bus vdd $y_bus(vdd)
set y_mirror [expr {$y_bus(vdd) + 0.18 + 0.3 + 2.18}]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$x_first + $column * $mirror_pitch}]
    place $mirror mp_top_$column $x $y_mirror
    strap mp_top_$column {d s}
    foreach side {d s} { drop mp_top_$column $side $y_bus(vdd) }
}
set mirror_top [expr {$y_mirror + 2.4}]

# CASCODE BIAS STACK AND START-UP REFERENCE
# Six 1/8 devices in series, drawn as a column left of the array inside its n-well.
# Every other one is flipped, so that each link is a short run on one side. The gate
# contact covers half the length, so that the links pass it.
set stack [device pfet_01v8 $stack_unit topc 1 botc 0 polycov 50 viagate 50]
set y_stack [expr {$ay + 2.6}]
set stack_pitch 2.3
for {set k 6} {$k >= 1} {incr k -1} {
    place $stack mpb_$k $x_stack [expr {$y_stack + (6 - $k) * $stack_pitch}] [expr {$k % 2 == 1}]
    lassign [term mpb_$k g] x1 y1 x2 y2
    via1 $x_stack [expr {($y1 + $y2) / 2.0}]
}
vwire m2 $x_stack [expr {$ay + 1.0}] [expr {$y_stack + 5 * $stack_pitch + 0.8}] 0.26
for {set k 1} {$k < 6} {incr k} {
    lassign [term mpb_$k d] x1 y1 x2 y2
    lassign [term mpb_[expr {$k + 1}] s] a1 b1 a2 b2
    rect m1 $x1 $b2 $x2 $y1
}
# Bottom of the stack on the lowest pcas bus, top on vdd
bus [expr {$ay + 1.0}] [expr {$x_stack - 4.6}] $bus_left
drop mpb_6 d [expr {$ay + 1.0}]
lassign [term mpb_1 s] x1 y1 x2 y2
rect m1 $ring_left $y1 $x2 [expr {$y1 + 0.3}]

# Start-up reference: gate and source on vdd, drain to fire
set reference [device pfet_01v8_lvt $startup_ref topc 1 botc 0]
set y_reference [expr {$y_stack + 5 * $stack_pitch + 4.0}]
place $reference mref $x_stack $y_reference 1
strap mref s
lassign [term mref s] x1 y1 x2 y2
rect m1 $ring_left $y1 $x2 [expr {$y1 + 0.3}]
# fire leaves on metal 4 over the lowest mirror row, where there is no bus below, to
# its own track right of the ring. Its wiring to ground weakens the lift that Cfire
# gives fire during the supply ramp, so fire is kept short in the sink array.
set y_fire [expr {$y_reference - 2.0}]
set x_fire_drop [term_x mref d]
drop mref d $y_fire
via_stack $x_fire_drop $y_fire {via2 via3}
set track(fire) [expr {$ring_right + 0.75}]

# N-WELL AND RING
tap_ring nwell $ring_left [expr {$ay + 0.3}] $ring_right [expr {$mirror_top + 0.8}]
foreach {net y} $mirror_buses {
    if {$net eq "vdd"} { via1 $ring_right $y }
}

# TRACKS
# One m3 track a net right of the array, tied to each of its buses
foreach net {sin sve sref scopy} {
    foreach {name y} $mirror_buses {
        if {$name eq $net} { via2 $track($net) $y }
    }
    trunk $net [lowest $mirror_buses $net] [highest $mirror_buses $net]
}
foreach net {pgate ve vref icopy pcas} {
    foreach {name y} $mirror_buses {
        if {$name eq $net} { via2 $track($net) $y }
    }
}
set mirror_ring [list $ring_left [expr {$ay + 0.3}] $ring_right [expr {$mirror_top + 0.8}]]

# NMOS SELF-CASCODE PAIR
# Letters: 3 half of an M3 unit, 2 half of M2. M2 sits at the centroid of M3. The cells
# of rows 1 and 3 have their gates at the bottom, so that each channel takes the
# diffusions of two rows and the gates of rows 1 and 2 share one ve line.
set pair_pattern {
    {3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3}
    {3 3 3 3 3 3 3 3 3 3 3 2 3 3 3 3 3 3 3 3 3 3 3}
    {3 3 3 3 3 3 3 3 3 3 3 2 3 3 3 3 3 3 3 3 3 3 3}
    {3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3}
}
count_units $pair_pattern {3 90 2 2}
set pair_pitch 2.0
set dnwell_tie vdd                ;# vdd as the netlist states, or ve

set half_top [device nfet_01v8 $m3_unit topc 1 botc 0]
set half_bottom [device nfet_01v8 $m3_unit topc 0 botc 1]
set track(vg1) $x_track
set track(x) [expr {$track(vg1) + $track_pitch}]
set track(ve_pair) [expr {$track(x) + $track_pitch}]
set dx [expr {$track(ve_pair) + 1.6}]
set dy $ay
set columns [expr {[llength [lindex $pair_pattern 0]] + 2}]
set x_first [expr {$dx + 3.3}]
set x_last [expr {$x_first + ($columns - 1) * $pair_pitch}]
set dnwell_right [expr {$x_last + 3.3}]

# Rows from the bottom, with the gate side of each: bottom, top, bottom, top
set y_row(3) [expr {$dy + 7.6}]
set y_row(2) [expr {$y_row(3) + 12.31}]
set y_row(1) [expr {$y_row(2) + 10.9}]
set y_row(0) [expr {$y_row(1) + 12.31}]
set channel_bus(3) [list x [expr {$y_row(3) + 5.155 + 0.65}] vg1 [expr {$y_row(3) + 5.155 + 1.35}]]
set channel_bus(2) $channel_bus(3)
set channel_bus(1) [list vg1 [expr {$y_row(1) + 5.155 + 0.65}] x [expr {$y_row(1) + 5.155 + 1.35}]]
set channel_bus(0) $channel_bus(1)
set ve_line [list [expr {$y_row(0) + 5.12}] [expr {($y_row(2) + $y_row(1)) / 2.0}] [expr {$y_row(3) - 5.12}]]
set dnwell_top [expr {$y_row(0) + 5.235 + 2.35}]

foreach row {0 1 2 3} {
    set cell [expr {$row % 2 ? $half_bottom : $half_top}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$x_first + $column * $pair_pitch}]
        set name mn_${row}_$column
        place $cell $name $x $y_row($row)
        set bus_y $channel_bus($row)
        if {$column == 0 || $column == $columns - 1} {
            strap $name {d s}
            drop $name d [dict get $bus_y vg1]
            drop $name s [dict get $bus_y vg1]
        } elseif {[lindex $pair_pattern $row [expr {$column - 1}]] eq "3"} {
            strap $name d
            drop $name s [dict get $bus_y x]
        } else {
            drop $name d [dict get $bus_y x]
            drop $name s [dict get $bus_y vg1]
        }
    }
}

# ve lines over the gate strips of the real cells, out to the ve track on the left
set x_line1 [expr {$x_first + $pair_pitch - 0.48}]
set x_line2 [expr {$x_last - $pair_pitch + 0.48}]
rect m1 $x_line1 [expr {$y_row(0) + 5.005}] $x_line2 [expr {$y_row(0) + 5.235}]
rect m1 $x_line1 [expr {$y_row(2) + 5.005}] $x_line2 [expr {$y_row(1) - 5.005}]
rect m1 $x_line1 [expr {$y_row(3) - 5.235}] $x_line2 [expr {$y_row(3) - 5.005}]
# The ve lines meet on their own track, clear of the mirror's buses, and one m4 link
# joins it to the mirror's ve track.
foreach y $ve_line {
    via1 [expr {$x_line1 + 0.3}] $y
    bus $y [expr {$track(ve_pair) - 0.2}] [expr {$x_line1 + 0.4}]
    via2 $track(ve_pair) $y
}

# Buses, the p-well ring at vg1 and the deep n-well at vdd
set pwell_ring [list [expr {$dx + 1.8}] [expr {$dy + 1.8}] [expr {$dnwell_right - 1.8}] [expr {$dnwell_top - 1.8}]]
foreach row {0 2} {
    foreach {net y} $channel_bus($row) {
        if {$net eq "x"} {
            bus $y [expr {$track(x) - 0.2}] [expr {$x_last + 1.0}]
            via2 $track(x) $y
        } else {
            bus $y [expr {$track(vg1) - 0.2}] [expr {$x_last + 1.0}]
            via1 [lindex $pwell_ring 0] $y
            via2 $track(vg1) $y
        }
    }
}
tap_ring ptap {*}$pwell_ring
foreach row {1 3} {
    tap_stripe ptap [expr {$y_row($row) + 5.155 + 1.0}] [lindex $pwell_ring 0] [lindex $pwell_ring 2]
}
tap_ring dnwell $dx $dy $dnwell_right $dnwell_top

# NMOS SINK ARRAY
# Letters: 1 M1 (drain vg1), 8 M8 (d8), a M10 (g4), b M11 (g6), n Mnb (pcas),
# s Mnbias (ibias), f Msense (fire), D dummy. Point symmetric about the array centre,
# with M10 and M11 in the middle. The lower row is offset by half a pitch, so that no
# diffusion run of one row meets one of the other in the shared channel.
set sink_pattern {
    {n 1 8 a 1 1 f}
    {D 1 1 b 8 1 s}
}
count_units $sink_pattern {1 6 8 2 a 1 b 1 n 1 s 1 f 1}
set sink_drain {1 vg1 8 d8 a g4 b g6 n pcas s ibias f fire}
set sink_pitch 8.9
set sink_origin {1.5 1.5}

set sink_top [device nfet_01v8 $sink_unit topc 1 botc 0]
set sink_bottom [device nfet_01v8 $sink_unit topc 0 botc 1]
lassign $sink_origin ex ey
set columns [expr {[llength [lindex $sink_pattern 0]] + 2}]
set x_first [expr {$ex + 11.0}]
set x_small_first [expr {$x_first + ($columns - 0.5) * $sink_pitch + 5.0}]
set sink_right [expr {$x_small_first + 2 * 2.6 + 1.3}]
set y_sink(1) [expr {$ey + 4.0}]
set y $y_sink(1)
# fire swings during start-up and follows the supply afterwards, so it keeps away from
# pcas and the quiet nets: 10 fF from fire to pcas took the extracted start-up error
# at fs_cold from 0.5 to 11.6 %.
set y [expr {$y + 3.155 + 0.65}]
foreach net {g4 g6 ve d8 ibias fire vss pcas pgate} {
    set y_sink_bus($net) $y
    set y [expr {$y + $bus_pitch}]
}
set y_sink(0) [expr {$y - $bus_pitch + 0.65 + 3.155}]
set sink_ring [list [expr {$ex + 0.5}] [expr {$ey + 0.3}] $sink_right [expr {$y_sink(0) + 3.235 + 0.6}]]
set track(g4) [expr {$sink_right + 1.2}]
set track(g6) [expr {$track(g4) + $track_pitch}]
set track(x_low) [expr {$track(g6) + $track_pitch}]
set track(vref_low) [expr {$track(x_low) + $track_pitch}]

foreach row {0 1} {
    set cell [expr {$row ? $sink_bottom : $sink_top}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$x_first + ($column + 0.5 * $row) * $sink_pitch}]
        set letter D
        if {$column > 0 && $column < $columns - 1} {
            set letter [lindex $sink_pattern $row [expr {$column - 1}]]
        }
        set name ms_${row}_$column
        place $cell $name $x $y_sink($row)
        drop $name s $y_sink_bus(vss)
        if {$letter eq "D"} {
            strap $name {d s}
            drop $name d $y_sink_bus(vss)
        } elseif {$letter eq "1"} {
            strap $name d
        } else {
            drop $name d $y_sink_bus([dict get $sink_drain $letter])
            if {$letter eq "f"} { set x_sense [term_x $name d] }
        }
    }
}

# vg1 lines over the real gates of each row, out to the vg1 track
foreach row {0 1} {
    set first [expr {$row ? 2 : 1}]
    set last [expr {$columns - 2}]
    set x1 [expr {$x_first + ($first + 0.5 * $row) * $sink_pitch - 3.98}]
    set x2 [expr {$x_first + ($last + 0.5 * $row) * $sink_pitch + 3.98}]
    set y_line [expr {$row ? $y_sink(1) - 3.12 : $y_sink(0) + 3.12}]
    hwire m1 $y_line $x1 $x2 0.23
    via1 [expr {$x2 - 0.3}] $y_line
    bus $y_line [expr {$x2 - 0.5}] [expr {$track(vg1) + 0.2}]
    via2 $track(vg1) $y_line
    set y_vg1_line($row) $y_line
}

# The M8 cascode and the start-up kicks, right of the upper row and past the last
# diffusion run of the lower one, so that the pgate bus stays short. Everything drops
# into the channel, the gate by a run over the device between its diffusion strips.
set small_m8c [device nfet_01v8 $m8c_unit topc 1 botc 0]
set small_kick [device nfet_01v8 $kick_unit topc 1 botc 0]
set x_small $x_small_first
foreach {name cell drain gate source} {
    m8c small_m8c pgate ve d8
    mkick small_kick pgate fire ve
    mkickc small_kick pcas fire vss
} {
    set y_small [expr {$y_sink(0) - 3.155 - [lindex $terminal([set $cell],L) 1]}]
    place [set $cell] $name $x_small $y_small
    drop $name d $y_sink_bus($drain)
    drop $name s $y_sink_bus($source)
    lassign [term $name g] x1 y1 x2 y2
    vwire m1 $x_small [expr {$y_sink_bus($gate) - 0.18}] $y2 0.3
    via1 $x_small $y_sink_bus($gate)
    set x_small [expr {$x_small + 2.6}]
}

# PNP, left of the upper row: emitter down to the ve bus, base and collector to the ring
set x_pnp [expr {$ex + 1.8}]
set y_pnp [expr {$y_sink(0) - 1.5}]
box values [u $x_pnp] [u $y_pnp] [u $x_pnp] [u $y_pnp]
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W0p68L0p68 xq1
set x_emitter [expr {$x_pnp + 1.99}]
vwire m1 $x_emitter [expr {$y_sink_bus(ve) - 0.18}] [expr {$y_pnp + 2.4}] 0.4
via1 $x_emitter $y_sink_bus(ve)
foreach x {0.38 1.125} { mcon [expr {$x_pnp + $x}] [expr {$y_pnp + 1.99}] }
rect m1 [lindex $sink_ring 0] [expr {$y_pnp + 1.85}] [expr {$x_pnp + 1.29}] [expr {$y_pnp + 2.13}]

# Buses and the ring
foreach net {g4 g6 ve d8 ibias fire vss pcas pgate} {
    set x1 [expr {$ex + 1.0}]
    set x2 [expr {$sink_right - 0.6}]
    switch $net {
        vss { set x1 [expr {$ex + 0.3}] }
        fire { set x1 [expr {$x_sense - 0.3}] }
        g4 - g6 { set x2 [expr {$track($net) + 0.2}] }
        pgate { set x1 [expr {$track(pgate) - 0.2}] }
        ibias { set x2 [expr {$sink_right + 0.8}] }
    }
    bus $y_sink_bus($net) $x1 $x2
}
via1 [lindex $sink_ring 0] $y_sink_bus(vss)
via2 $track(fire) $y_sink_bus(fire)
tap_ring ptap {*}$sink_ring

# PMOS SELF-CASCODE PAIRS
# Each pair has its own n-well, tied to its lower source, with a dummy at each end.
# Letters: 4 M4 (drain g4), 5 M5; 6 M6 (drain g6), 7 M7. Both patterns are common
# centroid along the row. The pairs sit right of the sink array, the first above.
set lvt_pitch 6.0
set x_pairs [expr {$track(vref_low) + 1.4}]
set lvt_pairs [list \
    first  {4 5 5 4}   [list $x_pairs 12.3] g4 c    {4 {g4 x} 5 {x c}} \
    second {7 6 7 6 7} [list $x_pairs 2.0]  g6 vref {6 {g6 c} 7 {c vref}}]
set lvt [device pfet_01v8_lvt $lvt_unit topc 1 botc 0]

foreach {pair pattern origin gate well nets} $lvt_pairs {
    lassign $origin px py
    set columns [expr {[llength $pattern] + 2}]
    set x_first [expr {$px + 3.4}]
    set y_pair [expr {$py + 4.6}]
    set buses [lsort -unique [concat {*}[dict values $nets]]]
    set buses [lsearch -all -inline -not $buses $gate]
    set y [expr {$y_pair - 2.68 - 0.65}]
    foreach net $buses {
        set y_pair_bus($pair,$net) $y
        set y [expr {$y - $bus_pitch}]
    }
    for {set column 0} {$column < $columns} {incr column} {
        set name ml_${pair}_$column
        place $lvt $name [expr {$x_first + $column * $lvt_pitch}] $y_pair
        if {$column == 0 || $column == $columns - 1} {
            strap $name {d s}
            drop $name d $y_pair_bus($pair,$well)
            drop $name s $y_pair_bus($pair,$well)
            continue
        }
        lassign [dict get $nets [lindex $pattern [expr {$column - 1}]]] drain source
        if {$drain eq $gate} { strap $name d } else { drop $name d $y_pair_bus($pair,$drain) }
        drop $name s $y_pair_bus($pair,$source)
    }
    set x1 [expr {$x_first + $lvt_pitch - 2.48}]
    set x2 [expr {$x_first + ($columns - 2) * $lvt_pitch + 2.48}]
    set y_line [expr {$y_pair + 2.64}]
    hwire m1 $y_line $x1 $x2 0.23
    via1 [expr {$x1 + 0.3}] $y_line
    bus $y_line [expr {$track($gate) - 0.2}] [expr {$x1 + 0.5}]
    via2 $track($gate) $y_line
    set y_pair_line($pair) $y_line
    set pair_ring($pair) [list $px $py [expr {$x_first + ($columns - 1) * $lvt_pitch + 3.4}] [expr {$y_pair + 3.6}]]
    tap_ring nwell {*}$pair_ring($pair)
    via1 $px $y_pair_bus($pair,$well)
}
set x_c_link [expr {[lindex $pair_ring(second) 2] + 1.2}]
foreach {pair net x1 x2} [list \
    first x $track(x_low) [expr {[lindex $pair_ring(first) 2] - 1.0}] \
    first c [expr {$x_pairs - 0.3}] $x_c_link \
    second c [expr {$x_pairs + 1.0}] $x_c_link \
    second vref $track(vref_low) [expr {[lindex $pair_ring(second) 2] - 1.0}]] {
    bus $y_pair_bus($pair,$net) [expr {$x1 - 0.2}] [expr {$x2 + 0.2}]
}

# CAPACITORS
# MIM capacitors sit over the arrays, which use only metal 1 and 2 there. The kit's cell
# brings the bottom plate up to a metal 4 strip on its right edge, so a top plate is led
# out on the other side, and the cells of a pair are mirrored to face their strips.
proc capacitor {size name x y {flip 0}} {
    global placed
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$size]
    load nestar_ref
    place $cell $name $x $y $flip
    lassign [layer_box $cell mimcap] x1 y1 x2 y2
    load nestar_ref
    if {$flip} { lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2 }
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# VE and VG1 over the sink array, bottom plates joined over the vss bus between them
set y_caps [expr {([lindex $sink_ring 1] + [lindex $sink_ring 3]) / 2.0}]
set ve_plate [capacitor $cap_ve cve 16.5 $y_caps]
set vg1_plate [capacitor $cap_vg1 cvg1 [expr {16.5 + 25.5}] $y_caps 1]
set x_gap [expr {16.5 + 12.75}]
hwire m3 $y_sink_bus(vss) [expr {$x_gap - 1.2}] [expr {$x_gap + 1.2}] 1.0
via2 $x_gap $y_sink_bus(vss)
hwire m4 $y_sink_bus(ve) 2.5 [expr {[lindex $ve_plate 0] + 1.0}] 0.6
via_stack 2.8 $y_sink_bus(ve) {via2 via3}
hwire m4 $y_caps [expr {[lindex $vg1_plate 2] - 1.0}] [expr {$track(vg1) + 0.3}] 0.6
via3 $track(vg1) $y_caps

# g4 and g6 over the lvt pairs, bottom plates joined and led to the sink ring
set y_gcaps 11.0
set x_g4 [expr {$x_pairs + 11.0}]
set g4_plate [capacitor $cap_g4 cg4 $x_g4 $y_gcaps]
set g6_plate [capacitor $cap_g6 cg6 [expr {$x_g4 + 18.5}] $y_gcaps 1]
hwire m4 $y_gcaps [expr {$track(g4) - 0.3}] [expr {[lindex $g4_plate 0] + 1.0}] 0.6
via3 $track(g4) $y_gcaps
set x_g6_tab [expr {[lindex $g6_plate 2] - 3.0}]
vwire m4 $x_g6_tab 0.6 [expr {[lindex $g6_plate 1] + 1.0}] 0.6
hwire m4 0.9 [expr {$track(g6) - 0.3}] [expr {$x_g6_tab + 0.3}] 0.6
via3 $track(g6) 0.9
set x_gap [expr {$x_g4 + 9.25}]
hwire m4 [expr {$y_gcaps + 6.0}] [expr {$x_gap - 1.2}] [expr {$x_gap + 1.2}] 0.6
vwire m4 $x_gap [expr {$y_gcaps + 5.7}] 21.1 0.6
hwire m4 20.8 [lindex $sink_ring 2] [expr {$x_gap + 0.3}] 0.6
via_stack [lindex $sink_ring 2] 20.8

# fire over the start-up reference, clear of the pcas lines of the stack below it:
# bottom plate to the fire track, top plate to the ring
set y_cfire [expr {$y_reference + 2.5}]
set fire_plate [capacitor $cap_fire cfire $x_stack $y_cfire]
vwire m3 $x_fire_drop [expr {$y_fire - 0.3}] [expr {[lindex $fire_plate 1] + 0.5}] 0.6
hwire m4 [expr {$y_cfire + 1.5}] $ring_left [expr {[lindex $fire_plate 0] + 1.0}] 0.6
via_stack $ring_left [expr {$y_cfire + 1.5}]

# TRACKS AND LINKS
# Vertical m3 from the lowest to the highest point of each net, and two m4 links over
# to the pairs.
set d_buses [concat $channel_bus(0) $channel_bus(2)]
foreach net {pgate ve pcas} {
    via2 $track($net) $y_sink_bus($net)
    trunk $net $y_sink_bus($net) [highest $mirror_buses $net]
}
set y_ve_link [expr {[lindex $ve_line 0] + 1.0}]
trunk ve $y_sink_bus(ve) $y_ve_link
trunk ve_pair [lindex $ve_line end] $y_ve_link
hwire m4 $y_ve_link [expr {$track(ve) - 0.3}] [expr {$track(ve_pair) + 0.3}] 0.6
via3 $track(ve) $y_ve_link
via3 $track(ve_pair) $y_ve_link
trunk fire $y_sink_bus(fire) $y_fire
hwire m4 $y_fire [expr {$x_fire_drop - 0.3}] [expr {$track(fire) + 0.3}] 0.6
via3 $track(fire) $y_fire
trunk icopy [lowest $mirror_buses icopy] [highest $mirror_buses icopy]
trunk vref 25.3 [highest $mirror_buses vref]
trunk vg1 $y_vg1_line(1) [highest $d_buses vg1]
trunk x 24.4 [highest $d_buses x]
set track(c) $x_c_link
foreach {net points} [list \
    g4 [list $y_gcaps $y_sink_bus(g4) $y_pair_line(first)] \
    g6 [list 0.9 $y_sink_bus(g6) $y_pair_line(second)] \
    x_low [list $y_pair_bus(first,x) 24.4] \
    vref_low [list $y_pair_bus(second,vref) 25.3] \
    c [list $y_pair_bus(first,c) $y_pair_bus(second,c)]] {
    trunk $net [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points]
}
foreach {net y} [list g4 $y_sink_bus(g4) g6 $y_sink_bus(g6) x_low $y_pair_bus(first,x) \
        vref_low $y_pair_bus(second,vref) c $y_pair_bus(first,c) c $y_pair_bus(second,c)] {
    via2 $track($net) $y
}
foreach {from to y} {x x_low 24.4 vref vref_low 25.3} {
    hwire m4 $y [expr {$track($from) - 0.3}] [expr {$track($to) + 0.3}] 0.6
    via3 $track($from) $y
    via3 $track($to) $y
}

# Deep n-well tie
if {$dnwell_tie eq "vdd"} {
    rect m1 $ring_right [expr {$dnwell_top - 3.0}] $dx [expr {$dnwell_top - 2.4}]
} else {
    foreach y $ve_line { via1 [expr {$dx - 0.03}] $y }
}

# PORTS
# Labels on metal in this cell, in the order of the schematic's ports
set y_gap 26.2
pin vdd m1 [expr {$ring_left + 10}] [expr {$mirror_top + 0.655}] [expr {$ring_left + 12}] [expr {$mirror_top + 0.945}] 1
pin vss m1 [expr {[lindex $sink_ring 0] + 10}] [expr {[lindex $sink_ring 1] - 0.145}] [expr {[lindex $sink_ring 0] + 12}] [expr {[lindex $sink_ring 1] + 0.145}] 1
foreach net {vref ve vg1} {
    pin $net m3 [expr {$track($net) - 0.2}] [expr {$y_gap - 0.3}] [expr {$track($net) + 0.2}] [expr {$y_gap + 0.3}] 1
}
set y_icopy [lowest $mirror_buses icopy]
pin icopy m3 [expr {$track(icopy) - 0.2}] [expr {$y_icopy - 0.3}] [expr {$track(icopy) + 0.2}] [expr {$y_icopy + 0.3}] 1
set x_ibias [expr {[lindex $sink_ring 2] + 0.5}]
pin ibias m2 [expr {$x_ibias - 0.2}] [expr {$y_sink_bus(ibias) - 0.18}] [expr {$x_ibias + 0.2}] [expr {$y_sink_bus(ibias) + 0.18}] 1

# OUTPUT
# The GDS, and the well junctions that a schematic with the kit's well diodes needs
# (Magic gives them only as capacitance), in um2 and um.
load nestar_ref
select top cell
lassign [lmap v [box values] {um $v}] x1 y1 x2 y2
puts [format "nestar_ref: %.2f x %.2f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
set wells [open nestar_ref_wells.txt w]
proc junction {channel name x1 y1 x2 y2} {
    puts $channel [format "%-28s area %.2f perimeter %.2f" $name \
        [expr {($x2 - $x1) * ($y2 - $y1)}] [expr {2 * ($x2 - $x1 + $y2 - $y1)}]]
}
junction $wells "p-well vg1 to deep n-well" {*}[list [expr {$dx + 1.03}] [expr {$dy + 1.03}] [expr {$dnwell_right - 1.03}] [expr {$dnwell_top - 1.03}]]
junction $wells "deep n-well $dnwell_tie to substrate" [expr {$dx - 0.4}] [expr {$dy - 0.4}] [expr {$dnwell_right + 0.4}] [expr {$dnwell_top + 0.4}]
foreach {pair net} {first c second vref} {
    lassign $pair_ring($pair) x1 y1 x2 y2
    junction $wells "n-well $net to substrate" [expr {$x1 - 0.265}] [expr {$y1 - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]
}
lassign $mirror_ring x1 y1 x2 y2
junction $wells "n-well vdd to substrate" [expr {$x1 - 0.265}] [expr {$y1 - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]
close $wells
gds write nestar_ref.gds
quit -noprompt
