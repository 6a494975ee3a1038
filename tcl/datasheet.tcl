# DATASHEETS

namespace eval kilmaj::sheet {
    # Positions {transition load} in the corner's 7 x 7 index at which every
    # table is read: the lightest point, the middle and the heaviest
    variable positions {{0 0} {3 3} {6 6}}
    # The kit's Liberty for each of our corners. The kit has none at 0.9 V
    # or 0.81 V.
    variable kit_libs {tt tt_025C_1v80 ss ss_100C_1v60 ss_n40C_1v60 ss_n40C_1v60}
    # Cells whose three inputs switch together in the voted datapath
    variable voters {maj3_1 min3_1}
    # Cells without logic: what they are and what they hold
    variable physical {
        tap_1 {{a well tap} {an ntap that ties the nwell to VPWR and a ptap that ties the substrate to VGND}}
        fill_1 {{a filler} {the VGND and VPWR rails on li1 and met1, the nwell and the implants of a logic cell, and no device}}
        fill_2 {{a filler} {the VGND and VPWR rails on li1 and met1, the nwell and the implants of a logic cell, and no device}}
    }
    # An index value within this share of a point is that point
    variable tolerance 1e-5
    variable folder {doc datasheets}
    variable images {doc img cells}
    variable site_lef {lef kilmaj_site.lef}
}

# NUMBERS

# VALUE to DIGITS significant digits, never in exponent form
proc kilmaj::sig {value {digits 4}} {
    if {![string is double -strict $value]} {
        error "kilmaj: not a number: '$value'"
    }
    if {$value == 0} {
        return 0
    }
    set exponent [expr {int(floor(log10(abs($value))))}]
    set decimals [expr {max(0, $digits - 1 - $exponent)}]
    return [format "%.*f" $decimals $value]
}

# COMMITS

# The commit that last changed PATH (relative to ROOT). A file with changes
# that are not committed has none, because its figures would name a
# commit that does not hold them.
proc kilmaj::file_commit {root path} {
    if {![file exists [file join $root $path]]} {
        error "kilmaj: no $path in $root"
    }
    if {[catch {exec git -C $root status --porcelain -- $path} status]} {
        error "kilmaj: git cannot read $root: $status"
    }
    if {$status ne ""} {
        error "kilmaj: $path has changes that are not committed"
    }
    set commit [exec git -C $root log -1 --format=%h -- $path]
    if {$commit eq ""} {
        error "kilmaj: $path is not committed"
    }
    return $commit
}

# The commit of the kit's cell library that the PDK was built from
proc kilmaj::kit_commit {} {
    global env
    package require json
    set path [file join $env(PDK_ROOT) sky130A .config nodeinfo.json]
    set info [json::json2dict [read_text $path "PDK node information"]]
    if {![dict exists $info stdcells $kit::library]} {
        error "kilmaj: $path names no commit of $kit::library"
    }
    return [string range [dict get $info stdcells $kit::library] 0 6]
}

# LEF

# CLASS, SIZE and SITE of one macro and its pins {NAME {direction use layers}}
proc kilmaj::lef_macro {path cell} {
    set text [read_text $path LEF]
    set start [string first "\nMACRO $cell\n" $text]
    if {$start < 0} {
        error "kilmaj: no macro $cell in $path"
    }
    set end [string first "\nEND $cell\n" $text $start]
    if {$end < 0} {
        error "kilmaj: macro $cell is not closed in $path"
    }
    set body [string range $text $start $end]
    lassign [lef_size $path $cell] width height
    if {![regexp {\n\s*CLASS\s+([^;\n]+?)\s*;} $body -> class]} {
        error "kilmaj: no CLASS for $cell in $path"
    }
    if {![regexp {\n\s*SITE\s+(\S+)\s*;} $body -> site]} {
        error "kilmaj: no SITE for $cell in $path"
    }
    set pins [dict create]
    set pin ""
    foreach line [split $body \n] {
        set words [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $words 0] {
            PIN {
                set pin [lindex $words 1]
                dict set pins $pin {direction "" use SIGNAL layers {}}
            }
            DIRECTION - USE {
                if {$pin ne ""} {
                    dict set pins $pin [string tolower [lindex $words 0]] [string tolower [lindex $words 1]]
                }
            }
            LAYER {
                if {$pin ne "" && [lindex $words 1] ni [dict get $pins $pin layers]} {
                    dict with pins $pin {
                        lappend layers [lindex $words 1]
                    }
                }
            }
            END {
                if {[lindex $words 1] eq $pin} {
                    set pin ""
                }
            }
        }
    }
    dict for {name pin} $pins {
        if {[dict get $pin direction] eq ""} {
            error "kilmaj: pin $name of $cell has no DIRECTION in $path"
        }
    }
    return [dict create class $class width $width height $height site $site pins $pins]
}

proc kilmaj::site_size {path site} {
    set text [read_text $path "site LEF"]
    if {![regexp "\nSITE $site\n(.*?)\nEND $site" $text -> body]
            || ![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]
            || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "kilmaj: no SIZE of site $site in $path"
    }
    return [list $width $height]
}

# LIBERTY TABLES

# TABLE as {index_1 index_2 rows}, every entry a number and each row as
# long as index_2 (one value for a table without it)
proc kilmaj::sheet_table {table what} {
    lassign [lib_table $table] index1 index2 rows
    if {[llength $index1] == 0} {
        error "kilmaj: garbled table $what: no index_1"
    }
    foreach value [concat $index1 $index2] {
        if {![string is double -strict $value]} {
            error "kilmaj: garbled table $what: index value '$value'"
        }
    }
    if {[llength $rows] == 1 && [llength $index2] == 0} {
        set rows [lmap value [lindex $rows 0] {list $value}]
    }
    if {[llength $rows] != [llength $index1]} {
        error "kilmaj: garbled table $what: [llength $rows] rows for [llength $index1] index_1 values"
    }
    set width [expr {max(1, [llength $index2])}]
    set i 0
    foreach row $rows {
        if {[llength $row] != $width} {
            error "kilmaj: garbled table $what: row [expr {$i + 1}] has [llength $row] values for $width"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "kilmaj: garbled table $what: '$value' in row [expr {$i + 1}]"
            }
        }
        incr i
    }
    return [list $index1 $index2 $rows]
}

