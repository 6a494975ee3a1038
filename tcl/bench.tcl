# CHARACTERISATION BUDGET

namespace eval kilmaj::budget {
    # The first release's cells that are characterised. tap_1 and the fill
    # cells have no arcs, and conb_1 only leakage states.
    variable cells {min3_1 maj3_1 fa_1 isolo_1 lsup_1 inv_1 inv_2 buf_2 conb_1}

    # Functions and transistor counts of the cells with no char/CELL.tcl yet
    variable planned {
        isolo_1 {inputs {A SLEEP_B} outputs {X {A&SLEEP_B}} devices 6}
        lsup_1 {inputs {A} outputs {X {A}} devices 8}
        inv_1 {inputs {A} outputs {Y {!A}} devices 2}
        inv_2 {inputs {A} outputs {Y {!A}} devices 4}
        buf_2 {inputs {A} outputs {X {A}} devices 6}
        conb_1 {inputs {} outputs {} devices 2}
    }
    variable line_minutes 16  ;# the plan's line for characterisation in CI, five corners
    variable cores 2
}

# A cell described by char/CELL.tcl is counted from its schematic, any
# other by budget::planned.
proc kilmaj::planned_cell {cell} {
    variable root
    if {[file readable [file join $root char $cell.tcl]]} {
        set description [description $cell]
        dict set description devices [check_devices [source_file cdl $cell cdl] [cell_devices $cell]]
        return $description
    }
    if {![dict exists $budget::planned $cell]} {
        error "kilmaj::bench: $cell is neither described nor planned"
    }
    return [dict get $budget::planned $cell]
}

# Side states summed over every arc: the unit in which a cell costs runs.
proc kilmaj::arc_states {description} {
    set count 0
    dict for {out function} [dict get $description outputs] {
        foreach pin [dict get $description inputs] {
            incr count [llength [lindex [sensitising $function [dict get $description inputs] $pin] 0]]
        }
    }
    return $count
}

proc kilmaj::read_report {path} {
    if {![file readable $path]} {
        error "kilmaj::bench: no report $path"
    }
    set f [open $path]
    set values [dict create]
    foreach line [split [read $f] \n] {
        if {[regexp {^(\S+) (\S+)$} $line -> key value]} {
            dict set values $key $value
        }
    }
    close $f
    foreach key {runs seconds load_seconds seconds_per_run reltol step_s} {
        if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
            error "kilmaj::bench: $path has no $key"
        }
    }
    return $values
}

# Projects the whole release from measured figures: MEASURED is a list of
# {cell corner report} with a cell of budget::cells.
proc kilmaj::projection {measured corners} {
    set runs_per_state {}
    set seconds_per_device {}
    set load {}
    foreach item $measured {
        lassign $item cell corner report
        set planned [planned_cell $cell]
        set states [arc_states $planned]
        lappend runs_per_state [expr {[dict get $report runs] / double($states)}]
        lappend seconds_per_device [expr {[dict get $report seconds_per_run] / [dict get $planned devices]}]
        lappend load [dict get $report load_seconds]
    }
    set runs_per_state [mean $runs_per_state]
    set seconds_per_device [mean $seconds_per_device]
    set load [mean $load]
    set total 0.0
    foreach cell $budget::cells {
        set planned [planned_cell $cell]
        set states [arc_states $planned]
        set per_corner [expr {$load + $states * $runs_per_state * $seconds_per_device * [dict get $planned devices]}]
        set total [expr {$total + [llength $corners] * $per_corner}]
    }
    return [dict create seconds $total minutes [expr {$total / 60.0 / $budget::cores}] \
        runs_per_state $runs_per_state seconds_per_device $seconds_per_device load $load]
}

# The pool's record of a run: {workers wall jobs}, each job
# {cell corner worker seconds report}
proc kilmaj::read_pool {path} {
    if {![file readable $path]} {
        error "kilmaj::bench: no pool record $path"
    }
    set f [open $path]
    set workers ""
    set wall ""
    set jobs {}
    foreach line [split [read $f] \n] {
        if {[regexp {^workers (\d+)$} $line -> workers]} continue
        if {[regexp {^wall_seconds (\S+)$} $line -> wall]} continue
        if {[regexp {^job (\S+) (\S+) (\d+) (\S+) (\S+)$} $line -> cell corner worker seconds report]} {
            lappend jobs [list $cell $corner $worker $seconds $report]
        } elseif {$line ne ""} {
            close $f
            error "kilmaj::bench: $path has a line it cannot read: '$line'"
        }
    }
    close $f
    if {$workers eq "" || ![string is double -strict $wall] || [llength $jobs] == 0} {
        error "kilmaj::bench: $path has no workers, wall time or jobs"
    }
    return [list $workers $wall $jobs]
}

