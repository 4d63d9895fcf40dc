# SIZES AND COUNTS
# Unit sizes in um. Each array's unit pattern is drawn row by row in its own section
# below, one letter a unit, with the letters listed beside it.
set mirror_unit   {w 4 l 10}      ;# PMOS mirror unit, also the well bias floor copy
set sense_unit    {w 4 l 1}       ;# well bias pull-up and its sense diode
set cascode_unit  {w 4 l 0.5}     ;# its cascode
set stack_unit    {w 1 l 8}       ;# cascode bias stack, six in series
set sink_unit     {w 6 l 8}       ;# NMOS sink unit: M1, M8, M10, M11, sinks and tails
set m3_unit       {w 10 l 1}      ;# half of an M2 or M3 unit (20/1 in the schematic)
set lvt_unit      {w 5 l 5}       ;# M4 to M7, and the floor devices in fours
set m8c_unit      {w 4 l 1}
set split_narrow  {w 1 l 8}       ;# Mf
set split_wide    {w 8 l 8}       ;# Ms, four in parallel
set cap_ve        {w 22 l 22}     ;# MIM, over the sink array
set cap_vg1       {w 22 l 22}
set cap_g4        {w 15 l 15}     ;# MIM, over the lvt pairs
set cap_g6        {w 15 l 15}
set cap_fire      {w 6 l 6}       ;# MIM, over the start-up

# Routing grid
set bus_width   0.36      ;# m2 bus, as tall as a via1 landing
set bus_pitch   0.7
set track_width 0.4       ;# m3 or m4 track
set track_pitch 1.0

# The deep n-well of M2 and M3 sits at ve. At vdd its 0.3 pF junction to the p-well
# at vg1 put the supply straight onto vg1.
set dnwell_tie ve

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
proc unpaint {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    erase $layer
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
    load $cell
    select top cell
    set terminal($cell,outline) [lmap v [select bbox] {um $v}]
    select clear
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
proc term_y {name which} {
    lassign [term $name $which] x1 y1 x2 y2
    expr {($y1 + $y2) / 2.0}
}

# A metal 1 run from a terminal straight up or down to y, ending on a via1 there
proc drop {name which y {via 1}} {
    lassign [term $name $which] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    if {$y < $y1} { rect m1 $x1 [expr {$y - 0.18}] $x2 $y1 } else { rect m1 $x1 $y2 $x2 [expr {$y + 0.18}] }
    if {$via} { via1 $x $y }
}

# A metal 1 run from the gate strip, between the diffusion strips, to a via1 at y
proc gate_drop {name y} {
    lassign [term $name g] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    if {$y < $y1} { vwire m1 $x [expr {$y - 0.18}] $y2 0.3 } else { vwire m1 $x $y1 [expr {$y + 0.18}] 0.3 }
    via1 $x $y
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
# over it except on the sides listed in bare (n, s, e, w), which other wires cross.
# kind is nwell (an n-well with its ring), dnwell (a deep n-well with its n-well
# ring), ptap or ntap.
proc tap_ring {kind x1 y1 x2 y2 {bare {}}} {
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
    foreach {side a1 b1 a2 b2} [list w $x1 $y1 $x1 $y2  e $x2 $y1 $x2 $y2] {
        if {$side in $bare} continue
        rect mcon [expr {$a1 - 0.085}] [expr {$b1 + 0.3}] [expr {$a2 + 0.085}] [expr {$b2 - 0.3}]
        rect m1 [expr {$a1 - 0.145}] [expr {$b1 - 0.145}] [expr {$a2 + 0.145}] [expr {$b2 + 0.145}]
    }
    foreach {side a1 b1 a2 b2} [list s $x1 $y1 $x2 $y1  n $x1 $y2 $x2 $y2] {
        if {$side in $bare} continue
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

# Wells and the nets they sit on, for the well junction listing. An n-well drawn by
# the kit's procedure is 0.265 um larger than its ring box on every side.
proc well {kind net x1 y1 x2 y2 {hole {}}} {
    global wells
    lappend wells [list $kind $net $x1 $y1 $x2 $y2 $hole]
}
proc grow {box d} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]
}
proc nwell_of_ring {net x1 y1 x2 y2} {
    well n-well $net [expr {$x1 - 0.265}] [expr {$y1 - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]
}

# A vertical track of a net from y1 to y2, on metal 3 unless told
proc trunk {net y1 y2 {layer m3}} {
    global track track_width
    vwire $layer $track($net) [expr {min($y1, $y2) - 0.3}] [expr {max($y1, $y2) + 0.3}] $track_width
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
        set found [llength [lsearch -all -exact [join $pattern] $letter]]
        if {$found != $count} { error "pattern holds $found units '$letter', not $count" }
    }
}

# MIM capacitors: the kit's cell brings the bottom plate up to a metal 4 strip on its
# right edge, so a top plate is led out on the other side. Returns the plate outline.
proc capacitor {size name x y {flip 0}} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$size]
    load nestar_ref
    place $cell $name $x $y $flip
    lassign [layer_box $cell mimcap] x1 y1 x2 y2
    load nestar_ref
    if {$flip} { lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2 }
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# A via2 onto a vertical track at x, which is drawn later over all its points
proc track_point {x y} {
    global track_points
    via2 $x $y
    lappend track_points($x) $y
}
proc draw_tracks {} {
    global track_points track_width
    foreach x [array names track_points] {
        set ys $track_points($x)
        vwire m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}] $track_width
    }
}