# Where VALUE lies along INDEX: {i j share how}, VALUE lying SHARE of the way
# from entry i to entry j. HOW is entry, between, or outside, where the
# nearest end of the index is taken.
proc kilmaj::index_place {index value} {
    set last [expr {[llength $index] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        if {abs([lindex $index $i] - $value) <= $sheet::tolerance * abs($value)} {
            return [list $i $i 0.0 entry]
        }
    }
    if {$value < [lindex $index 0]} {
        return [list 0 0 0.0 outside]
    }
    if {$value > [lindex $index end]} {
        return [list $last $last 0.0 outside]
    }
    for {set i 0} {$i < $last} {incr i} {
        set a [lindex $index $i]
        set b [lindex $index [expr {$i + 1}]]
        if {$value > $a && $value < $b} {
            return [list $i [expr {$i + 1}] [expr {($value - $a) / ($b - $a)}] between]
        }
    }
    error "kilmaj: an index that does not rise: $index"
}

# TABLE at a point {slew load}: {value how used}, where HOW is entry,
# between (interpolated in both index variables, as STA does) or outside
# (the nearest end of the index), and USED the point read instead
proc kilmaj::table_read {table point what} {
    lassign [sheet_table $table $what] index1 index2 rows
    lassign $point slew load
    lassign [index_place $index1 $slew] i1 i2 a how1
    if {[llength $index2] == 0} {
        lassign {0 0 0.0 entry} j1 j2 b how2
    } else {
        lassign [index_place $index2 $load] j1 j2 b how2
    }
    set value [expr {(1 - $a) * (1 - $b) * [lindex $rows $i1 $j1] + (1 - $a) * $b * [lindex $rows $i1 $j2]
        + $a * (1 - $b) * [lindex $rows $i2 $j1] + $a * $b * [lindex $rows $i2 $j2]}]
    set hows [list $how1 $how2]
    set how [expr {"outside" in $hows ? "outside" : "between" in $hows ? "between" : "entry"}]
    set used [list [expr {$how1 eq "outside" ? [lindex $index1 $i1] : $slew}] \
        [expr {$how2 eq "outside" && [llength $index2] ? [lindex $index2 $j1] : $load}]]
    return [list $value $how $used]
}

# Figures of the arc from PIN to OUT at POINT: delay, transition and
# internal energy of each output edge, the worst of the arc's groups,
# and how the point was read (that of the cell_rise table)
proc kilmaj::arc_figures {group out pin point {source ""}} {
    set name [lindex $group 1 0]
    if {$source ne ""} {
        append name " in $source"
    }
    set figures [dict create]
    set hows {}
    set used ""
    foreach {figure kind pattern} {delay timing cell_%s transition timing %s_transition energy internal_power %s_power} {
        set groups [related_groups $group $out $kind $pin]
        foreach edge {rise fall} {
            set table_name [format $pattern $edge]
            set values {}
            foreach g $groups {
                set table [lindex [lib_groups $g $table_name] 0]
                if {$table eq ""} {
                    error "kilmaj: $name has no $table_name from $pin to $out"
                }
                lassign [table_read $table $point "$table_name from $pin to $out of $name"] value how at
                lappend values $value
                lappend hows $how
                if {$used eq "" && $table_name eq "cell_rise"} {
                    set used $at
                }
            }
            dict set figures ${figure}_$edge [worst $values]
        }
    }
    dict set figures how [expr {"outside" in $hows ? "outside" : "between" in $hows ? "between" : "entry"}]
    dict set figures used $used
    return $figures
}

# CONFIGURATION

# Every cell of both configurations, in the order of their lists
proc kilmaj::sheet_cells {root} {
    set cells {}
    foreach path [configurations $root] {
        foreach cell [dict get [configuration $path] cells] {
            if {$cell ni $cells} {
                lappend cells $cell
            }
        }
    }
    return $cells
}

# The description of CELL in ROOT's char/CELL.tcl, or "" for a cell without one
proc kilmaj::sheet_description {root cell} {
    variable cells
    set path [file join $root char $cell.tcl]
    if {![file exists $path]} {
        return ""
    }
    dict unset cells $cell
    namespace eval :: [list source $path]
    if {![dict exists $cells $cell]} {
        error "kilmaj: char/$cell.tcl does not describe $cell"
    }
    return [dict get $cells $cell]
}

# GATHERING

# Everything that CELL's sheet shows, read from ROOT
proc kilmaj::sheet_data {root cell} {
    set data [dict create cell $cell]
    set lef_path [file join lef $cell.lef]
    if {![file exists [file join $root $lef_path]]} {
        error "kilmaj: $cell has no LEF ($lef_path)"
    }
    set macro [lef_macro [file join $root $lef_path] $cell]
    set site_path [file join {*}$sheet::site_lef]
    lassign [site_size [file join $root $site_path] [dict get $macro site]] site_width site_height
    if {abs([dict get $macro height] - $site_height) > 1e-6} {
        error "kilmaj: $cell is [dict get $macro height] um high in a row of $site_height um"
    }
    set sites [expr {[dict get $macro width] / $site_width}]
    if {abs($sites - round($sites)) > 1e-6} {
        error "kilmaj: $cell is [dict get $macro width] um wide, not a whole number of $site_width um sites"
    }
    dict set data lef [dict create path $lef_path commit [file_commit $root $lef_path] \
        macro $macro sites [expr {round($sites)}] site_commit [file_commit $root $site_path] \
        area [expr {[dict get $macro width] * [dict get $macro height]}]]

    set image [file join {*}$sheet::images $cell.png]
    dict set data image [dict create path $image {*}[png_size [file join $root $image]]]

    set description [sheet_description $root $cell]
    dict set data description $description
    set corners [cell_corners $cell $root]
    dict set data corners [dict keys $corners]
    if {$description eq ""} {
        if {![dict exists $sheet::physical $cell]} {
            error "kilmaj: $cell has neither char/$cell.tcl nor a line in kilmaj::sheet::physical"
        }
        return $data
    }
    dict set data char_commit [file_commit $root [file join char $cell.tcl]]

    # OUR LIBERTY
    set inputs [dict get $description inputs]
    set outputs [dict keys [dict get $description outputs]]
    dict for {corner path} $corners {
        if {![file exists [file join $root $path]]} {
            error "kilmaj: $cell has no Liberty at $corner ($path)"
        }
        set group [liberty_cell [file join $root $path] $cell]
        set figures [dict create path $path commit [file_commit $root $path]]
        foreach pin $inputs {
            dict set figures capacitance $pin \
                [lib_number_attr [pin_group $group $pin] capacitance "$cell pin $pin at $corner"]
        }
        foreach out $outputs {
            dict set figures max_capacitance $out \
                [lib_number_attr [output_group $group $out] max_capacitance "$cell pin $out at $corner"]
        }
        set leakage {}
        foreach g [lib_groups $group leakage_power] {
            lappend leakage [lindex [lib_attr $g when] 0] [lib_number_attr $g value "leakage of $cell at $corner"]
        }
        if {[llength $leakage] == 0} {
            error "kilmaj: $cell has no leakage states at $corner"
        }
        dict set figures leakage $leakage
        dict set figures mean_leakage [lib_number_attr $group cell_leakage_power "$cell at $corner"]
        dict set figures points {}
        dict set figures arcs {}
        if {[llength $inputs] > 0} {
            lassign [cell_index $group] transitions loads
            set points [lmap position $sheet::positions {
                list [lindex $transitions [lindex $position 0]] [lindex $loads [lindex $position 1]]
            }]
            dict set figures points $points
            foreach out $outputs {
                foreach pin $inputs {
                    foreach point $points {
                        set arc [arc_figures $group $out $pin $point $path]
                        if {[dict get $arc how] ne "entry"} {
                            error "kilmaj: a table of $cell from $pin to $out at $corner has no entry at [join $point {, }] ($path)"
                        }
                        dict set figures arcs $out $pin $point $arc
                    }
                }
            }
        }
        dict set data ours $corner $figures
    }

    # THE KIT'S CELL
    if {[dict exists $kit::pairs $cell]} {
        set kitcell [dict get $kit::pairs $cell]
        set names [expr {[dict exists $kit::pin_names $kitcell] ? [dict get $kit::pin_names $kitcell] : {}}]
        set kit [dict create cell $kitcell commit [kit_commit] area [kit_area $kitcell] \
            size [lef_size [kit_lef] $kitcell] corners {}]
        foreach corner [dict keys $corners] {
            if {![dict exists $sheet::kit_libs $corner]} continue
            set libname ${kit::library}__[dict get $sheet::kit_libs $corner].lib
            set group [kit_group $corner $kitcell]
            set figures [dict create lib $libname]
            foreach pin $inputs {
                set kitpin [kit_pin $names $pin]
                dict set figures capacitance $pin \
                    [lib_number_attr [pin_group $group $kitpin] capacitance "$kitcell pin $kitpin at $corner"]
            }
            dict set figures mean_leakage [lib_number_attr $group cell_leakage_power "$kitcell at $corner"]
            foreach out $outputs {
                foreach pin $inputs {
                    foreach point [dict get $data ours $corner points] {
                        dict set figures arcs $out $pin $point \
                            [arc_figures $group $out [kit_pin $names $pin] $point $libname]
                    }
                }
            }
            dict set kit corners $corner $figures
        }
        if {[dict exists $description stated_vddl]} {
            set range [lib_attr [kit_group tt $kitcell] input_voltage_range]
            if {[llength $range] != 2 || ![string is double -strict [lindex $range 0]]} {
                error "kilmaj: $kitcell has no input_voltage_range at tt"
            }
            dict set kit input_voltage_range $range
        }
        dict set data kit $kit
    }

    # ALL INPUTS TOGETHER
    if {$cell in $sheet::voters} {
        set path [file join char ${cell}_lockstep.txt]
        set lockstep [lockstep_read [file join $root $path]]
        dict for {corner figures} [dict get $data ours] {
            if {![dict exists $lockstep $corner]} {
                error "kilmaj: $path has no figures at $corner"
            }
            foreach point [dict get $figures points] {
                set found ""
                foreach measured [dict keys [dict get $lockstep $corner]] {
                    if {[same_point $measured $point]} {
                        set found $measured
                    }
                }
                if {$found eq ""} {
                    error "kilmaj: $path has no figures at $corner, [join $point {, }]; make lockstep runs it again"
                }
                dict set data lockstep $corner $point [dict get $lockstep $corner $found]
            }
        }
        dict set data lockstep_commit [file_commit $root $path]
    }

    # LEVEL SHIFTER
    if {[dict exists $description stated_vddl]} {
        set notes [file join doc cells $cell.rst]
        dict set data quiescent [quiescent_rows $root $notes]
        dict set data notes_commit [file_commit $root $notes]
    }
    return $data
}

proc kilmaj::same_point {a b} {
    foreach x $a y $b {
        if {![string is double -strict $x] || abs($x - $y) > $sheet::tolerance * abs($y)} {
            return 0
        }
    }
    return 1
}

# Our pin's name in the kit's cell
proc kilmaj::kit_pin {names pin} {
    dict for {kitpin ours} $names {
        if {$ours eq $pin} {
            return $kitpin
        }
    }
    return $pin
}

proc kilmaj::kit_lef {} {
    global env
    return [file join $env(PDK_ROOT) sky130A libs.ref $kit::library lef $kit::library.lef]
}

# A kit cell's group from the kit's Liberty at our CORNER; each library file
# is read once
proc kilmaj::kit_group {corner kitcell} {
    global env
    variable kit_texts
    set path [file join $env(PDK_ROOT) sky130A libs.ref $kit::library lib \
        ${kit::library}__[dict get $sheet::kit_libs $corner].lib]
    if {![info exists kit_texts($path)]} {
        set kit_texts($path) [read_text $path "kit Liberty"]
    }
    set text $kit_texts($path)
    set start [string first "cell (\"$kitcell\")" $text]
    if {$start < 0} {
        error "kilmaj: no cell $kitcell in $path"
    }
    set end [group_end $text $start]
    if {$end < 0} {
        error "kilmaj: unclosed cell $kitcell in $path"
    }
    return [parse_liberty [string range $text $start $end] $path cell]
}

# The quiescent currents of a level shifter's cell notes, section
# Quiescent current: {corner {iq_rise_na V iq_fall_na V limit V} ...}.
# PATH is relative to ROOT.
proc kilmaj::quiescent_rows {root path} {
    set text [read_text [file join $root $path] "cell notes"]
    set title "\nQuiescent current\n-----------------\n"
    set start [string first $title $text]
    if {$start < 0} {
        error "kilmaj: $path has no section Quiescent current"
    }
    set start [expr {$start + [string length $title]}]
    set stop [string length $text]
    if {[regexp -start $start -indices {\n[^\n]+\n-{3,}\n} $text next]} {
        set stop [lindex $next 0]
    }
    set table {}
    foreach line [split [string range $text $start $stop] \n] {
        if {[regexp {^\s*\* - (.*)$} $line -> item]} {
            lappend table [list [string trim $item]]
        } elseif {[regexp {^\s+- (.*)$} $line -> item] && [llength $table] > 0} {
            lset table end [concat [lindex $table end] [list [string trim $item]]]
        }
    }
    set header {corner iq_rise_na iq_fall_na}
    if {[lrange [lindex $table 0] 0 2] ne $header} {
        error "kilmaj: the table of $path, Quiescent current, does not begin with [join $header {, }]"
    }
    set rows [dict create]
    foreach row [lrange $table 1 end] {
        if {[llength $row] != 4} {
            error "kilmaj: the table of $path, Quiescent current, has a row of [llength $row] items: $row"
        }
        lassign $row corner rise fall limit
        foreach value [list $rise $fall $limit] {
            if {![string is double -strict $value]} {
                error "kilmaj: the table of $path, Quiescent current, has '$value' for a number at $corner"
            }
        }
        dict set rows $corner [dict create iq_rise_na $rise iq_fall_na $fall limit $limit]
    }
    if {[dict size $rows] == 0} {
        error "kilmaj: the table of $path, Quiescent current, has no rows"
    }
    return $rows
}

# Width and height in pixels and the size in bytes of a PNG file
proc kilmaj::png_size {path} {
    if {![file readable $path]} {
        error "kilmaj: no picture at $path; make cell-images draws it"
    }
    set f [open $path rb]
    set head [read $f 24]
    close $f
    if {[string range $head 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $head 12 15] ne "IHDR"} {
        error "kilmaj: $path is not a PNG file"
    }
    binary scan [string range $head 16 23] II width height
    return [dict create width $width height $height bytes [file size $path]]
}

# WRITING

proc kilmaj::corner_label {corner} {
    set conditions [corner_conditions $corner]
    return "$corner ([sig [dict get $conditions vdd] 3] V, [dict get $conditions temp] C)"
}

# ITEMS as "a, b and c"
proc kilmaj::and_list {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc kilmaj::heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]\n"
}

