# COMPARISON WITH THE KIT
#
# The kit's cells are simulated only: their layout is extracted by
# signoff extract, characterised here, and read back with the kit's own
# Liberty. Nothing of the kit is copied into the project.

namespace eval kilmaj::kit {
    variable library sky130_fd_sc_hd
    # Our cell and the kit's cell that it is compared with
    variable pairs {maj3_1 sky130_fd_sc_hd__maj3_1}
    # The kit's Liberty for each corner that both have
    variable libs {tt tt_025C_1v80 ss ss_100C_1v60}
    # Positions in the kit cell's 7-point index kept in the 5 x 5 grid
    variable grid {0 2 4 5 6}
    # The two table points of the comparison, as positions in that index
    variable points {{2 2} {4 4}}
    # Study runs, under the output root build: extracted/ for the kit's
    # layouts, kit/CORNER/ and ours/CORNER/ for the Liberty of each side
    variable out compare
}

# KIT VIEWS

proc kilmaj::kit_lib {corner} {
    global env
    if {![dict exists $kit::libs $corner]} {
        error "kilmaj: the kit has no Liberty for corner '$corner'"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.ref $kit::library lib \
        ${kit::library}__[dict get $kit::libs $corner].lib]
    if {![file readable $path]} {
        error "kilmaj: no kit Liberty at $path"
    }
    return $path
}

# The group of one cell, cut out of a whole library file so that the rest
# of the kit's Liberty need not be parsed.
proc kilmaj::liberty_cell {path cell} {
    set text [read_text $path "Liberty"]
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "kilmaj: no cell $cell in $path"
    }
    set depth 0
    set end -1
    set open [string first "\{" $text $start]
    for {set i $open} {$i < [string length $text]} {incr i} {
        switch -- [string index $text $i] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    set end $i
                    break
                }
            }
        }
    }
    if {$open < 0 || $end < 0} {
        error "kilmaj: unclosed cell $cell in $path"
    }
    return [parse_liberty [string range $text $start $end] $path cell]
}

# Pins and functions of a kit cell, from the kit's typical Liberty
proc kilmaj::kit_description {cell} {
    set group [liberty_cell [kit_lib tt] $cell]
    set inputs {}
    set outputs {}
    foreach pin [lib_groups $group pin] {
        set name [lindex $pin 1 0]
        switch -- [lindex [lib_attr $pin direction] 0] {
            input { lappend inputs $name }
            output { lappend outputs $name [lindex [lib_attr $pin function] 0] }
        }
    }
    if {[llength $inputs] == 0 || [llength $outputs] == 0} {
        error "kilmaj: $cell has no inputs or outputs in [kit_lib tt]"
    }
    return [dict create inputs $inputs outputs $outputs]
}

proc kilmaj::kit_area {cell} {
    global env
    set path [file join $env(PDK_ROOT) sky130A libs.ref $kit::library lef $kit::library.lef]
    return [lef_size_area $path $cell]
}

# The 7-point index of a kit cell's delay tables at CORNER
proc kilmaj::kit_index {cell corner} {
    set group [liberty_cell [kit_lib $corner] $cell]
    set table ""
    foreach pin [lib_groups $group pin] {
        if {[lindex [lib_attr $pin direction] 0] eq "output"} {
            set table [lindex [lib_groups [lindex [lib_groups $pin timing] 0] cell_rise] 0]
            break
        }
    }
    if {$table eq ""} {
        error "kilmaj: $cell has no cell_rise table at $corner"
    }
    lassign [lib_table $table] index1 index2
    if {[llength $index1] != 7 || [llength $index2] != 7} {
        error "kilmaj: the index of $cell at $corner is not 7 x 7"
    }
    return [list $index1 $index2]
}

# The corner's conditions on the 5 x 5 grid taken from the kit cell's index
proc kilmaj::study_conditions {kitcell corner} {
    set conditions [corner $corner]
    lassign [kit_index $kitcell $corner] index1 index2
    dict set conditions transition_index [lmap i $kit::grid {expr {double([lindex $index1 $i])}}]
    dict set conditions load_index [lmap i $kit::grid {expr {double([lindex $index2 $i])}}]
    return $conditions
}

proc kilmaj::study_dir {side corner out} {
    return [file join [file normalize $out] $kit::out $side $corner]
}

