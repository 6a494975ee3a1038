# tclsh study/lsup_fall_gap.tcl : the extracted lsup_1's fall after a real
# rise against the fall from the DC state and the committed Liberty, at tt,
# ss and ss_n40C_1v60. A is an ideal ramp at the corner's VDDL for the
# table's transition of index point 2 (53.1 ps, 20% to 80%, so a ramp of
# that over 0.6), X carries index point 2 of the load (3.39 fF). The fall
# is run from the DC state with A high and at each gap after a rise from
# the DC state with A low, and timed from A's 50% to X's 50%.
# Needs build/extracted/lsup_1.spice.

source [file join [file dirname [info script]] .. tcl kilmaj.tcl]

set gaps {5e-9 20e-9 100e-9 300e-9 2e-6}

proc kilmaj::lsup_fall_at {sessionVar points stop vddl vdd} {
    upvar $sessionVar session
    set lines [spice_do session [list "alter @va\[pwl\] = \[ [join $points] \]" \
        "tran 1p $stop 0 2p" \
        "meas tran a_f when v(a)=[expr {$vddl / 2.0}] fall=last" \
        "meas tran x_f when v(x)=[expr {$vdd / 2.0}] fall=last" \
        {echo "@@value a_f $&a_f"} {echo "@@value x_f $&x_f"} "destroy all"]]
    set values [echoed $lines {a_f x_f}]
    return [expr {([dict get $values x_f] - [dict get $values a_f]) * 1e12}]
}

namespace eval kilmaj {
    set netlist [file join $scratch extracted lsup_1.spice]
    foreach corner {tt ss ss_n40C_1v60} {
        set conditions [corner_conditions $corner]
        set vdd [dict get $conditions vdd]
        set vddl [dict get $conditions vddl]
        set slew [lindex [dict get [corner $corner] transition_index] 2]
        set load [lindex [dict get [corner $corner] load_index] 2]
        set ramp [expr {$slew * 1e-9 / 0.6}]
        set group [liberty_cell [file join $root lib kilmaj__$corner lsup_1.lib] lsup_1]
        set table 0
        foreach timing [lib_groups [output_group $group X] timing] {
            foreach fall [lib_groups $timing cell_fall] {
                set table [expr {[table_at $fall $slew $load "lsup_1 cell_fall"] * 1e3}]
            }
        }

        set folder [file join $scratch study lsup_fall_gap $corner]
        file mkdir $folder
        set deck "* lsup_1 fall after a rise\n[corner_header $corner]\n.include \"$netlist\"\n"
        append deck ".option method=gear reltol=1e-4\nVvpwr VPWR 0 $vdd\nVvddl VDDL 0 $vddl\n"
        append deck "Va A 0 pwl(0 0 1n 0)\nXs A VDDL 0 0 VPWR VPWR X lsup_1\nCx X 0 [expr {$load * 1e-12}]\n.end\n"
        write_atomic [file join $folder deck.sp] $deck
        set session [spice_open $folder]
        spice_load session deck.sp

        set dc [lsup_fall_at session [list 0 $vddl 10n $vddl [expr {10e-9 + $ramp}] 0] 30n $vddl $vdd]
        set line [format "%s, %.1f ps, %.2f fF: table %.1f ps, from DC %.1f ps" $corner [expr {$slew * 1e3}] [expr {$load * 1e3}] $table $dc]
        foreach gap $gaps {
            set t1 [expr {10e-9 + $ramp + $gap}]
            set points [list 0 0 10n 0 [expr {10e-9 + $ramp}] $vddl $t1 $vddl [expr {$t1 + $ramp}] 0]
            set fall [lsup_fall_at session $points [expr {$t1 + 20e-9}] $vddl $vdd]
            append line [format ", %g ns after a rise %.1f ps (%+.1f%%)" [expr {$gap * 1e9}] $fall [expr {100.0 * ($fall - $table) / $table}]]
        }
        spice_close session
        puts $line
    }
}
