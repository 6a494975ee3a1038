# THE BLOCK'S FLOORPLAN, in plain Tcl so that OpenROAD (block/flow.tcl) and
# tclsh (tests, tcl/block.tcl) read the same numbers. Sources
# tech/template.tcl for the site and the row.

namespace eval kilmaj::floorplan {
    # The datapath (the chains, their voters and ERR's gates) on VDDL in the
    # lower rows, lsup_1, isolo_1 and buf_2 on VPWR above them, each domain
    # in whole pairs of rows. The first high row must hold six lsup_1
    # between its taps and clear of the VGND straps, which takes at least
    # 120 sites.
    variable low_rows 10
    variable high_rows 2
    variable sites 120
    # The core origin from the die origin, in sites and rows, so that the
    # tracks that make_tracks counts from the die origin fall on the cells'
    variable margin_sites 7
    variable margin_rows 1
}

# Whether COUNT is a whole number, within a thousandth
proc kilmaj::floorplan::whole {count} {
    return [expr {abs($count - round($count)) < 1e-3}]
}

# The core origin X Y (um) checked against the site grid: it must lie a
# whole number of sites and of rows from the die origin
proc kilmaj::floorplan::check_origin {x y site row} {
    foreach {value unit name} [list $x $site site $y $row row] {
        if {![string is double -strict $value]} {
            error "kilmaj::floorplan: the core origin '$value' is not a number"
        }
        if {![whole [expr {$value / $unit}]]} {
            error "kilmaj::floorplan: the core origin $x, $y um is off the site grid: [format %g $value] um is not a whole number of ${name}s of $unit um"
        }
    }
}

# The floorplan as a dict: die and core boxes (um), rows and their domains.
# HIGH_ROWS 0 gives the datapath alone, on VDDL.
proc kilmaj::floorplan::plan {{high_rows ""} {margin_x ""} {margin_y ""}} {
    variable low_rows
    variable sites
    variable margin_sites
    variable margin_rows
    if {$high_rows eq ""} {
        set high_rows $kilmaj::floorplan::high_rows
    }
    set site $kilmaj::template::site_width
    set row $kilmaj::template::row_height
    if {$low_rows % 2 || $high_rows % 2} {
        error "kilmaj::floorplan: each domain takes whole pairs of rows ($low_rows and $high_rows rows)"
    }
    if {$margin_x eq ""} {
        set margin_x [expr {$margin_sites * $site}]
    }
    if {$margin_y eq ""} {
        set margin_y [expr {$margin_rows * $row}]
    }
    check_origin $margin_x $margin_y $site $row
    set width [expr {$sites * $site}]
    set height [expr {($low_rows + $high_rows) * $row}]
    return [dict create \
        die [list 0 0 [expr {2 * $margin_x + $width}] [expr {2 * $margin_y + $height}]] \
        core [list $margin_x $margin_y [expr {$margin_x + $width}] [expr {$margin_y + $height}]] \
        low_rows $low_rows high_rows $high_rows sites $sites]
}