# One study run on the kit cell's 5 x 5 grid: CELL is ours or the kit's
# cell of a pair. A kit cell's layout is extracted first by signoff extract
# signoff/kitref.toml CELL --to build/compare/extracted.
proc kilmaj::study {cell corner {out build}} {
    variable scratch
    if {[dict exists $kit::pairs $cell]} {
        set kitcell [dict get $kit::pairs $cell]
        set side ours
        set description [description $cell]
        set netlist [file join $scratch extracted $cell.spice]
        set ports [netlist_ports $netlist $cell]
        set area [lef_area $cell]
        set source build/extracted/$cell.spice
    } elseif {$cell in [dict values $kit::pairs]} {
        set kitcell $cell
        set side kit
        set description [kit_description $cell]
        set netlist [file join [file normalize $out] $kit::out extracted $cell.spice]
        set ports [netlist_ports $netlist $cell signoff/kitref.toml]
        set area [kit_area $cell]
        set source build/$kit::out/extracted/$cell.spice
    } else {
        error "kilmaj: $cell is in no pair of the comparison"
    }
    char_library [dict create cell $cell corner $corner \
        conditions [study_conditions $kitcell $corner] \
        description $description ports $ports netlist $netlist area $area \
        library kilmaj_${side}__$corner source $source \
        path [file join [study_dir $side $corner $out] $cell.lib]]
}

# FIGURES

# Position of VALUE in an index, matched to 1 part in 1e5
proc kilmaj::index_position {index value} {
    set i 0
    foreach v $index {
        if {abs($v - $value) <= 1e-5 * abs($value)} {
            return $i
        }
        incr i
    }
    return -1
}

# Entry of a table at one slew (ns) and load (pF); a point off the grid
# is an error, never an interpolation.
proc kilmaj::table_at {table slew load what} {
    lassign [lib_table $table] index1 index2 rows
    set i [index_position $index1 $slew]
    set j [index_position $index2 $load]
    if {$i < 0 || $j < 0} {
        error "kilmaj: $what has no entry at $slew ns, $load pF"
    }
    set value [lindex $rows $i $j]
    if {![string is double -strict $value]} {
        error "kilmaj: $what has no number at $slew ns, $load pF"
    }
    return $value
}

proc kilmaj::pin_group {group pin} {
    foreach p [lib_groups $group pin] {
        if {[lindex $p 1 0] eq $pin} {
            return $p
        }
    }
    error "kilmaj: [lindex $group 1 0] has no pin $pin"
}

# The timing or internal_power group of OUT related to PIN
proc kilmaj::related_group {group out kind pin} {
    foreach g [lib_groups [pin_group $group $out] $kind] {
        if {[lindex [lib_attr $g related_pin] 0] eq $pin} {
            return $g
        }
    }
    error "kilmaj: [lindex $group 1 0] has no $kind from $pin to $out"
}

proc kilmaj::lib_number_attr {group name what} {
    set value [lindex [lib_attr $group $name] 0]
    if {![string is double -strict $value]} {
        error "kilmaj: $what has no $name"
    }
    return $value
}

# Figures of one cell group at the given points: area, leakage (the mean
# over its states, nW), and per input: capacitance (pF), and per output
# edge and point: delay and transition (ns), and the pin's rise plus fall
# internal energy (pJ).
proc kilmaj::cell_figures {group points} {
    set name [lindex $group 1 0]
    set figures [dict create area [lib_number_attr $group area $name]]
    set leakage [lmap g [lib_groups $group leakage_power] {lib_number_attr $g value "leakage of $name"}]
    if {[llength $leakage] == 0} {
        error "kilmaj: $name has no leakage states"
    }
    dict set figures leakage [mean $leakage]
    set outputs {}
    foreach pin [lib_groups $group pin] {
        if {[lindex [lib_attr $pin direction] 0] eq "output"} {
            lappend outputs [lindex $pin 1 0]
        }
    }
    if {[llength $outputs] != 1} {
        error "kilmaj: $name needs one output for the comparison"
    }
    set out [lindex $outputs 0]
    foreach pin [lib_groups $group pin] {
        if {[lindex [lib_attr $pin direction] 0] ne "input"} continue
        set p [lindex $pin 1 0]
        dict set figures pins $p capacitance [lib_number_attr $pin capacitance "$name pin $p"]
        set timing [related_group $group $out timing $p]
        set power [related_group $group $out internal_power $p]
        foreach point $points {
            lassign $point slew load
            foreach edge {rise fall} {
                set d [lindex [lib_groups $timing cell_$edge] 0]
                set t [lindex [lib_groups $timing ${edge}_transition] 0]
                if {$d eq "" || $t eq ""} {
                    error "kilmaj: $name has no cell_$edge or ${edge}_transition from $p"
                }
                dict set figures pins $p $point $edge delay \
                    [table_at $d $slew $load "$name cell_$edge from $p"]
                dict set figures pins $p $point $edge transition \
                    [table_at $t $slew $load "$name ${edge}_transition from $p"]
            }
            set energy 0.0
            foreach edge {rise fall} {
                set e [lindex [lib_groups $power ${edge}_power] 0]
                if {$e eq ""} {
                    error "kilmaj: $name has no ${edge}_power from $p"
                }
                set energy [expr {$energy + [table_at $e $slew $load "$name ${edge}_power from $p"]}]
            }
            dict set figures pins $p $point energy $energy
        }
    }
    return $figures
}

