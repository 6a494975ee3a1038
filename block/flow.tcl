# adder4_tmr placed and routed in OpenROAD on the kilmaj site, run by
# kilmaj::block (make block), which sets the environment below.
#
#   KILMAJ_ROOT     the project
#   KILMAJ_TOP      the netlist's top: adder4_tmr, or adder4_tmr_datapath,
#                   the voted datapath alone (no lsup_1 and no isolo_1)
#   KILMAJ_NETLIST  the netlist that Yosys wrote from block/adder4_tmr.v
#   KILMAJ_LIBERTY  the merged tt Liberty
#   KILMAJ_OUT      where the DEF, ODB and reports go
#   KILMAJ_LEFS     the site's and the cells' LEF files (from lef/, or the
#                   release's one LEF), whose antenna areas kilmaj::block checked
#
# TWO DOMAINS. Of the architecture's two ways, the flow takes rows and
# domains made in the database, not a gap of two empty rows with
# initialize_floorplan's voltage domains: those remove every row within a
# domain's gap (six rows by default, never none), so the domains could not
# share a VGND edge and two rows (6.66 um of height) would be lost. Here
# the rows run through: the low rows (tcl/floorplan.tcl, in pairs) hold the
# datapath on VDDL and the top pair holds lsup_1, isolo_1 and buf_2 on
# VPWR. The pairs meet at a VGND rail, and the nwells of the two domains
# are 3.14 um apart (from 1.57 um below that rail to 1.57 um above it),
# more than nwell.2a's 1.27 um. The chains, the voters and the high cells
# are placed here, cell by cell, and fixed; OpenROAD's placer then places
# ERR's synthesised gates and its driver in the low rows around them. The
# power connections follow each instance's row. A netlist without lsup_1
# and isolo_1 (the datapath variant) gets the low rows alone.
#
# SUPPLIES. pdngen builds one grid per voltage domain and would need the
# domains above, so the grid is drawn here as special wires: met1 rails on
# every row edge (VGND on the even edges; VDDL or VPWR on the odd ones by
# domain) and met2 straps with a via at each rail of their net. Two VGND
# straps cross every VGND rail of both domains, so VGND is one net; two
# VDDL straps near the row ends cross every VDDL rail of the datapath. A
# VDDL strap runs from the lowest VDDL rail up through each lsup_1 and
# crosses its met2 VDDL pin, so VDDL is one net from the datapath to every
# shifter. One VPWR strap meets the high domain's rail. Only lsup_1 has met2
# of its own, so a strap can cross any other cell. make block checks on the
# extracted metal that VGND and VDDL are one net each.

foreach name {KILMAJ_ROOT KILMAJ_TOP KILMAJ_NETLIST KILMAJ_LIBERTY KILMAJ_OUT KILMAJ_LEFS} {
    if {![info exists ::env($name)]} {
        puts "block/flow.tcl: $name is not set; make block runs this flow"
        exit 1
    }
}
set root $::env(KILMAJ_ROOT)
set out $::env(KILMAJ_OUT)
set top $::env(KILMAJ_TOP)
file mkdir $out
source [file join $root tech template.tcl]
source [file join $root tcl floorplan.tcl]
namespace eval T {}
foreach var [info vars ::kilmaj::template::*] {
    set T::[namespace tail $var] [set $var]
}

# DESIGN
read_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
# the site and every cell
foreach path $::env(KILMAJ_LEFS) {
    read_lef $path
}
read_liberty $::env(KILMAJ_LIBERTY)
read_verilog $::env(KILMAJ_NETLIST)
link_design $top

