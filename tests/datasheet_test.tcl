#!/usr/bin/env tclsh
# Known-answer tests of doc/datasheet_table.tcl. Exits non-zero on any failure.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root doc datasheet_table.tcl]

source [file join $root tests harness.tcl]

set cases tests/cases/datasheet
set config $cases/config/nestar.toml
set pending $cases/config/pending

proc table_of {folder} {
    datasheet::table "test run" $::cases/$folder $::config $::pending
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# SUMMARY OF ONE ROW
set upper [dict create name upper figure bench.value_mv max 5]
set lower [dict create name lower figure bench.value_deg min 45]
set window [dict create name window figure bench.vref_mv min 350 max 650]
set records {{0.011 tt} {0.171 fs_cold} {0.012 tt} {0.021 sf_hot}}
set summary [datasheet::summary $upper $records]
check least {[dict get $summary least] eq {0.011 tt}}
check greatest {[dict get $summary greatest] eq {0.171 fs_cold}}
check typical_worst_of_max {[dict get $summary typical] eq {0.012 tt}}
check reversed_order {[datasheet::summary $upper [lreverse $records]] eq $summary}
set records {{56.9 tt} {66.5 slow_cold} {52.1 tt} {59.7 tt}}
check typical_worst_of_min {[lindex [dict get [datasheet::summary $lower $records] typical] 0] == 52.1}
check typical_worst_of_min_reversed {[lindex [dict get [datasheet::summary $lower [lreverse $records]] typical] 0] == 52.1}
# The value nearest either end of a window is the worst.
set records {{600 tt} {640 tt} {380 tt}}
check typical_window {[lindex [dict get [datasheet::summary $window $records] typical] 0] == 640}
check typical_not_first_corner {[dict get [datasheet::summary $window {{583.7 slow_cold} {593.8 tt} {620.1 sf_hot}}] typical] eq {593.8 tt}}
check typical_with_condition {[dict get [datasheet::summary $upper {{83.7 {slow_cold vdd=1.8}} {23.4 {tt vdd=1.8}}}] typical] eq {23.4 {tt vdd=1.8}}}
check no_typical {[dict get [datasheet::summary $upper {{1.0 slow_cold}}] typical] eq ""}
check no_values {[raises {datasheet::summary $upper {}} "*no values*"]}

# PLACEHOLDERS OF A DEAD RUN
set tc [dict create name tc figure tc.tc_ppm max 60]
check placeholder_tc {[datasheet::placeholder $tc 99999.0]}
check placeholder_real {![datasheet::placeholder $tc 83.7]}
check placeholder_unknown_figure {![datasheet::placeholder $upper 99999.0]}

# TEXT
check number_text {[datasheet::number_text 593.816] eq "593.8" && [datasheet::number_text -47.4797] eq "-47.48"}
check limit_both {[datasheet::limit_text $window] eq "≥ 350, ≤ 650"}
check short_reason_clause {[datasheet::short_reason "unmet at two corners: 83.7 at slow_cold; more"] eq "unmet at two corners: 83.7 at slow_cold"}
check short_reason_cut {[string match "*..." [datasheet::short_reason [string repeat "word " 40]]]}
check unknown_verdict_text {[raises {datasheet::status_text $tc "passed"} "*unknown verdict*"]}

# WHOLE TABLES
set expected [read_text $cases/known/expected.md]
check known_table {[table_of known] eq $expected}
check reversed_table {[table_of reversed] eq $expected}
set text [table_of known]
check known_run_line {[string match "Figures of the test run, *" $text]}
check known_tc_row {[string first "| `tc` | Temperature coefficient, box method, 0 to 70 C at 1.8 V | 17.79 (fast_hot vdd=1.8) | 23.38 | no figure (fs_cold vdd=1.8) | ppm/C | ≤ 60 | schematic | not met |" $text] >= 0}
check known_reason {[string first "- `tc`: unmet at two corners, extracted: 83.7 ppm/C at slow_cold." $text] >= 0}

# Pending keys carry the configuration's name, which may differ from its file's.
set text [datasheet::table "test run" $cases/known $cases/named_config/nestar.toml $cases/named_config/pending]
check named_config {[string first "- `tc`: unmet at two corners" $text] >= 0}
set text [datasheet::table "test run" $cases/known $cases/named_config/nestar.toml $pending]
check named_config_wrong_prefix {[string first "- `tc`: not listed in signoff/pending." $text] >= 0}

# MISSING AND GARBLED INPUTS
check missing_values {[raises {table_of missing_values} "*missing file*values.csv*"]}
check missing_table {[raises {table_of missing_table} "*missing file*table.md*"]}
check garbled_value {[raises {table_of garbled_value} "*not a number*"]}
check bad_header {[raises {table_of bad_header} "*header*"]}
check unknown_corner {[raises {table_of unknown_corner} "*unknown corner 'typical'*"]}
check short_line {[raises {table_of short_line} "*4 fields*"]}
check unknown_row {[raises {table_of unknown_row} "*vref_extra*"]}
check missing_verdict {[raises {table_of missing_verdict} "*no row 'Temperature coefficient, box*"]}
check garbled_table {[raises {table_of garbled_table} "*garbled row*"]}
check unknown_verdict {[raises {table_of unknown_verdict} "*unknown verdict*"]}
check lost_row {[raises {table_of lost_row} "*no values for row itest_copy*"]}
check garbled_config {[raises {datasheet::table "test run" $cases/known $cases/garbled_config/nestar.toml $pending} "*garbled line 'max 5'*"]}
check missing_include {[raises {datasheet::table "test run" $cases/known $cases/missing_include/nestar.toml $pending} "*missing configuration*nolimits*"]}
check missing_pending {[raises {datasheet::table "test run" $cases/known $config $cases/nopending} "*missing file*"]}
check no_run_name {[raises {datasheet::main [list -spec $cases/known]} "usage:*"]}

# SPLICING INTO THE DATASHEET
set copy [file tempfile copy_path]
puts -nonewline $copy [read_text $cases/splice/with_markers.md]
close $copy
datasheet::main [list -run "test run" -spec $cases/known -config $config -pending $pending -into $copy_path]
set spliced [read_text $copy_path]
file delete $copy_path
check splice_table {[string first $expected $spliced] >= 0}
check splice_old_gone {[string first "old table" $spliced] < 0}
check splice_keeps_text {[string match "*Text before.*-->\nFigures of the test run*<!-- end of electrical table -->\n\nText after.\n" $spliced]}
check splice_no_markers {[raises {datasheet::splice $cases/splice/no_markers.md "table"} "*no marker lines*"]}

finish datasheet