# A row of devices with their gate strips on top, placed left to right from x with
# the bottoms of their outlines at y. An item is {name cell drain gate source}, and a
# gate equal to the drain makes a diode. An item {segment KIND GAP} starts a new
# well segment GAP um further on (2.5 unless given). The diffusion nets get buses in the channel under the
# row and the gate nets in the channel over it. A bus runs from its drops to its
# net's x in tracks, where there is one, and meets a metal 3 track there. A net with
# no drops is a shield along the whole row. Buses are packed into slots from the row
# outward in the order given, several to a slot where they do not overlap, and a
# "|" in the order starts the nets after it beyond every slot used so far. Returns
# the row's box, its segments and the bus heights.
proc device_row {x y items below above {tracks {}}} {
    global terminal track
    set x_left $x
    set names {}
    set segments {}
    set kind ""
    foreach item $items {
        if {[lindex $item 0] eq "segment"} {
            lassign $item marker next gap
            if {$gap eq ""} { set gap 2.5 }
            if {$kind ne ""} {
                lappend segments [list $kind $x_segment [expr {$x - 0.6}]]
                set x [expr {$x + $gap}]
            }
            set kind $next
            set x_segment $x
            continue
        }
        lassign $item name cell drain gate source
        lassign $terminal($cell,outline) x1 y1 x2 y2
        set x0 [expr {$x - $x1}]
        place $cell $name $x0 [expr {$y - $y1}]
        set x [expr {$x0 + $x2 + 0.6}]
        lappend names $name
    }
    set x_right [expr {$x - 0.6}]
    if {$kind ne ""} { lappend segments [list $kind $x_segment $x_right] }
    set bottom [tcl::mathfunc::min {*}[lmap name $names {lindex [term $name d] 1}]]
    set top [tcl::mathfunc::max {*}[lmap name $names {lindex [term $name g] 3}]]

    # drop positions of every net
    set xs_lower {}
    set xs_upper {}
    foreach item $items {
        if {[lindex $item 0] eq "segment"} continue
        lassign $item name cell drain gate source
        dict lappend xs_lower $drain [term_x $name d]
        dict lappend xs_lower $source [term_x $name s]
        if {$gate ne $drain} { dict lappend xs_upper $gate [term_x $name g] }
    }

    # A net with buses both under and over the row, and no track, is joined by a
    # metal 3 jumper across the row, clear of every track.
    set taken [lmap name [array names track] {set track($name)}]
    set jumpers {}
    dict for {net xs} $xs_upper {
        if {![dict exists $xs_lower $net] || [dict exists $tracks $net]} continue
        set low [dict get $xs_lower $net]
        set high [dict get $xs_upper $net]
        set candidates [lsort -real [concat $low $high]]
        set x_jumper ""
        foreach x_try [concat [lmap c $candidates {expr {$c + 0.7}}] [lmap c $candidates {expr {$c - 0.7}}]] {
            set clear 1
            foreach x_taken [concat $taken [dict values $jumpers]] {
                if {abs($x_try - $x_taken) < 0.9} { set clear 0; break }
            }
            if {$clear} { set x_jumper $x_try; break }
        }
        dict set jumpers $net $x_jumper
        dict lappend xs_lower $net $x_jumper
        dict lappend xs_upper $net $x_jumper
    }

    # slots
    set heights {}
    foreach {side order xs y0 step} [list lower $below $xs_lower [expr {$bottom - 0.65}] -0.7 \
            upper $above $xs_upper [expr {$top + 0.65}] 0.7] {
        set slots {}
        set floor 0
        set placed_nets {}
        foreach net $order {
            if {$net eq "|"} { set floor [llength $slots]; continue }
            set ends [list $x_left $x_right]
            if {[dict exists $xs $net]} { set ends [dict get $xs $net] }
            if {[dict exists $tracks $net]} { lappend ends [dict get $tracks $net] }
            set a [expr {[tcl::mathfunc::min {*}$ends] - 0.3}]
            set b [expr {[tcl::mathfunc::max {*}$ends] + 0.3}]
            set slot $floor
            while {$slot < [llength $slots]} {
                set free 1
                foreach span [lindex $slots $slot] {
                    lassign $span c d
                    if {$a < $d + 0.6 && $c < $b + 0.6} { set free 0; break }
                }
                if {$free} break
                incr slot
            }
            if {$slot == [llength $slots]} { lappend slots {} }
            lset slots $slot [concat [lindex $slots $slot] [list [list $a $b]]]
            dict set placed_nets $net [list [expr {$y0 + $step * $slot}] $a $b]
        }
        dict set heights $side $placed_nets
        dict set heights ${side}_count [llength $slots]
    }
    set lower {}
    set upper {}
    dict for {net entry} [dict get $heights lower] { dict set lower $net [lindex $entry 0] }
    dict for {net entry} [dict get $heights upper] { dict set upper $net [lindex $entry 0] }
    set y_low [expr {$bottom - 0.65 - 0.7 * ([dict get $heights lower_count] - 1) - 0.18}]
    set y_high [expr {$top + 0.65 + 0.7 * ([dict get $heights upper_count] - 1) + 0.18}]

    # drops, gates and buses
    foreach item $items {
        if {[lindex $item 0] eq "segment"} continue
        lassign $item name cell drain gate source
        foreach {side net} [list d $drain s $source] { drop $name $side [dict get $lower $net] }
        if {$gate eq $drain} {
            strap $name d
        } else {
            set x_gate [term_x $name g]
            vwire m1 $x_gate [lindex [term $name g] 1] [expr {[dict get $upper $gate] + 0.18}] 0.26
            via1 $x_gate [dict get $upper $gate]
        }
    }
    foreach side {lower upper} {
        dict for {net entry} [dict get $heights $side] {
            lassign $entry y a b
            bus $y $a $b
            if {[dict exists $tracks $net]} { track_point [dict get $tracks $net] $y }
        }
    }
    dict for {net x_jumper} $jumpers {
        set y1 [dict get $lower $net]
        set y2 [dict get $upper $net]
        via2 $x_jumper $y1
        via2 $x_jumper $y2
        vwire m3 $x_jumper [expr {$y1 - 0.3}] [expr {$y2 + 0.3}] 0.4
    }
    set box [list $x_left $y_low $x_right $y_high]
    if {$segments eq ""} { set segments [list [list none $x_left $x_right]] }
    return [list box $box segments $segments lower $lower upper $upper]
}

load nestar_ref -silent

# FLOORPLAN
# Mirror array top left over the sink array, the NMOS pair in its deep n-well right of
# the mirror's tracks with the lvt pairs below it, and the well bias with the start-up
# on top in a column on the right. The supply-following lines (pgate, pcas, the mirror
# drains) stay on the mirror side of a vss shield track. ve and vref leave the mirror
# on metal 4 over a metal 3 vss plane, and the quiet nets of the core never run beside
# a supply-following line.
set sink_origin {1.5 1.5}
set mirror_origin {2 28.5}
set mirror_pitch 11.2
set sink_pitch 8.9
set pair_pitch 2.0
set lvt_pitch 6.0

lassign $mirror_origin ax ay
set mirror_columns 10
set ring_left $ax
set x_stack [expr {$ax + 5.6}]
set x_first_mirror [expr {$x_stack + 11.5}]
set x_last_mirror [expr {$x_first_mirror + ($mirror_columns - 1) * $mirror_pitch}]
set ring_right [expr {$x_last_mirror + 5.8}]
set bus_left [expr {$x_first_mirror - 5.8}]

# Tracks right of the mirror. ve and vref run on metal 4 over the shield plane, the
# supply-following tracks on metal 3 beside it, pgate between two vdd tracks, then a
# vss shield track, then the quiet tracks of the NMOS pair.
set shield_left [expr {$ring_right + 0.8}]
set track(ve) [expr {$shield_left + 1.1}]
set track(vref) [expr {$track(ve) + $track_pitch}]
set shield_right [expr {$track(vref) + 1.2}]
set x_track [expr {$shield_right + 0.8}]
foreach net {sin sve sref scopy icopy vdd_beside pgate vdd_between pcas vss_shield vg1 x ve_pair} {
    set track($net) $x_track
    set x_track [expr {$x_track + $track_pitch}]
}
# Tracks under the deep n-well, from the sink array to the lvt pairs and the well bias
set x_track [expr {$x_track + 0.5}]
foreach net {g4 g6 down1 down2 split1 split2} {
    set track($net) $x_track
    set x_track [expr {$x_track + $track_pitch}]
}
set x_pairs [expr {$x_track + 0.9}]