# The comparison's points in ns and pF, from the kit cell's index
proc kilmaj::compare_points {kitcell corner} {
    lassign [kit_index $kitcell $corner] index1 index2
    return [lmap p $kit::points {
        list [lindex $index1 [lindex $p 0]] [lindex $index2 [lindex $p 1]]
    }]
}

# SIGNOFF REPORT

# Verdict and the kit median errors of a signoff run's report.json
proc kilmaj::kitref_verdict {path} {
    package require json
    set text [read_text $path "signoff report"]
    if {[catch {json::json2dict $text} report]} {
        error "kilmaj: unreadable signoff report $path"
    }
    if {![dict exists $report verdict] || ![dict exists $report figures]} {
        error "kilmaj: $path has no verdict or figures"
    }
    set medians [dict create]
    dict for {name value} [dict get $report figures] {
        if {[string match kit_median_error_* $name]} {
            dict set medians $name $value
        }
    }
    if {[dict size $medians] == 0} {
        error "kilmaj: $path has no kit median error"
    }
    return [list [dict get $report verdict] $medians]
}

# THE COMPARISON TABLE

proc kilmaj::ratio {a b} {
    if {$b == 0} {
        error "kilmaj: ratio to a zero figure"
    }
    return [expr {double($a) / $b}]
}

proc kilmaj::geometric_mean {values} {
    if {[llength $values] == 0} {
        error "kilmaj: geometric mean of nothing"
    }
    set sum 0.0
    foreach v $values {
        if {$v <= 0} {
            error "kilmaj: geometric mean of a figure that is not positive ($v)"
        }
        set sum [expr {$sum + log($v)}]
    }
    return [expr {exp($sum / [llength $values])}]
}

proc kilmaj::rst_table {header rows} {
    set widths [lmap h $header {string length $h}]
    foreach row $rows {
        set widths [lmap w $widths c $row {expr {max($w, [string length $c])}}]
    }
    set rule [join [lmap w $widths {string repeat = $w}] "  "]
    set line {{cells widths} {
        string trimright [join [lmap c $cells w $widths {format "%-*s" $w $c}] "  "]
    }}
    set text "$rule\n[apply $line $header $widths]\n$rule\n"
    foreach row $rows {
        append text "[apply $line $row $widths]\n"
    }
    return "$text$rule\n"
}

# Figures of our cell (M), the kit's Liberty (K) and our characterisation
# of the kit's layout (C) at one corner, at the comparison's points.
proc kilmaj::compare_corner {ours theirs corner {out build}} {
    set points [compare_points $theirs $corner]
    set m [cell_figures [liberty_cell [file join [study_dir ours $corner $out] $ours.lib] $ours] $points]
    set k [cell_figures [liberty_cell [kit_lib $corner] $theirs] $points]
    set c [cell_figures [liberty_cell [file join [study_dir kit $corner $out] $theirs.lib] $theirs] $points]
    return [list $points $m $k $c]
}

proc kilmaj::point_label {point} {
    lassign $point slew load
    return [format "%.1f ps, %.2f fF" [expr {$slew * 1000}] [expr {$load * 1000}]]
}