# FLOORPLAN: the high rows only where the netlist has cells for them
set high_rows 0
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getName] in {lsup_1 isolo_1 buf_2}} {
        set high_rows $kilmaj::floorplan::high_rows
    }
}
set plan [kilmaj::floorplan::plan $high_rows]
set low_rows [dict get $plan low_rows]
set nrows [expr {$low_rows + [dict get $plan high_rows]}]
lassign [dict get $plan core] cx cy cx2 cy2
set rowh $T::row_height
set site $T::site_width
initialize_floorplan -site $T::site_name -die_area [dict get $plan die] -core_area [dict get $plan core]
# Tracks count from the die origin; the core origin is a whole number of
# sites and rows from it, so the tracks fall on the cells' own
make_tracks li1 -x_offset $T::li1_offset -x_pitch $T::li1_pitch -y_offset $T::li1_offset -y_pitch $T::li1_pitch
make_tracks met1 -x_offset $T::met1_offset -x_pitch $T::met1_pitch -y_offset $T::met1_offset -y_pitch $T::met1_pitch
make_tracks met2 -x_offset $T::met2_offset -x_pitch $T::met2_pitch -y_offset $T::met2_offset -y_pitch $T::met2_pitch
foreach {layer pitch} [list met3 $T::met3_pitch met4 $T::met4_pitch met5 $T::met5_pitch] {
    make_tracks $layer -x_offset [expr {$pitch / 2.0}] -x_pitch $pitch -y_offset [expr {$pitch / 2.0}] -y_pitch $pitch
}

# TAPS: every 13.2 um of a row from a tap, at both ends too
tapcell -distance $T::tap_reach -tapcell_master $T::tap_cell -endcap_master $T::tap_cell

set block [ord::get_db_block]
set tech [ord::get_db_tech]
set dbu [$block getDbUnitsPerMicron]
proc dbu {um} {
    global dbu
    return [expr {round($um * $dbu)}]
}
set rows [lsort -command {apply {{a b} {
    expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
}}} [$block getRows]]

proc row_of {inst} {
    global rows
    set y [lindex [$inst getLocation] 1]
    set index 0
    foreach row $rows {
        if {[lindex [$row getOrigin] 1] == $y} {
            return $index
        }
        incr index
    }
    return -1
}

# Sites taken in each row, {x1 x2} in dbu
array set taken {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq $T::tap_cell} {
        set x [lindex [$inst getLocation] 0]
        lappend taken([row_of $inst]) [list $x [expr {$x + [[$inst getMaster] getWidth]}]]
    }
}

# PLACEMENT: NAMES left to right in row R from site START, GAP sites apart,
# each moved past any tap that it would overlap
proc place_row {r names gap start} {
    global rows block taken
    set row [lindex $rows $r]
    lassign [$row getOrigin] x0 y0
    set width [[$row getSite] getWidth]
    set x [expr {$x0 + $start * $width}]
    set end [expr {$x0 + [$row getSiteCount] * $width}]
    foreach name $names {
        set inst [$block findInst $name]
        if {$inst eq "NULL"} {
            error "block/flow.tcl: the netlist has no instance $name"
        }
        set w [[$inst getMaster] getWidth]
        set moved 1
        while {$moved} {
            set moved 0
            foreach span [expr {[info exists taken($r)] ? $taken($r) : {}}] {
                lassign $span a b
                if {$x < $b && $x + $w > $a} {
                    set x $b
                    set moved 1
                }
            }
        }
        if {$x + $w > $end} {
            error "block/flow.tcl: $name does not fit in row $r"
        }
        $inst setOrient [$row getOrient]
        $inst setLocation $x $y0
        $inst setPlacementStatus FIRM
        lappend taken($r) [list $x [expr {$x + $w}]]
        set x [expr {$x + $w + $gap * $width}]
    }
}

# Chain K in rows 2K and 2K + 1: its four fa_1, each followed by its own
# carry voter; the sum voters at the ends of the odd rows
foreach chain {a b c} r {0 2 4} {
    place_row $r [list fa_${chain}_0 vc_${chain}_0_voter fa_${chain}_1 vc_${chain}_1_voter] 2 1
    set second [list fa_${chain}_2 vc_${chain}_2_voter fa_${chain}_3]
    if {$chain eq "a"} {
        lappend second vc_a_3_voter
    }
    place_row [expr {$r + 1}] $second 2 1
}
place_row 1 {vs_0_minority vs_0_inverter} 2 90
place_row 3 {vs_1_voter} 2 90
place_row 5 {vs_2_voter vs_3_voter} 2 86
# The shifters in the first high row, the clamps above them after the
# buffer that drives their SLEEP_B
if {$high_rows} {
    place_row $low_rows {s_0_shifter s_1_shifter s_2_shifter s_3_shifter co_shifter err_shifter} 0 5
    place_row [expr {$low_rows + 1}] {sleep_buffer s_0_clamp s_1_clamp s_2_clamp s_3_clamp co_clamp err_clamp} 2 28
}