# PMOS MIRROR ARRAY
# Letters: i mirror input (drain pgate), v VE source, r VREF source, c test copy,
# D dummy. Each group's mirror drains and cascode sources share one node, as in the
# schematic. Point symmetric about the array centre, with dummies all round. The odd
# units of v and r sit either side of the centre, and c faces a dummy.
set mirror_pattern {
    {D v r v v r v v}
    {v r i v i c v v}
    {v v D i r i r v}
    {v v r v v r v D}
}
count_units $mirror_pattern {i 4 v 17 r 7 c 1 D 3}
set mirror_output {i pgate v ve r vref c icopy}
set mirror_node {i sin v sve r sref c scopy}
# Slots of the output channel from the cascode row up. A row draws only the buses of
# the groups it holds. The vss buses between the groups keep ve and vref off the
# supply-following buses. As vdd buses they put about 50 fF between the supply and
# each of ve and vref.
set mirror_slots {sin sve sref scopy vss ve vref vss icopy pgate vdd}

set mirror [device pfet_01v8 $mirror_unit topc 1 botc 0]
set cascode [device pfet_01v8 $cascode_unit topc 0 botc 1]
set rows [llength $mirror_pattern]
proc mirror_bus {net y} {
    global track bus_left ring_right shield_left mirror_buses
    switch $net {
        vdd - vdd_tie { set x2 [expr {$ring_right + 0.2}] }
        vss { set x2 [expr {$shield_left + 0.7}] }
        default { set x2 [expr {$track($net) + 0.2}] }
    }
    bus $y $bus_left $x2
    if {$net eq "vss"} { via2 [expr {$ring_right - 2.0}] $y }
    lappend mirror_buses $net $y
}