proc kilmaj::ns {value} {
    return [sig $value]
}

# A figure in the next smaller unit: pF to fF, pJ to fJ, nW to pW
proc kilmaj::smaller_unit {value} {
    return [sig [expr {$value * 1000}]]
}

proc kilmaj::sheet_function {description} {
    return [join [lmap {out function} [dict get $description outputs] {string cat $out " = " $function}] ", "]
}

proc kilmaj::truth_table {description} {
    set inputs [dict get $description inputs]
    set outputs [dict get $description outputs]
    set rows {}
    foreach state [input_states $inputs] {
        set row [dict values $state]
        dict for {out function} $outputs {
            lappend row [logic $function $state]
        }
        lappend rows $row
    }
    return [rst_table [concat $inputs [dict keys $outputs]] $rows]
}

# Rows of one corner's arc table: every arc at every point
proc kilmaj::arc_rows {figures description {kit 0}} {
    set rows {}
    set outputs [dict keys [dict get $description outputs]]
    dict for {out pins} [dict get $figures arcs] {
        dict for {pin points} $pins {
            dict for {point arc} $points {
                lassign $point slew load
                set row [list "$pin to $out" [ns $slew] [smaller_unit $load]]
                foreach name {delay_rise delay_fall transition_rise transition_fall} {
                    lappend row [ns [dict get $arc $name]]
                }
                foreach name {energy_rise energy_fall} {
                    lappend row [smaller_unit [dict get $arc $name]]
                }
                lappend row [smaller_unit [expr {[dict get $arc energy_rise] + [dict get $arc energy_fall]}]]
                if {$kit} {
                    lappend row [how_read $arc]
                }
                lappend rows $row
            }
        }
    }
    return $rows
}