# Rows of the detailed table and the ratios that the summary averages
proc kilmaj::compare_rows {points m k c} {
    set rows {}
    set ratios [dict create]
    set row {{figure unit scale mv kv cv} {
        list $figure $unit [format %.2f [expr {$mv * $scale}]] [format %.2f [expr {$kv * $scale}]] \
            [format %.2f [expr {$cv * $scale}]] [format %.2f [ratio $mv $kv]] [format %.2f [ratio $mv $cv]]
    } ::kilmaj}
    lappend rows [apply $row area um2 1 [dict get $m area] [dict get $k area] [dict get $c area]]
    dict set ratios area [list [ratio [dict get $m area] [dict get $k area]] [ratio [dict get $m area] [dict get $c area]]]
    lappend rows [apply $row "leakage, mean of states" pW 1000 \
        [dict get $m leakage] [dict get $k leakage] [dict get $c leakage]]
    foreach pin [lsort [dict keys [dict get $m pins]]] {
        lappend rows [apply $row "$pin capacitance" fF 1000 [dict get $m pins $pin capacitance] \
            [dict get $k pins $pin capacitance] [dict get $c pins $pin capacitance]]
        foreach point $points {
            set label [point_label $point]
            foreach edge {rise fall} {
                foreach figure {delay transition} {
                    set mv [dict get $m pins $pin $point $edge $figure]
                    set kv [dict get $k pins $pin $point $edge $figure]
                    set cv [dict get $c pins $pin $point $edge $figure]
                    lappend rows [apply $row "$pin $edge $figure at $label" ps 1000 $mv $kv $cv]
                    dict lappend ratios $figure,k [ratio $mv $kv]
                    dict lappend ratios $figure,c [ratio $mv $cv]
                }
            }
            set mv [dict get $m pins $pin $point energy]
            set kv [dict get $k pins $pin $point energy]
            set cv [dict get $c pins $pin $point energy]
            lappend rows [apply $row "$pin rise plus fall energy at $label" fJ 1000 $mv $kv $cv]
            dict lappend ratios energy,k [ratio $mv $kv]
            dict lappend ratios energy,c [ratio $mv $cv]
        }
    }
    return [list $rows $ratios]
}

# Writes doc/compare.rst from the study runs under build/compare and the
# kit's Liberty, with the verdict of signoff run signoff/kitref.toml.
proc kilmaj::compare {{corners {tt ss}} {out build} {doc ""}} {
    variable root
    if {$doc eq ""} {
        set doc [file join $root doc compare.rst]
    }
    lassign [kitref_verdict [file join [file normalize $out] signoff kitref report.json]] verdict medians
    set summary {}
    set sections ""
    foreach {ours theirs} $kit::pairs {
        append sections "\n$ours and $theirs\n[string repeat - [string length "$ours and $theirs"]]\n"
        foreach corner $corners {
            lassign [compare_corner $ours $theirs $corner $out] points m k c
            lassign [compare_rows $points $m $k $c] rows ratios
            set median [dict get $medians [kitref_median_name $medians $corner]]
            lappend summary [list $ours $corner \
                [format %.2f [lindex [dict get $ratios area] 0]] \
                [format %.2f [geometric_mean [dict get $ratios delay,k]]] \
                [format %.2f [geometric_mean [dict get $ratios delay,c]]] \
                [format %.2f [geometric_mean [dict get $ratios transition,k]]] \
                [format %.2f [geometric_mean [dict get $ratios energy,k]]] \
                [format %.1f $median]]
            append sections "\nAt $corner (K: [file tail [kit_lib $corner]]).\n\n"
            append sections [rst_table {figure unit M K C M/K M/C} $rows]
        }
    }

    set text ".. Generated by kilmaj::compare (make compare); do not edit\n\n"
    append text "Comparison with the kit\n=======================\n\n"
    append text "Written by \`\`make compare\`\`, which makes every run below but K. M and C are characterised on the same 5 x 5 grid, positions [join $kit::grid {, }] of the kit cell's 7-point index at each corner; the table points are positions [join [lmap p $kit::points {join $p {, }}] { and }] of that index.\n\n"
    append text [rst_table {run what} [list \
        [list M "kilmaj::char on our cell's layout, extracted by signoff extract signoff/kilmaj.toml"] \
        [list K "the kit's Liberty for that corner, read from PDK_ROOT"] \
        [list C "kilmaj::char on the kit cell's layout, extracted by signoff extract signoff/kitref.toml"] \
        [list R "signoff run signoff/kitref.toml on run C, run by make compare; verdict $verdict"]]]
    append text "\nThe summary gives M/K for area, and the geometric mean of M/K (and of M/C for delay) over every input, both edges and both points; R is the reference check's median error of run C against K.\n\n"
    append text [rst_table {cell corner area delay delay_C transition energy "R median %"} $summary]
    append text $sections
    write_atomic $doc $text
    puts "kilmaj::compare: wrote $doc"
    return $doc
}

# The median error figure of CORNER among a report's figures
proc kilmaj::kitref_median_name {medians corner} {
    set names [lsearch -all -inline -regexp [dict keys $medians] "^kit_median_error_${corner}_(extracted|plain)_pct\$"]
    if {[llength $names] != 1} {
        error "kilmaj: the signoff report has [llength $names] kit median errors for corner $corner"
    }
    return [lindex $names 0]
}
