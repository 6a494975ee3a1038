# The routed block: its floorplan, the checks of make block, and its figures
# against a hand calculation and a second measure. The cases under FIGURES
# read build/block and build/block_datapath, which make block writes.
source [file join [file dirname [info script]] common.tcl]
source [file join $project tcl floorplan.tcl]

# FLOORPLAN

test floorplan-origin-on-grid {an origin 7 sites and 1 row from the die origin passes} -body {
    kilmaj::floorplan::check_origin 3.36 3.33 0.48 3.33
} -result {}

test floorplan-origin-off-site {an origin one 5 nm grid step off the site grid is refused} -body {
    kilmaj::floorplan::check_origin 3.365 3.33 0.48 3.33
} -returnCodes error -result {kilmaj::floorplan: the core origin 3.365, 3.33 um is off the site grid: 3.365 um is not a whole number of sites of 0.48 um}

test floorplan-origin-off-row {an origin half a row up is refused} -body {
    kilmaj::floorplan::check_origin 3.36 1.665 0.48 3.33
} -returnCodes error -result {kilmaj::floorplan: the core origin 3.36, 1.665 um is off the site grid: 1.665 um is not a whole number of rows of 3.33 um}

test floorplan-origin-garbled {an origin that is not a number is refused} -body {
    kilmaj::floorplan::check_origin 3.36 row 0.48 3.33
} -returnCodes error -result {kilmaj::floorplan: the core origin 'row' is not a number}

test floorplan-plan {12 rows of 120 sites, 7 sites and 1 row in from the die: die 64.32 x 46.62 um by hand} -body {
    set plan [kilmaj::floorplan::plan]
    list [lmap v [dict get $plan die] {format %.3f $v}] [lmap v [dict get $plan core] {format %.3f $v}]
} -result {{0.000 0.000 64.320 46.620} {3.360 3.330 60.960 43.290}}

test floorplan-plan-datapath {the datapath alone takes 10 rows: die 64.32 x 39.96 um} -body {
    lmap v [dict get [kilmaj::floorplan::plan 0] die] {format %.3f $v}
} -result {0.000 0.000 64.320 39.960}

test floorplan-plan-off-grid {a margin off the site grid is refused by the plan} -body {
    kilmaj::floorplan::plan "" 3.4
} -returnCodes error -match glob -result {*is off the site grid: 3.4 um is not a whole number of sites of 0.48 um}

test floorplan-plan-odd-rows {a domain of one row is refused} -body {
    kilmaj::floorplan::plan 1
} -returnCodes error -result {kilmaj::floorplan: each domain takes whole pairs of rows (10 and 1 rows)}

# SUPPLIES

test block-supplies-one-net {one VGND, one VDDL, both shifter gates on VDDL: passes} -body {
    kilmaj::check_supplies [file join $cases supplies_one_net.spice] 2
} -result {one VGND net and one VDDL net, 2 lsup_1 input stages on VDDL}

test block-supplies-split {a row's VGND and a shifter's VDDL on nets of their own are refused} -body {
    kilmaj::check_supplies [file join $cases supplies_split.spice] 2
} -returnCodes error -match glob -result {kilmaj::check_supplies: VGND is 2 nets: PHY_EDGE_ROW_3_Left_11.VGND apart from VGND; VDDL is 2 nets: s_1_shifter.VDDL apart from VDDL; 1 of 2 lsup_1 input stages have their gate on VDDL (*)}

test block-supplies-count-more {three shifters with two VDDL gates are refused} -body {
    kilmaj::check_supplies [file join $cases supplies_one_net.spice] 3
} -returnCodes error -match glob -result {kilmaj::check_supplies: 2 of 3 lsup_1 input stages have their gate on VDDL (*)}

test block-supplies-count-fewer {one shifter with two VDDL gates is refused} -body {
    kilmaj::check_supplies [file join $cases supplies_one_net.spice] 1
} -returnCodes error -match glob -result {kilmaj::check_supplies: 2 of 1 lsup_1 input stages have their gate on VDDL (*)}

test block-supplies-garbled {a device line cut short fails} -body {
    kilmaj::check_supplies [file join $cases supplies_garbled.spice] 1
} -returnCodes error -match glob -result {kilmaj::supply_nets: unparsed device line in *supplies_garbled.spice: 'X1 y a0'}

test block-supplies-missing {a missing netlist fails} -body {
    kilmaj::check_supplies [file join $cases no_such.spice] 1
} -returnCodes error -match glob -result {kilmaj: no block netlist at *no_such.spice}

test block-supplies-no-devices {a netlist with no devices fails} -body {
    kilmaj::check_supplies [file join $cases route_drc_one.rpt] 0
} -returnCodes error -match glob -result {kilmaj::supply_nets: no devices in *}

