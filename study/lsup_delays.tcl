# lsup_1's A to X delays at tt with VDDL at the datapath's 0.9 V, at the
# slow corners' 0.81 V and at the stated minimum of tt (char/lsup_1.tcl).
# Each VDDL is a characterisation of the extracted lsup_1 by kilmaj::char,
# the same as make lib at tt but for VDDL, written under build/study; the
# delays are read at index point 2,2. Prints one line a VDDL.
#
#   tclsh study/lsup_delays.tcl

source [file join [file dirname [info script]] .. tcl kilmaj.tcl]

namespace eval kilmaj {
    set cell lsup_1
    set corner tt
    set netlist [file join $scratch extracted $cell.spice]
    set description [description $cell]
    set stated [dict get $description stated_vddl $corner]
    foreach vddl [list 0.9 0.81 $stated] {
        set conditions [corner $corner]
        dict set conditions vddl $vddl
        set path [file join $scratch study lsup_delays $vddl $cell.lib]
        char_library [dict create cell $cell corner $corner conditions $conditions \
            description $description ports [netlist_ports $netlist $cell] netlist $netlist \
            area [lef_area $cell] library kilmaj_study__$corner source build/extracted/$cell.spice \
            path $path run [file join $scratch char study lsup_delays $vddl]]
        set slew [lindex [dict get $conditions transition_index] 2]
        set load [lindex [dict get $conditions load_index] 2]
        set edges {}
        dict for {key entry} [lib_entries $path] {
            lassign $key related out table point
            if {$point eq "2,2" && $table in {cell_rise cell_fall rise_transition fall_transition}} {
                dict set edges $table [expr {[lindex $entry 1] * 1e3}]
            }
        }
        puts [format "VDDL %s V at %s (%s ns, %.3g fF): A to X rise %.1f ps, fall %.1f ps; X rise transition %.1f ps, fall %.1f ps" \
            $vddl $corner $slew [expr {$load * 1e3}] [dict get $edges cell_rise] [dict get $edges cell_fall] \
            [dict get $edges rise_transition] [dict get $edges fall_transition]]
    }
}