# PLACEMENT BY OPENROAD: ERR's synthesised gates and its driver, in the
# datapath rows alone. A blockage over the high rows keeps them out of
# VPWR, and it is removed before the fillers go in. Each gets a site of
# padding on either side for its pins' access, as the rule leaves gaps.
set free {}
foreach inst [$block getInsts] {
    if {![$inst isPlaced]} {
        set master [[$inst getMaster] getName]
        if {$master ni {min3_1 maj3_1 inv_1 inv_2 conb_1}} {
            error "block/flow.tcl: [$inst getName] ($master) has no place by rule"
        }
        lappend free $inst
    }
}
if {[llength $free]} {
    if {$high_rows} {
        create_blockage -region [list $cx [expr {$cy + $low_rows * $rowh}] $cx2 $cy2]
    }
    # One thread, so that the result cannot hang on the order of threaded
    # sums
    set_thread_count 1
    set_placement_padding -instances [get_cells [lmap inst $free {$inst getName}]] -left 1 -right 1
    global_placement -skip_io -density 0.7
    detailed_placement
    set_thread_count 2
    foreach blockage [$block getBlockages] {
        odb::dbBlockage_destroy $blockage
    }
    foreach inst $free {
        set r [row_of $inst]
        if {$r < 0 || $r >= $low_rows} {
            error "block/flow.tcl: [$inst getName] was placed outside the datapath rows"
        }
    }
}
foreach inst [$block getInsts] {
    if {![$inst isPlaced]} {
        error "block/flow.tcl: [$inst getName] is not placed"
    }
}
check_placement
filler_placement {fill_1 fill_2}
check_placement

# POWER CONNECTIONS by row
proc supply_net {name type} {
    global block
    set net [$block findNet $name]
    if {$net eq "NULL"} {
        set net [odb::dbNet_create $block $name]
    }
    $net setSpecial
    $net setSigType $type
    return $net
}
set supplies [expr {$high_rows ? {VGND VDDL VPWR} : {VGND VDDL}}]
set nets(VGND) [supply_net VGND GROUND]
set nets(VDDL) [supply_net VDDL POWER]
if {$high_rows} {
    set nets(VPWR) [supply_net VPWR POWER]
}
foreach inst [$block getInsts] {
    set r [row_of $inst]
    if {$r < 0} {
        error "block/flow.tcl: [$inst getName] is in no row"
    }
    set power [expr {$r < $low_rows ? "VDDL" : "VPWR"}]
    foreach iterm [$inst getITerms] {
        switch -- [[$iterm getMTerm] getName] {
            VGND - VNB { odb::dbITerm_connect $iterm $nets(VGND) }
            VPWR - VPB { odb::dbITerm_connect $iterm $nets($power) }
            VDDL { odb::dbITerm_connect $iterm $nets(VDDL) }
        }
    }
}

# RAILS AND STRAPS
set met1 [$tech findLayer met1]
set met2 [$tech findLayer met2]
set via12 [$tech findVia M1M2_PR]
foreach name $supplies {
    set swire($name) [odb::dbSWire_create $nets($name) ROUTED]
}
set rail_half [dbu [expr {$T::rail_width / 2.0}]]
for {set k 0} {$k <= $nrows} {incr k} {
    set y [dbu [expr {$cy + $k * $rowh}]]
    if {$k % 2 == 0} {
        set name VGND
    } else {
        set name [expr {$k - 1 < $low_rows ? "VDDL" : "VPWR"}]
    }
    set rail($k) $name
    odb::dbSBox_create $swire($name) $met1 [dbu $cx] [expr {$y - $rail_half}] [dbu $cx2] [expr {$y + $rail_half}] FOLLOWPIN
}