proc kilmaj::arc_header {{kit 0}} {
    set header {arc "transition (ns)" "load (fF)" "delay rise (ns)" "delay fall (ns)" \
        "transition rise (ns)" "transition fall (ns)" "energy rise (fJ)" "energy fall (fJ)" "energy both (fJ)"}
    if {$kit} {
        lappend header "kit's point"
    }
    return $header
}

# How the kit's tables were read at an arc's point
proc kilmaj::how_read {arc} {
    lassign [dict get $arc used] slew load
    switch -- [dict get $arc how] {
        entry { return "on its index" }
        between { return interpolated }
        outside { return "nearest entry, [ns $slew] ns, [smaller_unit $load] fF" }
    }
    error "kilmaj: no reading '[dict get $arc how]'"
}

# The slowest single-input arc of OUT for an output EDGE at one point:
# {pin delay transition}
proc kilmaj::slowest_arc {figures out edge point} {
    set best ""
    dict for {pin points} [dict get $figures arcs $out] {
        set arc [dict get $points $point]
        if {$best eq "" || [dict get $arc delay_$edge] > [lindex $best 1]} {
            set best [list $pin [dict get $arc delay_$edge] [dict get $arc transition_$edge]]
        }
    }
    return $best
}

proc kilmaj::sheet_text {data} {
    set cell [dict get $data cell]
    set description [dict get $data description]
    set lef [dict get $data lef]
    set macro [dict get $lef macro]
    set corners [dict get $data corners]
    set image [dict get $data image]
    set text ".. Generated by kilmaj::datasheets (make datasheets) from the committed views; do not edit\n\n"
    append text [heading $cell =] \n

    # SUMMARY
    set size "[dict get $lef sites] [expr {[dict get $lef sites] == 1 ? "site" : "sites"}] wide, [format %.2f [dict get $macro width]] um by [format %.2f [dict get $macro height]] um ([format %.2f [dict get $lef area]] um2)"
    set configurations [expr {[llength $corners] == 5 ? "both configurations, the 1.8 V library and the low domain" : "the 1.8 V library alone"}]
    if {$description eq ""} {
        lassign [dict get $sheet::physical $cell] what holds
        append text "$cell is $what, $size. It holds $holds. It is in $configurations, and has no Liberty.\n\n"
    } else {
        append text "$cell is $size, with [sheet_function $description]. It is in $configurations, characterised at [and_list $corners].\n\n"
    }
    append text ".. image:: ../img/cells/$cell.png\n   :alt: $cell as drawn\n\n"
    append text "The picture is the layout of mag/$cell.mag as \`\`signoff extract\`\` writes it to GDS, rendered by KLayout ([dict get $image width] x [dict get $image height] pixels).\n\n"

    # FUNCTION
    if {$description ne ""} {
        append text [heading Function -] \n
        append text "[sheet_function $description] (char/$cell.tcl of commit [dict get $data char_commit]).\n\n"
        if {[llength [dict get $description inputs]] > 0 && [llength [dict get $description inputs]] <= 3} {
            append text [truth_table $description] \n
        }
        if {[dict exists $description input_supply]} {
            dict for {pin supply} [dict get $description input_supply] {
                append text "$pin swings between VGND and $supply, and the outputs between VGND and VPWR.\n\n"
            }
        }
        if {[dict exists $description attributes is_isolation_cell]} {
            set enable [isolation_enable $description]
            append text "[clamp_sentence $description $enable]\n\n"
        }
    }

    # PINS
    append text [heading Pins -] \n
    set typical [lindex $corners 0]
    set low_typical [expr {"tt_025C_0v90" in $corners ? "tt_025C_0v90" : ""}]
    set header {pin direction use layers}
    set capacitances [expr {$description ne "" && [llength [dict get $description inputs]] > 0}]
    if {$capacitances} {
        lappend header "capacitance at $typical (fF)"
        if {$low_typical ne ""} {
            lappend header "at $low_typical (fF)"
        }
        if {[dict exists $data kit]} {
            lappend header "kit at tt (fF)"
        }
    }
    set rows {}
    dict for {pin info} [dict get $macro pins] {
        set row [list $pin [dict get $info direction] [dict get $info use] [join [dict get $info layers] ", "]]
        if {$capacitances} {
            foreach corner [concat $typical $low_typical] {
                if {[dict exists $data ours $corner capacitance $pin]} {
                    lappend row [smaller_unit [dict get $data ours $corner capacitance $pin]]
                } else {
                    lappend row -
                }
            }
            if {[dict exists $data kit]} {
                if {[dict exists $data kit corners tt capacitance $pin]} {
                    lappend row [smaller_unit [dict get $data kit corners tt capacitance $pin]]
                } else {
                    lappend row -
                }
            }
        }
        lappend rows $row
    }
    append text [rst_table $header $rows] \n
    set sources "Directions, uses and layers are those of [dict get $lef path] (commit [dict get $lef commit])"
    if {$capacitances} {
        append sources ", and the capacitance is that of the Liberty at $typical ([dict get $data ours $typical path], commit [dict get $data ours $typical commit])"
        if {$low_typical ne ""} {
            append sources " and at $low_typical ([dict get $data ours $low_typical path], commit [dict get $data ours $low_typical commit])"
        }
        if {[dict exists $data kit]} {
            set kit [dict get $data kit]
            append sources ". The kit's column is [dict get $kit cell] in [dict get $kit corners tt lib] ($kit::library [dict get $kit commit])[pin_name_note $kit]"
        }
    }
    if {$description ne ""} {
        set limits [lmap {out value} [dict get $data ours $typical max_capacitance] {string cat $out " " [smaller_unit $value] " fF"}]
        append sources ". The largest load at $typical (max_capacitance, [dict get $data ours $typical path] of commit [dict get $data ours $typical commit]) is [join $limits {, }]"
    }
    append text "$sources.\n\n"

    # SIZE
    append text [heading Size -] \n
    set rows [list [list $cell [dict get $macro class] [dict get $lef sites] [format %.3f [dict get $macro width]] \
        [format %.3f [dict get $macro height]] [format %.4f [dict get $lef area]]]]
    if {[dict exists $data kit]} {
        set kit [dict get $data kit]
        lassign [dict get $kit size] kit_width kit_height
        lappend rows [list "kit [dict get $kit cell]" - - [format %.3f $kit_width] [format %.3f $kit_height] \
            [format %.4f [dict get $kit area]]]
    }
    append text [rst_table {cell class sites "width (um)" "height (um)" "area (um2)"} $rows] \n
    append text "The size is that of [dict get $lef path] (commit [dict get $lef commit]), in sites of lef/kilmaj_site.lef (commit [dict get $lef site_commit])"
    if {[dict exists $data kit]} {
        append text ", and the kit's that of its LEF ($kit::library [dict get $data kit commit]), whose row is 2.72 um high"
    }
    append text ".\n\n"

    if {$description eq ""} {
        return $text
    }

    # TIMING
    if {[llength [dict get $description inputs]] > 0} {
        append text [heading "Delay, transition and energy" -] \n
        append text "Each arc is read at three points of the corner's own index: the lightest (first transition, first load), the middle (fourth of each) and the heaviest (last of each). Delay runs from the input's 50% to the output's 50% and transition from 20% to 80% of the output. Energy is the internal energy of one output edge (the Liberty's internal_power), without the load's CV2. Rise and fall name the output's edge. Each arc is the slowest of its side states, as the characteriser writes it.\n\n"
        if {[dict exists $data kit]} {
            set kit [dict get $data kit]
            append text "The kit's [dict get $kit cell] is read from its own Liberty ($kit::library [dict get $kit commit]) at our points. Where a point is not an entry of the kit's index, the kit's figure is interpolated in both index variables, as STA does, and where it lies beyond the kit's index, the kit's nearest entry is given. The last column says which.[pin_name_note $kit] The kit's energy tables count half the load's CV2 in each output rise and take it back in each fall, so only the sum of the two (energy both) compares with ours.[shifter_kit_note $data]\n\n"
        }
        foreach corner $corners {
            set figures [dict get $data ours $corner]
            append text [heading [corner_label $corner] ~] \n
            append text "From [dict get $figures path] (commit [dict get $figures commit]).\n\n"
            append text [rst_table [arc_header] [arc_rows $figures $description]] \n
            if {[dict exists $data kit corners $corner]} {
                set kit [dict get $data kit]
                append text "The kit's [dict get $kit cell] at the same points, from [dict get $kit corners $corner lib].\n\n"
                append text [rst_table [arc_header 1] [arc_rows [dict get $kit corners $corner] $description 1]] \n
            } elseif {[dict exists $data kit]} {
                append text "The kit has no Liberty at this corner.\n\n"
            }
        }
    } else {
        append text [heading "Delay, transition and energy" -] \n
        append text "$cell has no inputs and so no arcs. The largest load of each output is given with the pins.\n\n"
    }

    # CLAMP
    if {[dict exists $description attributes is_isolation_cell]} {
        append text [clamp_section $data]
    }

    # ALL INPUTS TOGETHER
    if {[dict exists $data lockstep]} {
        append text [lockstep_section $data]
    }

    # LEVEL SHIFTER
    if {[dict exists $description stated_vddl]} {
        append text [shifter_section $data]
    }

    # LEAKAGE
    append text [heading Leakage -] \n
    set states {}
    foreach corner $corners {
        foreach {when value} [dict get $data ours $corner leakage] {
            if {$when ni $states} {
                lappend states $when
            }
        }
    }
    set rows {}
    foreach when $states {
        set row [list [expr {$when eq "" ? "(one state)" : $when}]]
        foreach corner $corners {
            set leakage [dict get $data ours $corner leakage]
            set found -
            foreach {w value} $leakage {
                if {$w eq $when} {
                    set found [smaller_unit $value]
                }
            }
            lappend row $found
        }
        lappend rows $row
    }
    lappend rows [concat [list "mean of states"] [lmap corner $corners {smaller_unit [dict get $data ours $corner mean_leakage]}]]
    if {[dict exists $data kit]} {
        lappend rows [concat [list "kit, mean of its states"] [lmap corner $corners {
            expr {[dict exists $data kit corners $corner] ? [smaller_unit [dict get $data kit corners $corner mean_leakage]] : "-"}
        }]]
    }
    append text [rst_table [concat state [lmap corner $corners {string cat $corner " (pW)"}]] $rows] \n
    append text "Leakage is the power drawn from every supply and input in each state, from the Liberty of each corner named above"
    if {[dict exists $data kit]} {
        append text ", and the kit's row its cell_leakage_power"
    }
    append text ".\n"
    return $text
}