# THE ROUTE

test block-route-clean {a whole run with an empty report has no problem} -setup {
    set report [file join $project build test work empty_route_drc.rpt]
    file mkdir [file dirname $report]
    close [open $report w]
} -body {
    kilmaj::route_problems 0 "\[INFO DRT-0180\] Post processing.\nblock/flow.tcl: done\n" $report
} -result {}

test block-route-violation {a report with one violation is a problem} -body {
    kilmaj::route_problems 0 "block/flow.tcl: done" [file join $cases route_drc_one.rpt]
} -match glob -result {{1 route violations left (see *route_drc_one.rpt)}}

test block-route-no-access {a pin without access is a problem, and so is a missing report} -body {
    set problems [kilmaj::route_problems 0 "\[WARNING DRT-0073\] No access point for fa_a_0/CIN.\nblock/flow.tcl: done" \
        [file join $cases no_such.rpt]]
    list [llength $problems] [lindex $problems 0] [string match "no route violation report at *no_such.rpt" [lindex $problems 1]]
} -result {2 {[WARNING DRT-0073] No access point for fa_a_0/CIN.} 1}

test block-route-error {an error and an exit status are problems, and a run without its last line} -body {
    kilmaj::route_problems 1 "\[ERROR GRT-0118\] Routing congestion too high." ""
} -result {{openroad stopped with an error} {[ERROR GRT-0118] Routing congestion too high.} {the flow did not reach its end} {no route violation report}}

test block-wire-last {the last total is taken, in both orders} -body {
    list [kilmaj::wire_length "Total wire length = 1305 um.\nTotal wire length = 1315 um.\n"] \
        [kilmaj::wire_length "Total wire length = 1315 um.\nTotal wire length = 1305 um.\n"]
} -result {1315 1305}

