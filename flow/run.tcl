#!/usr/bin/env tclsh
# Usage: tclsh flow/run.tcl, from the project's root. Exits non-zero on any failure.

set root [file normalize [pwd]]
source [file join $root flow figures.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc run_logged {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        if {[file readable $log]} {
            set channel [open $log]
            set lines [split [string trimright [read $channel]] \n]
            close $channel
            puts stderr [join [lrange $lines end-20 end] \n]
        }
        fail "[lindex $args 0] failed, see $log"
    }
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# TOOLS
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on the PATH" }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
if {![file isfile $env(FLOW_HOME)/Makefile]} { fail "no stock flow in FLOW_HOME ($env(FLOW_HOME))" }

# The timing passes take the flow's own Liberty views from its configuration.
set config [read_file $root/flow/config.mk]
if {![regexp -line {^LIB_DIR\s*=\s*(\S+)\s*$} $config -> lib_dir]} { fail "no LIB_DIR in flow/config.mk" }
set lib_dir [string map [list {$(PDK_ROOT)} $env(PDK_ROOT)] $lib_dir]
set libs [dict create]
foreach corner $flowfig::corners {
    set key [string toupper $corner]_LIB_FILES
    if {![regexp -line "^export\\s+${key}\\s*=\\s*(\\S+)\\s*\$" $config -> lib]} {
        fail "no single $key in flow/config.mk"
    }
    dict set libs $corner [string map [list {$(LIB_DIR)} $lib_dir {$(PDK_ROOT)} $env(PDK_ROOT)] $lib]
}
set kit_spice $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
foreach path [concat [dict values $libs] $kit_spice] {
    if {![file readable $path]} { fail "missing kit file $path" }
}

# STOCK FLOW
set work $root/build/flow
set design nestar_logic
set results $work/results/sky130hd/$design/base
set reports $work/reports/sky130hd/$design/base
set logs $work/logs/sky130hd/$design/base
file delete -force $work
file mkdir $work
set start [clock milliseconds]
run_logged $work/flow.log make -C $work -f $env(FLOW_HOME)/Makefile \
    DESIGN_CONFIG=$root/flow/config.mk NESTAR_ROOT=$root WORK_HOME=$work
foreach path [list $results/6_final.odb $results/6_final.spef] {
    if {![file isfile $path]} { fail "the flow wrote no $path" }
}

# SIGN-OFF TIMING
set timing_reports {}
foreach corner $flowfig::corners {
    set report $work/timing_$corner.rpt
    set env(FLOW_RESULTS) $results
    set env(FLOW_LIB) [dict get $libs $corner]
    set env(FLOW_SDC) $root/flow/constraint.sdc
    set env(FLOW_REPORT) $report
    if {$corner eq "slow"} {
        set env(FLOW_NETLIST) $work/routed.v
    } else {
        unset -nocomplain env(FLOW_NETLIST)
    }
    run_logged $work/timing_$corner.log openroad -exit -no_init $root/flow/report.tcl
    lappend timing_reports $report
}
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

# KIT PORT ORDER
# Every cell's pins in the routed netlist must be exactly the pins of the kit's
# subcircuit. The stubs that Yosys reads take the kit's order, so write_spice
# connects each instance in that order.
set kit_ports [dict create]
foreach line [split [read_file $kit_spice] \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell ports]} {
        dict set kit_ports $cell [string trim $ports]
    }
}
set routed [read_file $work/routed.v]
set used [dict create]
foreach {match cell instance connections} \
        [regexp -all -inline {(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(([^;]*)\);} $routed] {
    if {![dict exists $kit_ports $cell]} { fail "$cell of $instance has no subcircuit in the kit" }
    set pins [lsort [regexp -all -inline {\.\w+\(} $connections]]
    set pins [lmap pin $pins {string range $pin 1 end-1}]
    if {$pins ne [lsort [dict get $kit_ports $cell]]} {
        fail "$instance ($cell) has pins {$pins}, the kit's subcircuit {[dict get $kit_ports $cell]}"
    }
    dict incr used $cell
}
if {[dict size $used] == 0} { fail "no standard cell in $work/routed.v" }
set stubs ""
dict for {cell count} $used {
    set ports [join [dict get $kit_ports $cell] ", "]
    append stubs "(* blackbox *) module ${cell} ($ports);\n  inout $ports;\nendmodule\n"
}
write_file $work/stubs.v $stubs

# PORTS OF THE CELL
set ports {vdd vss test_en test_sel1 test_sel0 sel_vref sel_ve sel_vg1 copy_en buf_en}
set supplies {vdd VDD vss VSS}
set wrapper "module $design ([join $ports {, }]);\n  inout vdd, vss;\n"
append wrapper "  input test_en, test_sel1, test_sel0;\n"
append wrapper "  output sel_vref, sel_ve, sel_vg1, copy_en, buf_en;\n"
set connections {}
foreach port $ports {
    set inner [expr {[dict exists $supplies $port] ? [dict get $supplies $port] : $port}]
    lappend connections ".$inner\($port\)"
}
append wrapper "  ${design}_routed routed ([join $connections {, }]);\nendmodule\n"
write_file $work/ports.v $wrapper

# SPICE BY YOSYS
# Internal nets keep their routed names once the wrapper is flattened.
set renames {}
foreach {match wire} [regexp -all -inline -line {^\s*wire\s+(\S+);} $routed] {
    lappend renames "rename routed.$wire $wire"
}
set script [join [list \
    "read_verilog -lib $work/stubs.v" \
    "read_verilog $work/routed.v" \
    "rename $design ${design}_routed" \
    "read_verilog $work/ports.v" \
    "hierarchy -top $design" \
    "flatten -noscopeinfo" \
    "opt_clean -purge" \
    "cd $design" {*}$renames "cd .." \
    "setattr -mod -unset top $design" \
    "write_spice -neg vss -pos vdd $work/yosys.spice"] \n]
write_file $work/spice.ys "$script\n"
run_logged $work/yosys.log yosys -q -s $work/spice.ys

# NETLIST CHECKS
set spice [read_file $work/yosys.spice]
if {![regexp -line "^\\.SUBCKT $design (.*)\$" $spice -> written]} { fail "yosys wrote no subcircuit $design" }
if {$written ne $ports} { fail "yosys wrote ports {$written}, expected {$ports}" }
set instances 0
foreach line [split $spice \n] {
    if {![string match X* $line]} continue
    set cell [lindex $line end]
    if {![dict exists $used $cell] || [llength $line] - 2 != [llength [dict get $kit_ports $cell]]} {
        fail "yosys line '$line' does not match the kit's $cell"
    }
    if {[regexp {\s(_NC\S*|routed\.\S+)} $line -> net]} { fail "net $net left in '$line'" }
    incr instances
}
if {$instances != [tcl::mathop::+ {*}[dict values $used]]} {
    fail "yosys wrote $instances instances for [tcl::mathop::+ {*}[dict values $used]] cells"
}

# LEFT-OUT CELLS
set left {}
set def [read_file $results/6_final.def]
foreach {kind pattern} {tap tapvpwrvgnd fill fill decap decap} {
    set count [llength [regexp -all -inline -- "- \\S+ sky130_\\w+__${pattern}_\\w+" $def]]
    lappend left "$count $kind"
}
set header "* Generated by flow/run.tcl from the routed netlist of the stock OpenROAD flow,\n"
append header "* written to SPICE by Yosys. Renew it with make logic_netlist rather than by hand.\n"
append header "* Left out of the layout's [join $left {, }] cells: tap and fill cells hold no\n"
append header "* transistors, and decap cells would only add leakage.\n"
# Written outside build/flow, and renamed into place whole, so that a check reading it
# never meets a half-written file while the flow runs again.
file mkdir $root/build/logic
write_file $root/build/logic/$design.spice.part "$header$spice"
file rename -force $root/build/logic/$design.spice.part $root/build/logic/$design.spice

# FIGURES
if {[catch {flowfig::figures $timing_reports $logs/5_2_route.log $reports/5_route_drc.rpt} figures]} {
    fail $figures
}
foreach corner $flowfig::corners {
    puts [format "corner %s: setup slack %.3f ns, hold slack %.3f ns" $corner \
        [dict get $figures $corner.setup_slack] [dict get $figures $corner.hold_slack]]
}
puts [format "routing: %d DRC, %d antenna nets, %d antenna pins; %d cells in the netlist; %.0f s" \
    [dict get $figures drc] [dict get $figures antenna_nets] [dict get $figures antenna_pins] \
    $instances $seconds]
puts [format "worst_slack_ns = %.4f" [dict get $figures worst_slack_ns]]
puts [format "violations = %d" [dict get $figures violations]]
