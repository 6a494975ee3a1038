# Delays of one cell read from the committed Liberty at every corner of
# both configurations: every arc's rise and fall at index point 2,2 of the
# corner's own table, and the slowest of them. Prints one line a corner.
#
#   tclsh study/corner_delays.tcl CELL

source [file join [file dirname [info script]] .. tcl kilmaj.tcl]

set cell [lindex $argv 0]
if {$cell eq ""} {
    puts stderr "usage: tclsh study/corner_delays.tcl CELL"
    exit 2
}
foreach corner $kilmaj::corners::names {
    set path [file join $kilmaj::root lib kilmaj__$corner $cell.lib]
    if {![file exists $path]} continue
    set entries [kilmaj::lib_entries $path]
    set conditions [kilmaj::corner $corner]
    set slew [lindex [dict get $conditions transition_index] 2]
    set load [lindex [dict get $conditions load_index] 2]
    set arcs {}
    set worst 0.0
    set worst_arc ""
    dict for {key entry} $entries {
        lassign $key related out table point
        if {$point ne "2,2" || $table ni {cell_rise cell_fall}} continue
        set value [expr {[lindex $entry 1] * 1e3}]
        dict set arcs "$related to $out" $table $value
        if {$value > $worst} {
            set worst $value
            set worst_arc "$related to $out [string range $table 5 end]"
        }
    }
    set text [join [lmap {arc edges} $arcs {
        format "%s %.4g / %.4g" $arc [dict get $edges cell_rise] [dict get $edges cell_fall]
    }] ", "]
    puts [format "%s (%s ns, %.3g fF): %s; slowest %.4g ps, %s" $corner $slew [expr {$load * 1e3}] $text $worst $worst_arc]
}