# The kit's shifter is rated for its own input supply, not for VDDL
proc kilmaj::shifter_kit_note {data} {
    if {![dict exists [dict get $data description] stated_vddl]} {
        return ""
    }
    set range [dict get $data kit input_voltage_range]
    return " The kit's Liberty rates its shifter's input supply from [format %.1f [lindex $range 0]] V to [format %.1f [lindex $range 1]] V, so its figures are those of an input that swings further than VDDL."
}

proc kilmaj::pin_name_note {kit} {
    set kitcell [dict get $kit cell]
    if {![dict exists $kit::pin_names $kitcell]} {
        return ""
    }
    set pairs [lmap {from to} [dict get $kit::pin_names $kitcell] {string cat "its " $from " for our " $to}]
    return " The kit's pins have other names at equal function ([join $pairs {, }]): its SLEEP clamps X while high and our SLEEP_B while low, so its SLEEP rise stands beside our SLEEP_B fall."
}

# The enable pin of an isolation cell
proc kilmaj::isolation_enable {description} {
    if {[dict exists $description pin_attributes]} {
        dict for {pin attributes} [dict get $description pin_attributes] {
            if {[dict exists $attributes isolation_cell_enable_pin]} {
                return $pin
            }
        }
    }
    error "kilmaj: an isolation cell without an isolation_cell_enable_pin"
}