# A met2 strap of net NAME on the track of site SITE from Y1 to Y2 (um), with
# a via at each rail of its net; returns {x y1 y2}, x in dbu
set strap_half [dbu 0.15]
proc strap {name s y1 y2} {
    global swire met2 via12 rail nrows cx cy rowh site strap_half
    set x [dbu [expr {$cx + ($s + 0.5) * $site}]]
    odb::dbSBox_create $swire($name) $met2 [expr {$x - $strap_half}] [dbu $y1] [expr {$x + $strap_half}] [dbu $y2] STRIPE
    for {set k 0} {$k <= $nrows} {incr k} {
        set y [expr {$cy + $k * $rowh}]
        if {$rail($k) eq $name && $y >= $y1 - 1e-6 && $y <= $y2 + 1e-6} {
            odb::dbSBox_create $swire($name) $via12 $x [dbu $y] STRIPE
        }
    }
    return [list $x $y1 $y2]
}
set sites [dict get $plan sites]
set vgnd_strap [strap VGND 3 $cy $cy2]
strap VGND [expr {$sites - 2}] $cy $cy2
# Two across the datapath's VDDL rails, near its ends
set low_top [expr {$cy + ($low_rows - 1) * $rowh}]
set vddl_strap [strap VDDL 5 [expr {$cy + $rowh}] $low_top]
strap VDDL [expr {$sites - 7}] [expr {$cy + $rowh}] $low_top
# Through the middle of every lsup_1, from the lowest VDDL rail to the top
# of the shifter row's met2 VDDL pin
set vddl_sites {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq "lsup_1"} {
        set s [expr {([lindex [$inst getLocation] 0] - [dbu $cx]) / [dbu $site] + 5}]
        if {$s ni $vddl_sites} {
            lappend vddl_sites $s
        }
    }
}
set vddl_top [expr {$cy + $low_rows * $rowh + $T::vddl_track + 0.165}]
foreach s [lsort -integer $vddl_sites] {
    strap VDDL $s [expr {$cy + $rowh}] $vddl_top
}
set pins [list VGND $vgnd_strap VDDL $vddl_strap]
if {$high_rows} {
    # The VPWR strap stays above the shifter row, clear of its VDDL pins
    lappend pins VPWR [strap VPWR 82 [expr {$cy + ($low_rows + 1) * $rowh}] $cy2]
}

# SUPPLY PINS on a strap of each net
foreach {name strap} $pins {
    set bterm [odb::dbBTerm_create $nets($name) $name]
    $bterm setSigType [$nets($name) getSigType]
    $bterm setIoType INOUT
    set bpin [odb::dbBPin_create $bterm]
    lassign $strap x y1 y2
    odb::dbBox_create $bpin $met2 [expr {$x - $strap_half}] [dbu $y1] [expr {$x + $strap_half}] [dbu $y2]
    $bpin setPlacementStatus FIRM
}

# SIGNAL PINS AND ROUTING, 2 threads (openroad -threads 2). No step is given
# a seed: global_placement takes none, place_pins runs without -random (this
# OpenROAD skips pin placement when given -random_seed, PPL-0113),
# detailed_route's -or_seed stays at its default, and two runs give the same
# DEF (block-determinism in tests/block.test)
set_routing_layers -signal met1-met4
place_pins -hor_layers met3 -ver_layers met2
global_route
detailed_route -output_drc [file join $out route_drc.rpt] -droute_end_iter 64 -verbose 1

# ANTENNAS on the routed nets, judged by kilmaj::block from the log
check_antennas -report_file [file join $out antenna.rpt]

# REPORT: figures for doc/block.rst and the checks of kilmaj::block
set counts [dict create]
foreach inst [$block getInsts] {
    dict incr counts [[$inst getMaster] getName]
}
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getName] ni {fill_1 fill_2 tap_1}} {
        set area [expr {$area + [$master getWidth] * [$master getHeight] / double($dbu * $dbu)}]
    }
}
set core_area [expr {($cx2 - $cx) * ($cy2 - $cy)}]
set f [open [file join $out flow.txt] w]
puts $f "core_um [format %.2f [expr {$cx2 - $cx}]] [format %.2f [expr {$cy2 - $cy}]]"
puts $f "die_um [lmap size [lrange [dict get $plan die] 2 3] {format %.2f $size}]"
puts $f "cell_area_um2 [format %.2f $area]"
puts $f "utilisation [format %.3f [expr {$area / $core_area}]]"
puts $f "cells [lsort -stride 2 -index 0 $counts]"
close $f

write_def [file join $out $top.def]
write_db [file join $out $top.odb]
puts "block/flow.tcl: done"