test block-wire-missing {a log without a total fails} -body {
    kilmaj::wire_length "block/flow.tcl: done"
} -returnCodes error -result {kilmaj::block: the flow's log gives no total wire length}

test block-figures-garbled {a figure without its value fails} -body {
    kilmaj::flow_figures [file join $cases flow_figures_garbled.txt]
} -returnCodes error -match glob -result {kilmaj::block: unparsed line in *flow_figures_garbled.txt: 'cell_area_um2'}

test block-figures-missing {figures without the cell counts fail} -body {
    kilmaj::flow_figures [file join $cases flow_figures_no_cells.txt]
} -returnCodes error -match glob -result {kilmaj::block: *flow_figures_no_cells.txt gives no cells}

test block-variant-unknown {an unknown variant fails} -body {
    kilmaj::block nokit
} -returnCodes error -result {kilmaj::block: no variant nokit (one of full, datapath)}

# A SECOND MEASURE OF THE WIRE

test block-def-wire-known {a DEF of two nets: 1 + 2 um and 1 + 0.5 um by hand, vias and patches nothing} -body {
    kilmaj::def_wire_length [file join $cases def_two_segments.def]
} -result 4.5

test block-def-wire-garbled {a point that is not a number fails} -body {
    kilmaj::def_wire_length [file join $cases def_garbled_point.def]
} -returnCodes error -match glob -result {kilmaj::def_wire_length: unparsed point ( * 1x00 ) in *}

test block-def-wire-no-nets {a DEF without NETS fails} -body {
    kilmaj::def_wire_length [file join $cases def_no_nets.def]
} -returnCodes error -match glob -result {kilmaj::def_wire_length: * has no NETS section}

# FIGURES of make block's runs

proc built {variant name} {
    global project
    set dir [expr {$variant eq "full" ? "block" : "block_$variant"}]
    return [file join $project build $dir $name]
}

# The router's total against the DEF's segments, within 1 um (the router
# rounds down) and 0.1%
foreach variant {full datapath} {
    test block-wire-second-$variant "the $variant block's wire length: the router's total against the DEF" -body {
        set top [kilmaj::block_top $variant]
        set router [kilmaj::wire_length [kilmaj::read_text [built $variant flow.log] "flow log"]]
        set def [kilmaj::def_wire_length [built $variant $top.def]]
        expr {abs($router - $def) <= 1.0 + 1e-3 * $def ? "agree" : "router $router um, DEF $def um"}
    } -result agree
}

# By hand from the LEF sizes (all 3.33 um high): fa_1 12.48, maj3_1 3.84,
# min3_1 2.88, inv_1 0.96, inv_2 1.44, conb_1 0.96, lsup_1 8.16, isolo_1
# 2.40, buf_2 1.92 um wide. ERR's mapped logic is 39 min3_1, 8 maj3_1, 2
# inv_1 and 1 conb_1 beside the 13 maj3_1 voters, the min3_1 and inv_1 of
# S[0] and the inv_2 driver. The datapath: 3.33 * (12 * 12.48 + 21 * 3.84 +
# 40 * 2.88 + 3 * 0.96 + 1.44 + 0.96) = 3.33 * 350.88 = 1168.4304 um2 in a
# core of 57.60 * 33.30 = 1918.08 um2, 0.6092. The whole block adds
# 6 * 8.16 + 6 * 2.40 + 1.92 = 65.28 um of high cells: 3.33 * 416.16 =
# 1385.8128 um2 in 57.60 * 39.96 = 2301.696 um2, 0.6021.
test block-figures-hand-full {the whole block's area, utilisation and counts by hand} -body {
    set figures [kilmaj::flow_figures [built full flow.txt]]
    set cells [dict get $figures cells]
    list [dict get $figures core_um] [dict get $figures cell_area_um2] [dict get $figures utilisation] \
        [lmap cell {fa_1 maj3_1 min3_1 inv_1 inv_2 conb_1 lsup_1 isolo_1 buf_2} {dict get $cells $cell}]
} -result {{57.60 39.96} 1385.81 0.602 {12 21 40 3 1 1 6 6 1}}

test block-figures-hand-datapath {the datapath's area, utilisation and counts by hand} -body {
    set figures [kilmaj::flow_figures [built datapath flow.txt]]
    set cells [dict get $figures cells]
    list [dict get $figures core_um] [dict get $figures cell_area_um2] [dict get $figures utilisation] \
        [lmap cell {fa_1 maj3_1 min3_1 inv_1 inv_2 conb_1} {dict get $cells $cell}] [dict exists $cells lsup_1] \
        [dict exists $cells isolo_1] [dict exists $cells buf_2]
} -result {{57.60 33.30} 1168.43 0.609 {12 21 40 3 1 1} 0 0 0}

# Each placed component of a DEF as {name master status x y}, in dbu
proc def_components {path} {
    set text [kilmaj::read_text $path DEF]
    if {![regexp {\nCOMPONENTS \d+ ;(.*?)\nEND COMPONENTS} $text -> body]} {
        error "def_components: $path has no COMPONENTS section"
    }
    set components {}
    foreach {- name master status x y} [regexp -all -inline -- \
            {-\s+(\S+)\s+(\S+)\s+(?:\+ SOURCE \S+\s+)?\+ (PLACED|FIXED) \( (-?\d+) (-?\d+) \)} $body] {
        lappend components [list $name $master $status $x $y]
    }
    return $components
}

# Where each kind of instance went: the masters in the high rows, and the
# statuses and rows of the chains' and voters' cells and of the placer's
foreach {variant top high} {full adder4_tmr {buf_2 isolo_1 lsup_1} datapath adder4_tmr_datapath {}} {
    test block-placed-by-domain-$variant "the $variant block: ERR's gates placed by OpenROAD in the datapath rows, the rest fixed by rule" -body {
        set low_rows $kilmaj::floorplan::low_rows
        set row_dbu [expr {round($kilmaj::template::row_height * 1000)}]
        set high_masters {}
        set placer {}
        set rule {}
        foreach component [def_components [built $variant $top.def]] {
            lassign $component name master status x y
            set row [expr {($y - $kilmaj::floorplan::margin_rows * $row_dbu) / $row_dbu}]
            if {$master in {tap_1 fill_1 fill_2}} continue
            if {$row >= $low_rows} {
                lappend high_masters $master
            }
            if {[regexp {^_\d+_$} $name] || $name eq "err_driver"} {
                lappend placer [list $status [expr {$row < $low_rows ? "low" : "high"}]]
            } else {
                lappend rule $status
            }
        }
        list [lsort -unique $high_masters] [lsort -unique $placer] [llength $placer] [lsort -unique $rule]
    } -result [list $high {{PLACED low}} 51 FIXED]
}

test block-built-supplies {the whole block's extracted metal holds one VGND and one VDDL, 6 shifters on it} -body {
    kilmaj::check_supplies [built full supplies/adder4_tmr_metal.spice] 6
} -result {one VGND net and one VDDL net, 6 lsup_1 input stages on VDDL}

test block-determinism {a second run of the whole block gives make block's DEF byte for byte} -setup {
    set again [file join $project build test work block_again]
} -body {
    kilmaj::block full "" $again
    expr {[kilmaj::read_text [file join $again adder4_tmr.def] DEF] eq [kilmaj::read_text [built full adder4_tmr.def] DEF]}
} -result 1 -match glob -output {*kilmaj::block: adder4_tmr routed with no violation*}

cleanupTests