# The enable's clamping level and the level each output is held at:
# {level {OUT held ...}}
proc kilmaj::clamp_levels {description enable} {
    set inputs [dict get $description inputs]
    foreach level {0 1} {
        set held [dict create]
        dict for {out function} [dict get $description outputs] {
            set values [lsort -unique [lmap state [input_states $inputs] {
                if {[dict get $state $enable] != $level} continue
                logic $function $state
            }]]
            if {[llength $values] == 1} {
                dict set held $out [lindex $values 0]
            }
        }
        if {[dict size $held] == [dict size [dict get $description outputs]]} {
            return [list $level $held]
        }
    }
    error "kilmaj: no level of $enable holds every output"
}

proc kilmaj::clamp_sentence {description enable} {
    lassign [clamp_levels $description $enable] level held
    set outputs [join [lmap {out value} $held {string cat $out " at " $value}] ", "]
    return "While $enable is [expr {$level ? "high" : "low"}], the cell holds $outputs whatever the other inputs do."
}

proc kilmaj::clamp_section {data} {
    set description [dict get $data description]
    set enable [isolation_enable $description]
    lassign [clamp_levels $description $enable] level held
    set text [heading "Clamp delay" -]\n
    set parts {}
    set rows {}
    dict for {out value} $held {
        set edge [expr {$value ? "rise" : "fall"}]
        lappend parts "$enable to $out $edge"
        foreach corner [dict get $data corners] {
            foreach point [dict get $data ours $corner points] {
                set arc [dict get $data ours $corner arcs $out $enable $point]
                set row [list $corner [ns [lindex $point 0]] [smaller_unit [lindex $point 1]] \
                    [ns [dict get $arc delay_$edge]] [ns [dict get $arc transition_$edge]]]
                if {[dict exists $data kit corners $corner]} {
                    set kitarc [dict get $data kit corners $corner arcs $out $enable $point]
                    lappend row [ns [dict get $kitarc delay_$edge]] [how_read $kitarc]
                } else {
                    lappend row - -
                }
                lappend rows $row
            }
        }
    }
    append text "The clamp delay is the arc [join $parts {, }]: the time from the enable's 50% to the output's 50% as the cell isolates. It is a row of the tables above, set out here at every corner.\n\n"
    append text [rst_table {corner "transition (ns)" "load (fF)" "delay (ns)" "transition (ns)" "kit delay (ns)" "kit's point"} $rows] \n
    return $text
}

