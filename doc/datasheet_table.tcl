#!/usr/bin/env tclsh
# Usage: tclsh doc/datasheet_table.tcl -run NAME ?-spec FOLDER? ?-config FILE? ?-pending FILE? ?-into FILE?
# Prints the electrical table of the datasheet from one signoff run: the figures from
# FOLDER/values.csv, the verdict of each row from FOLDER/table.md, and the limits from
# the configuration and the files it includes. With -into, the table replaces the text
# between the two marker lines of FILE instead. Run from the project root.

set datasheet_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $datasheet_root bench figures.tcl]

namespace eval datasheet {
    variable typical_corner tt
    variable begin_marker "<!-- electrical table, written by make datasheet_table -->"
    variable end_marker "<!-- end of electrical table -->"
    # Pending reasons are cut to their first clause, and to this many words.
    variable reason_words 24
}

# CONFIGURATION

# The subset of TOML that the configurations use: [[spec]] and [[corner]] tables of
# strings, numbers, booleans, one-line inline tables and arrays, and includes.
proc datasheet::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> string]} {
        return [string map {\\\" \" \\\\ \\} $string]
    }
    if {[regexp {^(true|false)\s*(#.*)?$} $text -> flag]} { return $flag }
    if {[regexp {^([-+0-9.eE]+)\s*(#.*)?$} $text -> number] && [string is double -strict $number]} {
        return $number
    }
    if {[regexp {^\[(.*)\]\s*(#.*)?$} $text -> items]} {
        set list {}
        foreach item [split $items ,] {
            set item [string trim $item]
            if {$item eq ""} continue
            lappend list [toml_value $item $where]
        }
        return $list
    }
    if {[regexp {^\{.*\}\s*(#.*)?$} $text]} { return $text }
    error "$where: cannot read value '$text'"
}

# Returns a dict with the lists spec (one dict a row, in file order, each with its
# source file under "file"), corner (names), drawn (cells with a layout) and name
# (the configuration's, which prefixes its pending keys), following includes first.
proc datasheet::read_config {path {seen {}}} {
    if {![file readable $path]} { error "missing configuration $path" }
    if {$path in $seen} { error "$path includes itself" }
    lappend seen $path
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set specs {}
    set corners {}
    set drawn {}
    set includes {}
    set name [file rootname [file tail $path]]
    set section top
    set current {}
    set pending_array ""
    set number 0
    foreach line [concat $lines [list {[[end]]}]] {
        incr number
        set where "$path line $number"
        set trimmed [string trim $line]

        # other sections may hold arrays over several lines
        if {$pending_array ne ""} {
            append pending_array " " $trimmed
            if {[string first "\]" $trimmed] >= 0} { set pending_array "" }
            continue
        }
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} continue

        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?\s*(#.*)?$} $trimmed -> header]} {
            if {$section eq "spec"} { lappend specs $current }
            if {$section in {corner cell}} {
                if {![dict exists $current name]} { error "$where: $section without a name" }
            }
            if {$section eq "corner"} { lappend corners [dict get $current name] }
            if {$section eq "cell" && [dict exists $current layout]} { lappend drawn [dict get $current name] }
            set section [expr {$header in {spec corner cell} && [string match {\[\[*} $trimmed] ? $header : "other"}]
            set current [dict create file $path]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $trimmed -> key text]} {
            if {$section in {spec corner cell}} { error "$where: garbled line '$trimmed'" }
            continue
        }
        if {$section eq "other" || ($section eq "top" && $key ni {include name})} {
            if {[string index [string trim $text] 0] eq "\[" && [string first "\]" $text] < 0} {
                set pending_array $text
            }
            continue
        }
        set value [toml_value $text $where]
        if {$section eq "top" && $key eq "name"} {
            set name $value
        } elseif {$section eq "top"} {
            lappend includes $value
        } else {
            dict set current $key $value
        }
    }
    if {$pending_array ne ""} { error "$path: array not closed" }

    set included_specs {}
    foreach include $includes {
        set inner [read_config $include $seen]
        lappend included_specs {*}[dict get $inner spec]
        lappend corners {*}[dict get $inner corner]
        lappend drawn {*}[dict get $inner drawn]
    }
    set specs [concat $included_specs $specs]
    foreach spec $specs {
        foreach key {name figure} {
            if {![dict exists $spec $key]} { error "[dict get $spec file]: a row has no $key" }
        }
        if {![dict exists $spec min] && ![dict exists $spec max]} {
            error "[dict get $spec file]: row [dict get $spec name] has no limit"
        }
    }
    return [dict create spec $specs corner $corners drawn $drawn name $name]
}

# SIGNOFF OUTPUT

# One CSV line with double-quoted fields.
proc datasheet::csv_fields {line where} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line [expr {$i + 1}]] eq "\""} {
                    append field "\""
                    incr i
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            if {$field ne ""} { error "$where: quote inside a field" }
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} { error "$where: quote not closed" }
    lappend fields $field
    return $fields
}

# Returns a dict from row name to its list of {value where unit netlist}.
proc datasheet::read_values {path corners} {
    if {![file readable $path]} { error "missing file $path" }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "$path: header is not row,where,value,unit,netlist"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} continue
        set fields [csv_fields $line "$path line $number"]
        if {[llength $fields] != 5} { error "$path line $number: [llength $fields] fields, not 5" }
        lassign $fields row where value unit netlist
        set value [figures::number $value "$path line $number"]
        set corner [lindex [split $where " ,"] 0]
        if {$corner ni $corners} { error "$path line $number: unknown corner '$corner'" }
        dict lappend values $row [list $value $where $unit $netlist]
    }
    return $values
}

# Returns a dict from the Row text of table.md to its Status text.
proc datasheet::read_verdicts {path} {
    if {![file readable $path]} { error "missing file $path" }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [lindex $lines 0]
    if {![string match "| Row |*| Status |" [string trim $header]]} { error "$path: not a signoff table" }
    set verdicts [dict create]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [split [string trim $line] |]
        if {[llength $cells] != 10} { error "$path line $number: garbled row" }
        dict set verdicts [string trim [lindex $cells 1]] [string trim [lindex $cells 8]]
    }
    return $verdicts
}

# Returns a dict from pending key to reason.
proc datasheet::read_pending {path} {
    if {![file readable $path]} { error "missing file $path" }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set reasons [dict create]
    foreach line $lines {
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S+)\s+(.+)$} $line -> key reason]} { error "$path: garbled line '$line'" }
        dict set reasons $key [string trim $reason]
    }
    return $reasons
}

# FIGURES OF A ROW

# How far a value lies inside the row's limits; the least is the worst.
proc datasheet::margin {spec value} {
    set margin {}
    if {[dict exists $spec max]} { set margin [expr {[dict get $spec max] - $value}] }
    if {[dict exists $spec min]} {
        set low [expr {$value - [dict get $spec min]}]
        if {$margin eq "" || $low < $margin} { set margin $low }
    }
    return $margin
}

# Least, typical and greatest value of a row, each as {value where}. The typical one
# is the value at the typical corner, or the worst of several there (selections,
# dwells or samples); it is empty when the run has none there.
proc datasheet::summary {spec records} {
    variable typical_corner
    if {[llength $records] == 0} { error "row [dict get $spec name] has no values" }
    set least {}
    set greatest {}
    set typical {}
    set count 0
    foreach record $records {
        lassign $record value where
        if {$least eq "" || $value < [lindex $least 0]} { set least [list $value $where] }
        if {$greatest eq "" || $value > [lindex $greatest 0]} { set greatest [list $value $where] }
        if {[lindex [split $where " ,"] 0] ne $typical_corner} continue
        incr count
        if {$typical eq "" || [margin $spec $value] < [margin $spec [lindex $typical 0]]} {
            set typical [list $value $where]
        }
    }
    return [dict create least $least typical $typical greatest $greatest typical_count $count]
}

# A value that figures.tcl prints for a dead or unsettled run is no figure.
proc datasheet::placeholder {spec value} {
    set name [lindex [split [dict get $spec figure] .] end]
    if {![dict exists $figures::failing $name]} { return 0 }
    expr {$value == [dict get $figures::failing $name]}
}

# OUTPUT

proc datasheet::number_text {value} {
    set text [format %.4g $value]
    if {[string match *e* $text]} { return $text }
    if {[string first . $text] >= 0} { set text [string trimright [string trimright $text 0] .] }
    if {$text eq "-0"} { set text 0 }
    return $text
}

proc datasheet::cell {spec pair {with_where 1}} {
    if {$pair eq ""} { return "none at tt" }
    lassign $pair value where
    set where [string map {"," ""} $where]
    if {!$with_where} {
        if {[placeholder $spec $value]} { return "no figure" }
        return [number_text $value]
    }
    if {[placeholder $spec $value]} { return "no figure ($where)" }
    return "[number_text $value] ($where)"
}

proc datasheet::limit_text {spec} {
    set parts {}
    if {[dict exists $spec min]} { lappend parts "≥ [number_text [dict get $spec min]]" }
    if {[dict exists $spec max]} { lappend parts "≤ [number_text [dict get $spec max]]" }
    join $parts ", "
}

proc datasheet::status_text {spec verdict} {
    switch -glob -- $verdict {
        "met*" { set status met }
        "missed*" { set status "not met" }
        "not measured*" { set status "not measured" }
        default { error "row [dict get $spec name]: unknown verdict '$verdict'" }
    }
    if {[dict exists $spec stretch] && [dict get $spec stretch]} { append status " (stretch)" }
    return $status
}

proc datasheet::short_reason {reason} {
    variable reason_words
    set first [lindex [split $reason ";"] 0]
    regsub {\.\s.*$} $first "" first
    set words [regexp -all -inline {\S+} $first]
    set cut [expr {[llength $words] > $reason_words}]
    if {$cut} { set words [lrange $words 0 [expr {$reason_words - 1}]] }
    set text [string trimright [join $words " "] ".,:"]
    if {$cut} { append text " ..." }
    return $text
}

# Returns the Markdown text of the table.
proc datasheet::table {run spec_folder config_path pending_path} {
    set config [read_config $config_path]
    set corners [dict get $config corner]
    if {[llength $corners] == 0} { error "$config_path: no corners" }
    set values [read_values [file join $spec_folder values.csv] $corners]
    set verdicts [read_verdicts [file join $spec_folder table.md]]
    set reasons [read_pending $pending_path]
    set prefix [dict get $config name]

    set names {}
    foreach spec [dict get $config spec] { lappend names [dict get $spec name] }
    foreach row [dict keys $values] {
        if {$row ni $names} { error "values.csv: row '$row' is not in $config_path" }
    }

    set text "Figures of the $run, read from its spec/values.csv and spec/table.md by `make datasheet_table`."
    set drawn [dict get $config drawn]
    if {[llength $drawn] > 0} {
        append text " Simulated from the extracted layout: [join $drawn {, }]. Every other block is simulated from its schematic."
    }
    append text "\n"
    set notes {}
    set last_file ""
    foreach spec [dict get $config spec] {
        set name [dict get $spec name]
        if {[dict get $spec file] ne $last_file} {
            set last_file [dict get $spec file]
            set heading [expr {$last_file eq $config_path ? "Project rows" : "Specification rows"}]
            append text "\n$heading\n\n"
            append text "| Row | Figure | Min | Typ (tt) | Max | Unit | Limit | Netlist | Status |\n"
            append text "|---|---|---|---|---|---|---|---|---|\n"
        }
        set about [expr {[dict exists $spec about] ? [dict get $spec about] : $name}]
        if {![dict exists $verdicts $about]} { error "table.md: no row '$about'" }
        set status [status_text $spec [dict get $verdicts $about]]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        if {[dict exists $values $name]} {
            set records [dict get $values $name]
            set summary [summary $spec $records]
            set least [cell $spec [dict get $summary least]]
            set typical [cell $spec [dict get $summary typical] 0]
            if {[dict get $summary typical_count] > 1} { append typical " (worst)" }
            set greatest [cell $spec [dict get $summary greatest]]
            set netlists {}
            foreach record $records {
                lappend netlists [lindex $record 3]
            }
            set netlist [join [lsort -unique $netlists] ", "]
        } else {
            if {![string match "not measured*" $status]} { error "values.csv: no values for row $name, which table.md judges" }
            lassign {"" "" "" ""} least typical greatest netlist
        }
        if {![string match "met*" $status]} {
            set key "$prefix:spec:$name"
            if {[dict exists $reasons $key]} {
                set reason [short_reason [dict get $reasons $key]]
                if {![string match *... $reason]} { append reason . }
                lappend notes "`$name`: $reason"
            } else {
                lappend notes "`$name`: not listed in signoff/pending."
            }
        }
        append text "| `$name` | $about | $least | $typical | $greatest | $unit | [limit_text $spec] | $netlist | $status |\n"
    }
    if {[llength $notes] > 0} {
        append text "\nRows not met, with their reasons from signoff/pending, cut short:\n\n"
        foreach note $notes { append text "- $note\n" }
    }
    return $text
}

# Replaces the text between the marker lines of a file.
proc datasheet::splice {path text} {
    variable begin_marker
    variable end_marker
    if {![file readable $path]} { error "missing file $path" }
    set channel [open $path]
    set content [read $channel]
    close $channel
    set begin [string first $begin_marker $content]
    set end [string first $end_marker $content]
    if {$begin < 0 || $end < $begin} { error "$path: no marker lines for the electrical table" }
    set head [string range $content 0 [expr {$begin + [string length $begin_marker] - 1}]]
    set tail [string range $content $end end]
    set channel [open $path w]
    puts -nonewline $channel "$head\n$text\n$tail"
    close $channel
}

proc datasheet::main {arguments} {
    set options [dict create -spec build/signoff/nestar/spec -config signoff/nestar.toml \
        -pending signoff/pending -into ""]
    if {[llength $arguments] % 2 != 0} { error "options come in pairs" }
    foreach {key value} $arguments {
        if {$key ni {-run -spec -config -pending -into}} { error "unknown option $key" }
        dict set options $key $value
    }
    if {![dict exists $options -run] || [dict get $options -run] eq ""} {
        error "usage: datasheet_table.tcl -run NAME ?-spec FOLDER? ?-config FILE? ?-pending FILE? ?-into FILE?"
    }
    set text [table [dict get $options -run] [dict get $options -spec] [dict get $options -config] \
        [dict get $options -pending]]
    if {[dict get $options -into] eq ""} {
        puts -nonewline $text
    } else {
        splice [dict get $options -into] $text
    }
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet_table.tcl"} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet_table.tcl: $message"
        exit 1
    }
}
