namespace eval flowfig {
    variable corners {slow fast}
    # Lines that each corner's timing report must hold, once each
    variable slack_keys {setup_slack hold_slack}
    variable count_keys {max_slew_violations max_capacitance_violations}
}

proc flowfig::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} { error "missing report $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc flowfig::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text] \
            || [string match -nocase *inf* $text]} {
        error "$what: '$text' is not a number"
    }
    return [expr {double($text)}]
}

proc flowfig::count {text what} {
    if {![string is integer -strict $text] || $text < 0} {
        error "$what: '$text' is not a count"
    }
    return [expr {int($text)}]
}

# TIMING REPORT OF ONE CORNER
proc flowfig::read_timing {path} {
    variable slack_keys
    variable count_keys
    set values [dict create]
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 2} { error "$path: garbled line '$line'" }
        lassign $line key value
        if {[dict exists $values $key]} { error "$path: $key given twice" }
        if {$key in $slack_keys} {
            dict set values $key [number $value "$path $key"]
        } elseif {$key in $count_keys} {
            dict set values $key [count $value "$path $key"]
        } else {
            error "$path: unknown line '$line'"
        }
    }
    foreach key [concat $slack_keys $count_keys] {
        if {![dict exists $values $key]} { error "$path: no $key" }
    }
    return $values
}

# ROUTING LOG
# The detailed router ends with its violation count, and the antenna check after it
# with its net and pin counts. The last of each is the routed design's.
proc flowfig::read_route_log {path} {
    set text [read_text $path]
    set patterns [dict create \
        drc {\[INFO DRT-0199\]\s+Number of violations = (\S+)\.} \
        antenna_nets {\[INFO ANT-0002\] Found (\S+) net violations\.} \
        antenna_pins {\[INFO ANT-0001\] Found (\S+) pin violations\.}]
    set values [dict create]
    dict for {key pattern} $patterns {
        set matches [regexp -all -inline -- $pattern $text]
        if {[llength $matches] == 0} { error "$path: no $key count" }
        dict set values $key [count [lindex $matches end] "$path $key"]
    }
    return $values
}

# The router's DRC report lists one entry a violation and is empty when clean.
proc flowfig::read_drc_report {path} {
    set text [read_text $path]
    set entries 0
    foreach line [split $text \n] {
        if {[regexp {^\s*violation type:} $line]} { incr entries }
    }
    if {$entries == 0 && [string trim $text] ne ""} {
        error "$path: not empty, but no violation entry read"
    }
    return $entries
}

# FIGURES
# Returns a dict with worst_slack_ns, violations and the parts they came from.
proc flowfig::figures {timing_reports route_log drc_report} {
    variable corners
    if {[llength $timing_reports] != [llength $corners]} {
        error "one timing report a corner is needed ($corners)"
    }
    set result [dict create]
    set worst ""
    set violations 0
    foreach corner $corners path $timing_reports {
        set timing [read_timing $path]
        dict for {key value} $timing {
            dict set result $corner.$key $value
            if {[string match *_slack $key]} {
                if {$worst eq "" || $value < $worst} { set worst $value }
            } else {
                incr violations $value
            }
        }
    }
    set route [read_route_log $route_log]
    set drc_entries [read_drc_report $drc_report]
    # The log and the report must tell the same count.
    if {$drc_entries != [dict get $route drc]} {
        error "$drc_report lists $drc_entries violations, $route_log [dict get $route drc]"
    }
    dict for {key value} $route {
        dict set result $key $value
        incr violations $value
    }
    dict set result worst_slack_ns $worst
    dict set result violations $violations
    return $result
}