# Rows are stacked from the bottom: gate channel, cascode row, output channel, mirror row.
set mirror_buses {}
set y [expr {$ay + 1.0}]
for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
    set letters [lindex $mirror_pattern $row]
    set y_pcas $y
    mirror_bus pcas $y_pcas
    set y_cascode [expr {$y_pcas + 2.8}]
    set y_jog [expr {$y_cascode + 2.18 + 0.35}]
    set y_out [expr {$y_jog + 0.65}]
    # n-tap stripe, tied to the ring, so that no diffusion is far from a tap
    tap_stripe ntap [expr {$y_jog + 0.3}] $bus_left $ring_right
    set used {vdd vss ve vref}
    foreach {letter nets} {i {sin pgate} v sve r sref c {scopy icopy}} {
        if {$letter in $letters} { lappend used {*}$nets }
    }
    set slot 0
    foreach net $mirror_slots {
        incr slot
        if {$net in $used} {
            set y_bus($net) $y_out
            # the last vdd bus feeds the sources
            mirror_bus [expr {$net eq "vdd" && $slot == [llength $mirror_slots] ? "vdd_tie" : $net}] $y_out
        } elseif {$net eq "icopy" && "pgate" in $used} {
            # vdd beside the pgate bus of a row with no test copy
            mirror_bus vdd $y_out
        }
        set y_out [expr {$y_out + $bus_pitch}]
    }
    set y_mirror [expr {$y_bus(vdd) + 0.18 + 0.3 + 2.18}]
    set y_gate_bus [expr {$y_mirror + 2.255 + 0.48}]
    for {set column 0} {$column < $mirror_columns} {incr column} {
        set x [expr {$x_first_mirror + $column * $mirror_pitch}]
        set letter D
        if {$column > 0 && $column < $mirror_columns - 1} {
            set letter [lindex $letters [expr {$column - 1}]]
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
    # vdd buses on both sides of the pgate bus. Magic gives the field of a bare edge
    # to the substrate, and 37 fF from pgate to ground cost 4.7 dB of supply rejection
    # at tt, 1.4 V, 0 C. The upper one also keeps the pcas bus of the next row off it.
    mirror_bus vdd [expr {$y_gate_bus - $bus_pitch}]
    mirror_bus pgate $y_gate_bus
    mirror_bus vdd [expr {$y_gate_bus + $bus_pitch}]
    set y [expr {$y_gate_bus + 2 * $bus_pitch}]
}

# Top row of dummies over a vdd bus
set y_bus(vdd) $y
mirror_bus vdd_tie $y_bus(vdd)
set y_mirror [expr {$y_bus(vdd) + 0.18 + 0.3 + 2.18}]
for {set column 0} {$column < $mirror_columns} {incr column} {
    set x [expr {$x_first_mirror + $column * $mirror_pitch}]
    place $mirror mp_top_$column $x $y_mirror
    strap mp_top_$column {d s}
    foreach side {d s} { drop mp_top_$column $side $y_bus(vdd) }
}
set mirror_top [expr {$y_mirror + 2.4}]

# CASCODE BIAS STACK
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

# N-well and ring
set mirror_ring [list $ring_left [expr {$ay + 0.3}] $ring_right [expr {$mirror_top + 0.8}]]
tap_ring nwell {*}$mirror_ring
nwell_of_ring vdd {*}$mirror_ring
foreach {net y} $mirror_buses {
    if {$net in {vdd vdd_tie}} { via1 $ring_right $y }
}

# Tracks of the mirror nodes, pgate and pcas, one bus of each row tied to each
foreach net {sin sve sref scopy icopy pgate pcas} {
    foreach {name y} $mirror_buses {
        if {$name eq $net} { via2 $track($net) $y }
    }
}
foreach net {sin sve sref scopy} {
    trunk $net [lowest $mirror_buses $net] [highest $mirror_buses $net]
}
trunk icopy [lowest $mirror_buses icopy] [highest $mirror_buses icopy]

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

set half_top [device nfet_01v8 $m3_unit topc 1 botc 0]
set half_bottom [device nfet_01v8 $m3_unit topc 0 botc 1]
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
foreach y $ve_line {
    via1 [expr {$x_line1 + 0.3}] $y
    bus $y [expr {$track(ve_pair) - 0.2}] [expr {$x_line1 + 0.4}]
    via2 $track(ve_pair) $y
}

# Buses, the p-well ring at vg1 and the deep n-well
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
# The kit's ring is an n-well band 1.43 um wide from 0.4 um outside the deep n-well,
# and the p-well of the pair is what the band encloses.
well "deep n-well" $dnwell_tie $dx $dy $dnwell_right $dnwell_top
set pwell_box [list [expr {$dx + 1.03}] [expr {$dy + 1.03}] [expr {$dnwell_right - 1.03}] [expr {$dnwell_top - 1.03}]]
well n-well $dnwell_tie [expr {$dx - 0.4}] [expr {$dy - 0.4}] [expr {$dnwell_right + 0.4}] [expr {$dnwell_top + 0.4}] $pwell_box
well p-well vg1 {*}$pwell_box

# The ve buses cross the left side of the deep n-well's ring, which ties it.
if {$dnwell_tie eq "ve"} {
    foreach y $ve_line { via1 [expr {$dx - 0.03}] $y }
}

# NMOS SINK ARRAY
# Letters: 1 M1 (drain vg1), 8 M8 (d8), a M10 (g4), b M11 (g6), n Mnb (pcas), t and u
# the tails of the two well bias copies (split1, split2), d and e their sinks under the
# floor devices (down1, down2), D dummy. Point symmetric about the array centre, with
# M10 and M11 in the middle. The lower row is offset by half a pitch, so that no
# diffusion run of one row meets one of the other in the shared channel.
set sink_pattern {
    {t d 1 8 1 a 8 1 e u n}
    {D u e 1 8 b 1 8 1 d t}
}
count_units $sink_pattern {1 6 8 4 a 1 b 1 n 1 t 2 u 2 d 2 e 2 D 1}
set sink_drain {1 vg1 8 d8 a g4 b g6 n pcas t split1 u split2 d down1 e down2}
# Slots of the channel from the lower row up. pgate and pcas, which follow the supply,
# are only as long as their own devices need.
set sink_slots {g4 g6 down1 down2 split1 split2 d8 ve vss pcas pgate}

set sink_top [device nfet_01v8 $sink_unit topc 1 botc 0]
set sink_bottom [device nfet_01v8 $sink_unit topc 0 botc 1]
lassign $sink_origin ex ey
set columns [expr {[llength [lindex $sink_pattern 0]] + 2}]
set x_first [expr {$ex + 11.0}]
set y_sink(1) [expr {$ey + 4.0}]
set y [expr {$y_sink(1) + 3.155 + 0.65}]
foreach net $sink_slots {
    set y_sink_bus($net) $y
    set y [expr {$y + $bus_pitch}]
}
set y_sink(0) [expr {$y - $bus_pitch + 0.65 + 3.155}]
set x_m8c [expr {$track(pgate) - 2.0}]
set sink_right [expr {$x_m8c + 2.0}]
set sink_ring [list [expr {$ex + 0.5}] [expr {$ey + 0.3}] $sink_right [expr {$y_sink(0) + 3.235 + 0.6}]]

set x_unit {}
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
            set net [dict get $sink_drain $letter]
            drop $name d $y_sink_bus($net)
            dict lappend x_unit $net [term_x $name d]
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

# The M8 cascode, right of the upper row and past the last diffusion run of the lower
# one, under the pgate track. Everything drops into the channel, the gate by a run over
# the device between its diffusion strips.
set small_m8c [device nfet_01v8 $m8c_unit topc 1 botc 0]
set y_m8c [expr {$y_sink(0) - 3.155 - [lindex $terminal($small_m8c,L) 1]}]
place $small_m8c m8c $x_m8c $y_m8c
drop m8c d $y_sink_bus(pgate)
drop m8c s $y_sink_bus(d8)
gate_drop m8c $y_sink_bus(ve)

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

# Buses and the ring. The buses that leave the array run right to their tracks.
set x_sink_end [expr {$sink_right - 0.6}]
foreach net $sink_slots {
    set x1 [expr {$ex + 1.0}]
    set x2 $x_sink_end
    switch $net {
        vss { set x1 [expr {$ex + 0.3}] }
        ve { set x2 [expr {$track(ve_pair) + 0.2}] }
        d8 { set x1 [expr {[tcl::mathfunc::min {*}[dict get $x_unit d8]] - 0.3}]; set x2 [expr {[term_x m8c s] + 0.3}] }
        pcas { set x1 [expr {[dict get $x_unit pcas] - 0.3}]; set x2 [expr {$track(pcas) + 0.2}] }
        pgate { set x1 [expr {[term_x m8c d] - 0.3}]; set x2 [expr {$track(pgate) + 0.2}] }
        default { set x1 [expr {[tcl::mathfunc::min {*}[dict get $x_unit $net]] - 0.3}]; set x2 [expr {$track($net) + 0.2}] }
    }
    bus $y_sink_bus($net) $x1 $x2
}
via1 [lindex $sink_ring 0] $y_sink_bus(vss)
tap_ring ptap {*}$sink_ring

# PMOS SELF-CASCODE PAIRS
# Each pair has its own n-well, the well net that its well bias drives, with a dummy at
# each end. Letters: 4 M4 (drain g4), 5 M5, 6 M6 (drain g6), 7 M7, F the floor device of
# the pair's well bias, one unit of M4's size in the same well. Every pattern is
# common centroid along its row. The first pair sits above the second.
set lvt_pairs [list \
    first  {4 5 4 5 F 5 4 5 4} 13.6 g4 w1 {4 {g4 x} 5 {x c} F {down1 w1}} \
    second {F 7 6 7 6 7}       2.0  g6 w2 {6 {g6 c} 7 {c vref} F {down2 w2}}]
count_units [lindex $lvt_pairs 1] {4 4 5 4 F 1}
count_units [lindex $lvt_pairs 7] {6 2 7 3 F 1}
set lvt [device pfet_01v8_lvt $lvt_unit topc 1 botc 0]

foreach {pair pattern py gate well nets} $lvt_pairs {
    set px $x_pairs
    set columns [expr {[llength $pattern] + 2}]
    set x_first [expr {$px + 3.4}]
    set y_pair [expr {$py + 6.0}]
    set buses [lsort -unique [concat {*}[dict values $nets]]]
    set buses [lsearch -all -inline -not $buses $gate]
    set y [expr {$y_pair - 2.68 - 0.65}]
    foreach net $buses {
        set y_pair_bus($pair,$net) $y
        set y [expr {$y - $bus_pitch}]
    }
    set x_floor($pair) {}
    for {set column 0} {$column < $columns} {incr column} {
        set name ml_${pair}_$column
        place $lvt $name [expr {$x_first + $column * $lvt_pitch}] $y_pair
        if {$column == 0 || $column == $columns - 1} {
            strap $name {d s}
            drop $name d $y_pair_bus($pair,$well)
            drop $name s $y_pair_bus($pair,$well)
            continue
        }
        set letter [lindex $pattern [expr {$column - 1}]]
        lassign [dict get $nets $letter] drain source
        if {$drain eq $gate} { strap $name d } else { drop $name d $y_pair_bus($pair,$drain) }
        drop $name s $y_pair_bus($pair,$source)
        if {$letter eq "F"} { lappend x_floor($pair) [term_x $name d] }
    }
    set x1 [expr {$x_first + $lvt_pitch - 2.48}]
    set x2 [expr {$x_first + ($columns - 2) * $lvt_pitch + 2.48}]
    set y_line [expr {$y_pair + 2.64}]
    hwire m1 $y_line $x1 $x2 0.23
    via1 [expr {$x1 + 0.3}] $y_line
    # g6 meets its track at the height of its sink bus, below the down1 bus
    set y_link [expr {$pair eq "second" ? $y_sink_bus(g6) : $y_line}]
    bus $y_link [expr {$track($gate) - 0.2}] [expr {$x1 + 0.5}]
    vwire m2 [expr {$x1 + 0.3}] $y_link $y_line 0.36
    via2 $track($gate) $y_link
    set y_pair_link($pair) $y_link
    set y_pair_line($pair) $y_line
    set x_gate_end($pair) $x2
    set pair_ring($pair) [list $px $py [expr {$x_first + ($columns - 1) * $lvt_pitch + 3.4}] [expr {$y_pair + 3.6}]]
    tap_ring nwell {*}$pair_ring($pair)
    nwell_of_ring $well {*}$pair_ring($pair)
    via1 $px $y_pair_bus($pair,$well)
}

# Pair buses. The quiet nets leave on the right, to the tracks of the well bias.
set x_well_tracks [expr {[lindex $pair_ring(first) 2] + 1.2}]
foreach net {vref w2 c g6 x w1 g4 split1 split2} {
    set track(well_$net) $x_well_tracks
    set x_well_tracks [expr {$x_well_tracks + $track_pitch}]
}
foreach {pair net x1 x2} [list \
    first  x     [expr {$x_pairs - 1.0}] $track(well_x) \
    first  c     $x_pairs      $track(well_c) \
    first  down1 $track(down1) [lindex $x_floor(first) end] \
    first  w1    $x_pairs      $track(well_w1) \
    second c     $x_pairs      $track(well_c) \
    second down2 $track(down2) [lindex $x_floor(second) end] \
    second vref  $track(vref)  $track(well_vref) \
    second w2    $x_pairs      $track(well_w2)] {
    bus $y_pair_bus($pair,$net) [expr {$x1 - 0.2}] [expr {$x2 + 0.2}]
}
foreach {pair net} {first x first c first w1 second c second w2 second vref} {
    track_point $track(well_$net) $y_pair_bus($pair,$net)
}
foreach {pair net} {first down1 second down2} {
    via2 $track($net) $y_pair_bus($pair,$net)
}

# x climbs clear of the sink buses before it turns left to its track
set y_x_link [expr {$y_pair_bus(first,x) + 5.3}]
set x_x_link [expr {$x_pairs - 1.0}]
via2 $x_x_link $y_pair_bus(first,x)
vwire m3 $x_x_link [expr {$y_pair_bus(first,x) - 0.3}] [expr {$y_x_link + 0.3}] $track_width
via2 $x_x_link $y_x_link
bus $y_x_link [expr {$track(x) - 0.2}] [expr {$x_x_link + 0.2}]
via2 $track(x) $y_x_link
foreach {pair gate} {first g4 second g6} {
    set y $y_pair_line($pair)
    via1 [expr {$x_gate_end($pair) - 0.3}] $y
    bus $y [expr {$x_gate_end($pair) - 0.5}] [expr {$track(well_$gate) + 0.2}]
    track_point $track(well_$gate) $y
}

# WELL BIAS
# Both copies sit in a column right of the lvt pairs: the split pairs at the bottom,
# next to the quiet nets they sense, then the PMOS rows. The quiet nets keep to
# tracks on the left of the column, and the lines that follow the supply (sense,
# pgate, pcas) to tracks on the right.
set x_column [expr {$x_well_tracks + 1.0}]
set track(well_vg1) [expr {$x_pairs - 0.6}]
set track(well_ve) [expr {$x_pairs + 0.4}]
set narrow [device nfet_01v8 $split_narrow topc 1 botc 0]
set wide [device nfet_01v8 $split_wide topc 1 botc 0]
set sense_p [device pfet_01v8 $sense_unit topc 1 botc 0]
set copy_p [device pfet_01v8 $mirror_unit topc 1 botc 0]
set copy_c [device pfet_01v8 $cascode_unit topc 1 botc 0]
# right of the column's rows and of the lower start-up row, which is the wider
set x_supply_tracks [expr {max($x_column + 50.0, $x_pairs + 179.0)}]
foreach net {sense1 sense2 vss pcas vdd pgate} {
    set track(right_$net) $x_supply_tracks
    set x_supply_tracks [expr {$x_supply_tracks + $track_pitch}]
}
proc column_tracks {nets} {
    global track
    set tracks {}
    foreach net $nets {
        foreach side {well right} {
            if {[info exists track(${side}_$net)]} { dict set tracks $net $track(${side}_$net) }
        }
    }
    return $tracks
}
set column_nets {c g6 w2 x g4 w1 split1 split2 sense1 sense2 pgate pcas vss vdd}

# A row inside tap rings, one a well segment, each tied on its right to the vss
# (p-tap) or vdd (n-well) track. kind is that of a row without segments. own gives
# tracks of the row's own in place of the column's. Returns the row's buses and rings.
proc ringed_row {kind x y items below above {own {}}} {
    global column_nets track
    set row [device_row [expr {$x + 1.0}] [expr {$y + 1.0 + 0.7 * [llength $below]}] \
        $items $below $above [dict merge [column_tracks $column_nets] $own]]
    lassign [dict get $row box] x1 y1 x2 y2
    set rings {}
    foreach segment [dict get $row segments] {
        lassign $segment segment_kind a b
        if {$segment_kind eq "none"} { set segment_kind $kind }
        set ring [list [expr {$a - 1.0}] [expr {$y1 - 0.6}] [expr {$b + 1.0}] [expr {$y2 + 0.6}]]
        lappend rings $segment_kind $ring
        switch $segment_kind {
            nwell { tap_ring nwell {*}$ring; nwell_of_ring vdd {*}$ring; set tie vdd; set y_tie [lindex $ring 3] }
            ptap { tap_ring ptap {*}$ring; set tie vss; set y_tie [lindex $ring 1] }
            pwell { tap_ring ptap {*}$ring; set tie "" }
        }
        if {$tie ne ""} {
            via1 [lindex $ring 2] $y_tie
            bus $y_tie [lindex $ring 2] [expr {$track(right_$tie) + 0.2}]
            track_point $track(right_$tie) $y_tie
        }
    }
    dict set row rings $rings
    dict set row ring [list [expr {$x1 - 1.0}] [expr {$y1 - 0.6}] [expr {$x2 + 1.0}] [expr {$y2 + 0.6}]]
    return $row
}

set y_column 5.0
set pgate_shields {}
foreach {copy src gate} {2 c g6 1 x g4} {
    set items [list [list mf_$copy $narrow vdd $src split$copy]]
    foreach k {1 2 3 4} { lappend items [list ms_${copy}_$k $wide sense$copy $gate split$copy] }
    set row [ringed_row ptap $x_column $y_column $items [list split$copy sense$copy vdd] [list $src $gate]]
    set y_column [expr {[lindex [dict get $row ring] 3] + 1.5}]
}
foreach {copy well} {2 w2 1 w1} {
    set items [list \
        [list mup_$copy $sense_p $well sense$copy vdd] \
        [list mminc_$copy $copy_c $well pcas min$copy] \
        [list mmin_$copy $copy_p min$copy pgate vdd] \
        [list msensed_$copy $sense_p sense$copy sense$copy vdd]]
    set row [ringed_row nwell $x_column $y_column $items \
        [list $well min$copy sense$copy vdd] [list pgate sense$copy pcas]]
    set y_column [expr {[lindex [dict get $row ring] 3] + 1.8}]
    lappend pgate_shields [lindex [dict get $row ring] 2] [expr {[dict get $row upper pgate] - $bus_pitch}]
}

# START-UP
# Two rows over the deep n-well, under the pgate, pcas and vdd lines. The lower row
# holds the chain detectors, the lift and the pull-downs, next to the quiet nets they
# watch (x, vref, g4 and g6 come up the tracks left of the well bias column, ve and
# vg1 along the top of the deep n-well), and the replica of M3 in a p-well of its
# own at vg1. The upper row holds the dead-core reference, the sense, the kicks and
# the lag detector with its boost. In each channel a vss bus keeps the quiet nets
# apart from those that follow the supply.
# fire is kept short: every femtofarad from fire to ground takes from the lift that
# Cfire gives it on the supply ramp, and 8 fF of it held the start-up of the first
# drawing past 4 ms at slow_cold.
proc fet {type w l} {
    global fets
    if {![info exists fets($type,$w,$l)]} {
        set fets($type,$w,$l) [device $type [list w $w l $l] topc 1 botc 0]
    }
    return $fets($type,$w,$l)
}
proc units {name count cell drain gate source} {
    set items {}
    for {set k 1} {$k <= $count} {incr k} { lappend items [list ${name}_$k $cell $drain $gate $source] }
    return $items
}
set x_startup [expr {$x_pairs + 4.0}]
lappend column_nets ve vg1 vref
set quarter [fet nfet_01v8 5 1]

# Lower row: replica in its p-well, then NMOS, then PMOS
set items [list {segment pwell}]
lappend items {*}[units mrep 4 $quarter ve ve xrep]
lappend items {segment ptap 7.0}
foreach {name w l drain gate source} {
    mrepbias 0.5 20 xrep vg1 vss
    mlowr 1 2 low xrep lowtail
    mlowx 4 2 lowdiode x lowtail
    mlowtail 3 8 lowtail vg1 vss
    mhighx 1 2 high x hightail
    mhighr 4 2 highdiode xrep hightail
    mhightail 6 8 hightail vg1 vss
    mliftlim 3 1 liftlim vg1 vss
    mliftsw 1 1 liftgate lift liftlim
    mliftn 1.5 1 lift vg1 vss
    mpulln 0.42 8 pull pull vss
    mpullhold 6 2 pull vg1 vss
    mpullw1lim 4 1 pullw1lim vg1 vss
    mpullw1 0.42 2 w1 pull pullw1lim
    mpullw2 0.42 2 w2 pull pullw2lim
    mpullw2lim 4 1 pullw2lim vg1 vss
    mpullreflim 4 1 pullreflim vg1 vss
    mpullref 0.42 2 vref pull pullreflim
    mpullg4 0.42 2 g4 pull pullg4lim
} { lappend items [list $name [fet nfet_01v8 $w $l] $drain $gate $source] }
lappend items {*}[units mpullg4lim 4 $quarter pullg4lim vg1 vss]
lappend items [list mpullg6 [fet nfet_01v8 0.42 2] g6 pull pullg6lim]
lappend items {*}[units mpullg6lim 4 $quarter pullg6lim vg1 vss]
lappend items {segment nwell}
foreach {name w l drain gate source} {
    mlowload_1 1 2 lowdiode lowdiode vdd
    mlowload_2 1 2 low lowdiode vdd
    mlowclamp 0.42 4 low low vdd
    mliftp 2 0.5 lift low vdd
    mliftin 1 4 liftgate liftgate vdd
    mliftout 1 4 x liftgate vdd
    mhighload_1 1 2 highdiode highdiode vdd
    mhighload_2 1 2 high highdiode vdd
    mhighclamp 0.42 4 high high vdd
    mpullp 4 0.5 pull high vdd
} { lappend items [list $name [fet pfet_01v8 $w $l] $drain $gate $source] }
set y_lower_row [expr {$dnwell_top + 8.4}]
set row [ringed_row ptap $x_startup $y_lower_row $items \
    {ve xrep lowtail hightail liftlim pullw1lim pullw2lim pullreflim pullg4lim pullg6lim \
     x vref g4 g6 w1 w2 | vss | \
     low lowdiode high highdiode lift liftgate pull vdd} \
    {vg1 x xrep | vss | lowdiode low highdiode high lift liftgate pull}]
set lower_row $row
if {[lindex [dict get $row ring] 2] > $track(right_sense1) - 1.5} {
    error "the lower start-up row reaches the tracks of the right column"
}

# The replica's p-well ring is tied where the vg1 bus crosses it, and its deep n-well
# ring where the ve bus does.
lassign [dict get $row rings] kind pwell_box
tap_ring dnwell {*}[grow $pwell_box 1.8]
via1 [lindex $pwell_box 0] [dict get $row upper vg1]
via1 [expr {[lindex $pwell_box 0] - 1.83}] [dict get $row lower ve]
set replica_dnwell [grow $pwell_box 1.8]
well "deep n-well" ve {*}$replica_dnwell
well n-well ve {*}[grow $replica_dnwell 0.4] [grow $replica_dnwell -1.03]
well p-well vg1 {*}[grow $replica_dnwell -1.03]

# Upper row: NMOS, then PMOS
set items [list {segment ptap}]
lappend items {*}[units mboostlim 12 $quarter boostlim vg1 vss]
foreach {name w l drain gate source} {
    mboost 0.42 4 pgate boost boostlim
    mlagn 6 1 boost vg1 vss
    mlagsense 6 8 lag vg1 vss
    mkickc 0.42 1 pcas fire vss
    mkick 0.42 1 pgate fire ve
    msense 6 8 fire vg1 vss
    msensex 0.42 8 fire x sensex
    msensexe 1 1 sensex ve vss
} { lappend items [list $name [fet nfet_01v8 $w $l] $drain $gate $source] }
lappend items {*}[units mleak 4 $quarter leak vss vss]
lappend items {segment nwell}
foreach {name w l drain gate source} {
    mleakin 1 1 leak leak vdd
    mleakout 1 1 fire leak vdd
    mlagcopy_1 2 2.5 lag pgate_lag vdd
    mlagcopy_3 2 2.5 lag pgate_lag laghalf
    mlagcopy_2 2 2.5 laghalf pgate_lag vdd
    mlagp 1 1 boost lag vdd
} { lappend items [list $name [fet pfet_01v8 $w $l] $drain $gate $source] }
# The drains on pgate and pcas in this row climb to their lines at its left end, so
# that less of them lies over the substrate. The gates of the lag copies (pgate_lag,
# the same net) take the right track, over the vdd plane right of the row.
set track(right_pgate_lag) $track(right_pgate)
lappend column_nets pgate_lag
set x_riser(pgate) [expr {$x_startup - 1.2}]
set x_riser(pcas) [expr {$x_startup - 2.2}]
set row [ringed_row ptap $x_startup [expr {[lindex [dict get $lower_row ring] 3] + 1.8}] $items \
    {fire leak boostlim laghalf sensex ve | vss | lag boost | pgate | vdd | pcas} \
    {fire vg1 x ve | vss | boost lag leak pgate_lag} [array get x_riser]]
set upper_row $row
lappend pgate_shields [lindex [dict get $row ring] 2] [expr {[dict get $row upper pgate_lag] - $bus_pitch}]

# Cfire over the upper row, where fire is, with the bottom plate dropped onto the
# fire bus and the top plate up to the vdd line
lassign [dict get $row box] x1 y1 x2 y2
set x_fire [expr {[term_x msense d] + 0.6}]
set y_cfire [expr {[lindex [dict get $row ring] 3] + 5.0}]
set fire_plate [capacitor $cap_fire cfire $x_fire $y_cfire]
set x_fire_drop [expr {[term_x msense d] - 1.5}]
vwire m3 $x_fire_drop [expr {[dict get $row upper fire] - 0.3}] [expr {[lindex $fire_plate 1] + 1.0}] 0.6
via2 $x_fire_drop [dict get $row upper fire]
set y_startup_top [expr {[lindex $fire_plate 3] + 2.0}]

# CAPACITORS
# VE and VG1 over the sink array, bottom plates joined over the vss bus between them
set y_caps [expr {([lindex $sink_ring 1] + [lindex $sink_ring 3]) / 2.0}]
set ve_plate [capacitor $cap_ve cve 16.5 $y_caps]
set vg1_plate [capacitor $cap_vg1 cvg1 [expr {16.5 + 25.5}] $y_caps 1]
set x_gap [expr {16.5 + 12.75}]
hwire m3 $y_sink_bus(vss) [expr {$x_gap - 1.2}] [expr {$x_gap + 1.2}] 1.0
via2 $x_gap $y_sink_bus(vss)
hwire m4 $y_sink_bus(ve) 2.5 [expr {[lindex $ve_plate 0] + 1.0}] 0.6
via_stack 2.8 $y_sink_bus(ve) {via2 via3}
set x_vg1_tab [expr {[lindex $vg1_plate 2] + 3.0}]
hwire m4 [expr {$y_vg1_line(0) - 2.0}] [expr {[lindex $vg1_plate 2] - 1.0}] [expr {$x_vg1_tab + 0.3}] 0.6
vwire m4 $x_vg1_tab [expr {$y_vg1_line(0) - 2.3}] $y_vg1_line(0) 0.6
via_stack $x_vg1_tab $y_vg1_line(0)

# g4 and g6 over the lvt pairs, each top plate dropped onto its gate line outside the
# plate, the bottom plates joined and led down to the vss line under the pairs
set y_gcaps 11.0
set x_g4 [expr {$x_pairs + 11.0}]
set g4_plate [capacitor $cap_g4 cg4 $x_g4 $y_gcaps]
set g6_plate [capacitor $cap_g6 cg6 [expr {$x_g4 + 18.5}] $y_gcaps 1]
set x_g4_tab [expr {$x_pairs + 1.5}]
hwire m4 [lindex $g4_plate 3] [expr {$x_g4_tab - 0.3}] [expr {[lindex $g4_plate 0] + 1.0}] 0.6
vwire m4 $x_g4_tab [expr {[lindex $g4_plate 3] - 0.3}] [expr {$y_pair_line(first) + 0.3}] 0.6
via_stack $x_g4_tab $y_pair_line(first) {via2 via3}
set x_g6_tab [expr {[lindex $g6_plate 2] + 4.0}]
hwire m4 $y_pair_line(second) [expr {[lindex $g6_plate 2] - 1.0}] [expr {$x_g6_tab + 0.3}] 0.6
via_stack $x_g6_tab $y_pair_line(second)
set y_vss_line 0.8
set x_gap [expr {$x_g4 + 9.25}]
hwire m4 $y_gcaps [expr {$x_gap - 1.2}] [expr {$x_gap + 1.2}] 0.6
vwire m4 $x_gap [expr {$y_vss_line - 0.3}] [expr {$y_gcaps + 0.3}] 0.6
via_stack $x_gap $y_vss_line {via2 via3}

# LINKS
# vss line under the pairs from the sink ring to the column
set x_vss_drop [expr {[lindex $sink_ring 2] - 1.0}]
vwire m1 $x_vss_drop [expr {$y_vss_line - 0.2}] [lindex $sink_ring 1] 0.4
via1 $x_vss_drop $y_vss_line
bus $y_vss_line [expr {$x_vss_drop - 0.2}] [expr {$track(right_vss) + 0.2}]
track_point $track(right_vss) $y_vss_line

# The vdd line runs over the start-up, above the pgate and pcas lines, and reaches
# the mirror's ring by a riser.
set y_supply [expr {max([highest $mirror_buses pgate] + 2.0, $y_startup_top)}]
set y_vdd_line [expr {$y_supply + 3 * $bus_pitch + 0.3}]
set x_vdd_riser [expr {[lindex $mirror_ring 2] - 1.0}]
via_stack $x_vdd_riser [lindex $mirror_ring 3] {via1 via2}
vwire m3 $x_vdd_riser [lindex $mirror_ring 3] [expr {$y_vdd_line + 0.3}] 0.6
via2 $x_vdd_riser $y_vdd_line
bus $y_vdd_line [expr {$x_vdd_riser - 0.3}] [expr {$track(right_vdd) + 0.2}]
track_point $track(right_vdd) $y_vdd_line
lassign $fire_plate x1 y1 x2 y2
set x_vdd_tab [expr {$x1 + 1.0}]
vwire m4 $x_vdd_tab [expr {$y2 - 1.0}] [expr {$y_vdd_line + 0.3}] 0.6
via_stack $x_vdd_tab $y_vdd_line {via2 via3}

# Sink buses onto their tracks
foreach net {g4 g6 down1 down2 split1 split2 pcas pgate} {
    via2 $track($net) $y_sink_bus($net)
}
via2 $track(ve_pair) $y_sink_bus(ve)
trunk g4 $y_sink_bus(g4) $y_pair_line(first)
trunk g6 $y_sink_bus(g6) $y_pair_link(second)
trunk down1 $y_sink_bus(down1) $y_pair_bus(first,down1)
trunk down2 $y_sink_bus(down2) $y_pair_bus(second,down2)

# split lines from the tails up into the gap under the deep n-well, then right
set y_split [expr {$dy - 2.6}]
foreach net {split1 split2} {
    trunk $net $y_sink_bus($net) $y_split
    bus $y_split [expr {$track($net) - 0.2}] [expr {$track(well_$net) + 0.2}]
    via2 $track($net) $y_split
    track_point $track(well_$net) $y_split
    set y_split [expr {$y_split + $bus_pitch}]
}

# ve and vref come down from the mirror on metal 4 over a vss plane on metal 3, which
# shields them from every bus of the mirror and of the sinks that they pass. With
# this plane and the channel shields at vdd, 56 and 48 fF lay between the supply
# and ve and vref.
set shield_bottom [expr {$y_sink_bus(g4) - 0.8}]
set shield_top [expr {[highest $mirror_buses vdd_tie] + 0.6}]
# The plane reaches back over the edge of the mirror, where the vss buses of the
# channels meet it clear of the holes for ve and vref.
rect m3 [expr {[lindex $mirror_ring 2] - 2.5}] [lindex $mirror_ring 1] $shield_left $shield_top
rect m3 $shield_left $shield_bottom $shield_right $shield_top
set holes [list ve $y_sink_bus(ve)]
foreach {net y} $mirror_buses {
    if {$net in {ve vref}} { lappend holes $net $y }
}
foreach {net y} $holes {
    unpaint m3 [expr {$track($net) - 0.75}] [expr {$y - 0.75}] [expr {$track($net) + 0.75}] [expr {$y + 0.75}]
}
foreach {net y} $holes { via_stack $track($net) $y {via2 via3} }
via2 [expr {$shield_right - 0.3}] $y_sink_bus(vss)
trunk ve $y_sink_bus(ve) [highest $mirror_buses ve] m4
via_stack $track(vref) $y_pair_bus(second,vref) {via2 via3}
trunk vref $y_pair_bus(second,vref) [highest $mirror_buses vref] m4

# vg1, x and the pair's ve on the right of the vss shield track. vg1 and ve go on over
# the deep n-well to the start-up, clear of the supply-following lines above them.
set y_quiet [expr {$dnwell_top + 2.0}]
trunk vg1 $y_vg1_line(1) $y_quiet
bus $y_quiet [expr {$track(vg1) - 0.2}] [expr {$track(well_vg1) + 0.2}]
via2 $track(vg1) $y_quiet
track_point $track(well_vg1) $y_quiet
trunk x $y_x_link [highest [concat $channel_bus(0) $channel_bus(2)] x]
trunk ve_pair $y_sink_bus(ve) [expr {$y_quiet + $bus_pitch}]
bus [expr {$y_quiet + $bus_pitch}] [expr {$track(ve_pair) - 0.2}] [expr {$track(well_ve) + 0.2}]
via2 $track(ve_pair) [expr {$y_quiet + $bus_pitch}]
track_point $track(well_ve) [expr {$y_quiet + $bus_pitch}]

# pgate and pcas leave the top of the mirror's tracks for the start-up and the right
# column
# A vdd line runs between them, fed by a vdd track between their tracks, since
# the capacitance between pgate and pcas slows the start-up more than either one's
# to the supply: without its 79 fF the extracted start-up error at slow_cold fell
# from 7.4 to 4.7 %.
set y_pgate_line $y_supply
set y_between [expr {$y_supply + $bus_pitch}]
foreach net {pgate pcas} {
    trunk $net $y_sink_bus($net) $y_supply
    bus $y_supply [expr {$track($net) - 0.2}] [expr {$track(right_$net) + 0.2}]
    via2 $track($net) $y_supply
    track_point $track(right_$net) $y_supply
    track_point $x_riser($net) $y_supply
    set y_supply [expr {$y_supply + 2 * $bus_pitch}]
}
bus $y_between [expr {$track(vdd_between) - 0.2}] [expr {$track(right_pgate) + 0.2}]
via2 $track(vdd_between) $y_between
set y_between_foot [expr {[lindex $sink_ring 3] + 2.0}]
via_stack $track(vdd_between) $y_between_foot {via1 via2}
trunk vdd_between $y_between_foot $y_between
via_stack $track(vdd_beside) $y_between_foot {via1 via2}
trunk vdd_beside $y_between_foot [expr {$y_pgate_line - $bus_pitch}]
via2 $track(vdd_beside) [expr {$y_pgate_line - $bus_pitch}]
bus $y_sink_bus(vss) [expr {$x_sink_end - 0.3}] [expr {$track(vss_shield) + 0.2}]
via2 $track(vss_shield) $y_sink_bus(vss)
trunk vss_shield $y_sink_bus(vss) [highest $mirror_buses pgate]

# Outside the mirror's n-well, pgate and pcas run over metal 1 at vdd: under the
# buses and tracks beside the mirror, along their lines over the start-up, right of
# its upper row and under the tracks of the right column. Their wiring
# capacitance then goes to the supply they follow. Over the substrate, 48 fF from
# pgate to ground cost 5 dB of supply rejection at tt.
# vdd beside pgate outside the mirror: a bus under its line over the start-up, a
# track right of its right track, and a bus beside each of its buses from the well
# bias rows and the lag copies
set track(right_shield) [expr {$track(right_pgate) + $track_pitch}]
set x_plane_right [expr {$track(right_shield) + 0.6}]
bus [expr {$y_pgate_line - $bus_pitch}] [expr {$track(vdd_beside) - 0.2}] [expr {$track(right_shield) + 0.2}]
foreach {x2 y} $pgate_shields {
    bus $y [expr {$x2 + 0.5}] [expr {$track(right_shield) + 0.2}]
    track_point $track(right_shield) $y
}
track_point $track(right_shield) [expr {$y_pgate_line - $bus_pitch}]
set y_plane_top [expr {$y_vdd_line + 0.4}]
rect m1 [expr {$track(pgate) - 0.5}] [expr {$y_pgate_line - 2.0}] $x_plane_right $y_plane_top
lassign [dict get $upper_row ring] x1 y1 x2 y2
rect m1 [expr {$x2 + 1.0}] $y1 $x_plane_right $y_plane_top
rect m1 [expr {$track(right_sense1) - 0.6}] [expr {$y_vss_line + 0.6}] $x_plane_right $y_plane_top
rect m1 [expr {[lindex $mirror_ring 2] + 0.6}] [expr {[lindex $sink_ring 3] + 1.0}] [expr {$track(pcas) + 0.5}] $y_plane_top
for {set x [expr {$track(pgate) + 2.0}]} {$x < $x_plane_right - 1.0} {set x [expr {$x + 10.0}]} {
    via1 $x $y_vdd_line
    via1 $x $y_between
    via1 $x [expr {$y_pgate_line - $bus_pitch}]
}
draw_tracks

# PORTS
# Labels on metal in this cell, in the order of the schematic's ports
proc port_on {net layer x y} {
    pin $net $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] 1
}
port_on vdd m1 [expr {[lindex $mirror_ring 0] + 10.0}] [lindex $mirror_ring 3]
port_on vss m1 [expr {[lindex $sink_ring 0] + 10.0}] [lindex $sink_ring 1]
port_on vref m4 $track(vref) 26.0
port_on ve m4 $track(ve) 26.0
port_on vg1 m3 $track(vg1) 26.0
port_on icopy m3 $track(icopy) [lowest $mirror_buses icopy]

# OUTPUT
load nestar_ref
select top cell
lassign [lmap v [box values] {um $v}] x1 y1 x2 y2
puts [format "nestar_ref: %.2f x %.2f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]

# Well junctions, which Magic extracts only as capacitance: area in um2 and outer
# perimeter in um of each well, with the net it sits on. The n-well band around the
# deep n-well is listed without the p-well that it encloses.
set listing [open nestar_ref_wells.txt w]
puts $listing [format "%-12s %-6s %10s %10s" well net area_um2 perimeter_um]
foreach entry $wells {
    lassign $entry kind net x1 y1 x2 y2 hole
    set area [expr {($x2 - $x1) * ($y2 - $y1)}]
    if {$hole ne ""} {
        lassign $hole a1 b1 a2 b2
        set area [expr {$area - ($a2 - $a1) * ($b2 - $b1)}]
    }
    puts $listing [format "%-12s %-6s %10.2f %10.2f" [string map {" " _} $kind] $net \
        $area [expr {2.0 * ($x2 - $x1 + $y2 - $y1)}]]
}
close $listing
gds write nestar_ref.gds
quit -noprompt