proc kilmaj::lockstep_section {data} {
    set cell [dict get $data cell]
    set description [dict get $data description]
    set inputs [dict get $description inputs]
    set text [heading "All inputs together" -]\n
    append text "In the voted datapath the three chains switch in lockstep, so a voter's [and_list $inputs] move at once. The Liberty holds single-input arcs only, and STA takes the slowest of them for such an edge. On the routed block at tt, with the datapath at 0.9 V, OpenSTA on these arcs reads the 4-bit falling carry 23% slower than ngspice on the extracted block (24.81 ns against 20.15 ns, doc/block.rst, review row 45). The single-input arcs are therefore pessimistic for a voted datapath, which is safe for its maximum delay, and the ripple has no hold check.\n\n"
    append text "The table sets the edge with every input on one ramp beside the slowest single-input arc. The first is measured by \`\`kilmaj::lockstep\`\` (\`\`make lockstep\`\`) with ngspice on the netlist from \`\`signoff extract\`\`, at the same points, the input ramp being the transition over 0.6 as in the characteriser (char/${cell}_lockstep.txt, commit [dict get $data lockstep_commit]).\n\n"
    set rows {}
    foreach corner [dict get $data corners] {
        set figures [dict get $data ours $corner]
        foreach point [dict get $figures points] {
            set measured [dict get $data lockstep $corner $point]
            foreach out [dict keys [dict get $description outputs]] {
                foreach edge {rise fall} {
                    if {![dict exists $measured ${out}_${edge}_delay]} {
                        error "kilmaj: char/${cell}_lockstep.txt has no ${out}_${edge}_delay"
                    }
                    set together [dict get $measured ${out}_${edge}_delay]
                    set together_transition [dict get $measured ${out}_${edge}_transition]
                    lassign [slowest_arc $figures $out $edge $point] pin single single_transition
                    lappend rows [list $corner [ns [lindex $point 0]] [smaller_unit [lindex $point 1]] "$out $edge" \
                        [ns $together] "[ns $single] ($pin)" [format %.2f [expr {$together / $single}]] \
                        [ns $together_transition] [ns $single_transition]]
                }
            }
        }
    }
    append text [rst_table {corner "transition (ns)" "load (fF)" edge "together (ns)" "slowest single arc (ns)" ratio \
        "transition together (ns)" "transition single (ns)"} $rows] \n
    return $text
}