# Characterises GROUPS ({cells corners ...}) as make lib does, in WORKERS
# processes, and reports each job, the wall time, and how many entries of
# each Liberty moved from the committed one (kilmaj::lib_moved; a job
# with no committed Liberty yet shows none).
proc kilmaj::bench {groups {workers 2}} {
    variable scratch
    variable root
    set out [file join $scratch bench]
    char_pool $groups $workers $out
    set corners [lsort -unique [concat {*}[lmap {cells group_corners} $groups {set group_corners}]]]
    lassign [read_pool [file join $scratch char pool.txt]] count wall jobs
    set measured {}
    set lines {}
    set core 0.0
    foreach job $jobs {
        lassign $job cell corner worker seconds path
        set report [read_report $path]
        lappend measured [list $cell $corner $report]
        set core [expr {$core + $seconds}]
        set committed [file join $root lib kilmaj__$corner $cell.lib]
        set moved none
        if {[file exists $committed]} {
            set moved [llength [lib_moved $committed [file join $out lib kilmaj__$corner $cell.lib]]]
        }
        lappend lines [format "| %-8s | %-13s | %6s | %7.1f | %6.1f | %5d | %7.3f | %-6s | %-8s | %5s |" \
            $cell $corner w$worker $seconds [dict get $report load_seconds] [dict get $report runs] \
            [dict get $report seconds_per_run] [dict get $report reltol] [format %.3g [dict get $report step_s]] $moved]
    }
    set projection [projection $measured $corners]
    set text "| cell     | corner        | worker | seconds |   load |  runs | s a run | reltol | step     | moved |\n"
    append text [join $lines \n]\n\n
    append text [format "wall time %.1f s on %d workers, %.1f s in jobs\n" $wall $count $core]
    append text [format "projection for the first release, %d corners, %d cores: %.1f minutes (line %d minutes)\n" \
        [llength $corners] $budget::cores [dict get $projection minutes] $budget::line_minutes]
    append text [format "from %.1f runs a side state, %.4f s a run per device, %.1f s to load the models\n" \
        [dict get $projection runs_per_state] [dict get $projection seconds_per_device] [dict get $projection load]]
    puts -nonewline $text
    write_atomic [file join $scratch bench budget.txt] $text
    return $projection
}

# LIBERTY AGAINST THE COMMITTED

# Every figure of one cell's Liberty: delay and transition entries (ns),
# energy entries (pJ), input capacitances and leakage states, each keyed
# by where it stands and with its kind (time, energy, other).
proc kilmaj::lib_entries {path} {
    set library [read_liberty $path]
    set cells [lib_groups $library cell]
    if {[llength $cells] != 1} {
        error "kilmaj: $path holds [llength $cells] cells, not one"
    }
    set cell [lindex $cells 0]
    set entries [dict create]
    foreach group [lib_groups $cell leakage_power] {
        dict set entries "leakage [lindex [lib_attr $group when] 0]" \
            [list other [lindex [lib_attr $group value] 0]]
    }
    foreach pin [lib_groups $cell pin] {
        set name [lindex $pin 1 0]
        foreach key {capacitance rise_capacitance fall_capacitance max_capacitance max_transition} {
            set value [lib_attr $pin $key]
            if {$value ne ""} {
                dict set entries "$name $key" [list other [lindex $value 0]]
            }
        }
        foreach {kind group keys} {
            time timing {cell_rise cell_fall rise_transition fall_transition}
            energy internal_power {rise_power fall_power}
        } {
            foreach timing [lib_groups $pin $group] {
                set related [lindex [lib_attr $timing related_pin] 0]
                foreach key $keys {
                    set table [lindex [lib_groups $timing $key] 0]
                    if {$table eq ""} {
                        error "kilmaj: $path has no $key from $related to $name"
                    }
                    set i 0
                    foreach row [lindex [lib_table $table] 2] {
                        set j 0
                        foreach value $row {
                            dict set entries "$related $name $key $i,$j" [list $kind $value]
                            incr j
                        }
                        incr i
                    }
                }
            }
        }
    }
    dict for {key entry} $entries {
        if {![string is double -strict [lindex $entry 1]]} {
            error "kilmaj: $path has no number at $key: '[lindex $entry 1]'"
        }
    }
    return $entries
}

# Entries of NEW that moved from OLD beyond 1%, or beyond 1% and 0.5 ps for
# a time, most moved first: {key kind old new relative}. An entry that one
# file has and the other lacks fails.
proc kilmaj::lib_moved {old new} {
    set before [lib_entries $old]
    set after [lib_entries $new]
    foreach key [dict keys $before] {
        if {![dict exists $after $key]} {
            error "kilmaj: $new has no $key"
        }
    }
    foreach key [dict keys $after] {
        if {![dict exists $before $key]} {
            error "kilmaj: $old has no $key"
        }
    }
    set moved {}
    dict for {key entry} $before {
        lassign $entry kind a
        set b [lindex [dict get $after $key] 1]
        set difference [expr {abs($b - $a)}]
        set relative [expr {$a == 0 ? ($difference == 0 ? 0.0 : Inf) : $difference / abs($a)}]
        if {$relative > 0.01 && ($kind ne "time" || $difference > 0.0005)} {
            lappend moved [list $key $kind $a $b $relative]
        }
    }
    return [lsort -real -decreasing -index 4 $moved]
}