proc kilmaj::shifter_section {data} {
    set cell [dict get $data cell]
    set description [dict get $data description]
    set text [heading "Input supply" -]\n
    set rows {}
    foreach corner [dict get $data corners] {
        if {![dict exists $description stated_vddl $corner]} {
            error "kilmaj: char/$cell.tcl states no VDDL minimum at $corner"
        }
        set conditions [corner_conditions $corner]
        set stated [dict get $description stated_vddl $corner]
        lappend rows [list $corner [format %.2f [dict get $conditions vddl]] [format %.3f $stated] \
            [format %.0f [expr {1000 * ([dict get $conditions vddl] - $stated)}]]]
    }
    append text "The stated VDDL minimum at each corner is the lowest VDDL above which every 1 mV step from the corner's own VDDL down gave full swing, with A driven by maj3_1 at VDDL and 5 fF on X (\`\`make lsup-sweep\`\`, char/$cell.tcl of commit [dict get $data char_commit]).\n\n"
    append text [rst_table {corner "VDDL (V)" "stated minimum (V)" "under the corner's VDDL (mV)"} $rows] \n
    set rows {}
    foreach corner [dict get $data corners] {
        if {![dict exists $data quiescent $corner]} {
            error "kilmaj: the cell notes of $cell give no quiescent current at $corner"
        }
        set q [dict get $data quiescent $corner]
        lappend rows [list $corner [dict get $q iq_rise_na] [dict get $q iq_fall_na] [dict get $q limit]]
    }
    append text "The quiescent current is VPWR's over 100 ns from 1 us after A has settled, at the corner's own VDDL, A driven by maj3_1 and 5 fF on X. After a rise (iq_rise_na) it is the greater of that after a full edge and that after A returns from the worst low glitch of maj3_1's inputs, swept up to the narrowest that lets X fall. The figures are those of the cell notes (section Quiescent current, commit [dict get $data notes_commit]), measured by \`\`signoff sim signoff/kilmaj.toml lsup_vddl --corner CORNER\`\` on the change that added XPR, XNM1, XNM2, XNA1 and XNA2, and not run again for this sheet.\n\n"
    append text [rst_table {corner "after a rise (nA)" "after a fall (nA)" "limit (nA)"} $rows] \n
    append text "From 100 ns after a rise the table fall holds within 0.8% at every corner (\`\`tclsh study/lsup_fall_gap.tcl\`\`, 53.1 ps and 3.39 fF, review row 56). A fall sooner after a rise meets o, d and r still moving. It can be far slower or far faster than the table (6.7% slower at ss and 28.5% faster at ss_n40C_1v60 5 ns after a rise, and far slower 2 ns after a rise at ss and 10 ns after one at ss_n40C_1v60), so the table bounds neither the maximum nor the minimum delay of a fall within 100 ns of a rise.\n\n"
    return $text
}

# THE INDEX

proc kilmaj::index_text {sheets} {
    set text ".. Generated by kilmaj::datasheets (make datasheets) from the committed views; do not edit\n\n"
    append text [heading "Datasheets" =] \n
    append text "One sheet a cell, generated by \`\`make datasheets\`\` from the committed LEF, Liberty and cell descriptions, with the kit's own Liberty beside ours where the kit has a cell of the same function. Every table names the commit of the file it was read from. The delay below is that of the slowest arc at tt, output rise / fall, at the middle point of the cell's own index.\n\n"
    set rows {}
    foreach data $sheets {
        set cell [dict get $data cell]
        set description [dict get $data description]
        if {$description eq ""} {
            set function [lindex [dict get $sheet::physical $cell] 0]
        } else {
            set function [sheet_function $description]
        }
        set delay -
        set point_text -
        if {$description ne "" && [llength [dict get $description inputs]] > 0} {
            set figures [dict get $data ours tt]
            set point [lindex [dict get $figures points] 1]
            set point_text "[ns [lindex $point 0]] ns, [smaller_unit [lindex $point 1]] fF"
            set parts {}
            foreach edge {rise fall} {
                set worst ""
                foreach out [dict keys [dict get $description outputs]] {
                    set arc [slowest_arc $figures $out $edge $point]
                    if {$worst eq "" || [lindex $arc 1] > [lindex $worst 1]} {
                        set worst $arc
                    }
                }
                lappend parts [ns [lindex $worst 1]]
            }
            set delay "[join $parts { / }] ns"
        }
        lappend rows [list "\`$cell <$cell.rst>\`_" $function [dict get $data lef sites] \
            [format %.2f [dict get $data lef area]] $delay $point_text]
    }
    append text [rst_table {cell function sites "area (um2)" "delay at tt" "at"} $rows] \n
    append text "Two caveats hold for a user's timing. First, the voters' single-input arcs are pessimistic for a voted datapath, whose three chains switch in lockstep (review row 45). The sheets of maj3_1 and min3_1 give the delay with all three inputs switching together beside them. Second, lsup_1's table fall holds within 0.8% from 100 ns after a rise, but a fall sooner after a rise can be far slower or far faster than the table (review row 56), so the table bounds neither delay of such a fall.\n\n"
    append text [heading "Pictures" -] \n
    append text "Each sheet shows its cell's layout, rendered by KLayout from the GDS that \`\`signoff extract\`\` writes from mag/ (\`\`make cell-images\`\`, doc/img/cells_png.py), in the kit's layer colours.\n\n"
    set rows {}
    foreach data $sheets {
        set image [dict get $data image]
        lappend rows [list [dict get $data cell] [dict get $image path] "[dict get $image width] x [dict get $image height]" [dict get $image bytes]]
    }
    append text [rst_table {cell picture pixels bytes} $rows]
    return $text
}

# Writes doc/datasheets/CELL.rst for every cell of both configurations and
# doc/datasheets/index.rst, under OUT when it is given. Every sheet is
# gathered before any is written, so a failure writes nothing.
proc kilmaj::datasheets {{out ""}} {
    variable root
    set sheets {}
    foreach cell [sheet_cells $root] {
        lappend sheets [sheet_data $root $cell]
    }
    set folder [out_dir [file join {*}$sheet::folder] $out]
    set texts [dict create]
    foreach data $sheets {
        dict set texts [dict get $data cell].rst [sheet_text $data]
    }
    dict set texts index.rst [index_text $sheets]
    dict for {name text} $texts {
        write_atomic [file join $folder $name] $text
    }
    puts "kilmaj::datasheets: wrote [dict size $texts] files to $folder"
    return $folder
}
