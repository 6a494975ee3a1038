# tclsh study/lsup_nodes.tcl : the extracted lsup_1 on the lsup_vddl
# bench's deck (A driven by maj3_1 at the corner's VDDL, 5 fF on X) at tt,
# ss and ss_n40C_1v60. Prints lsup_1's nodes and VPWR's current 1 ns,
# 10 ns and 1 us after A settles from a rise and from a fall, and after A
# returns from the widest glitch of maj3_1's inputs that leaves X high.
# Needs build/extracted/maj3_1.spice and lsup_1.spice.

source [file join [file dirname [info script]] .. tcl kilmaj.tcl]

set nodes {x xshifter.e xshifter.o xshifter.d xshifter.h xshifter.q xshifter.r xshifter.s1 xshifter.s2}

proc kilmaj::lsup_nodes_at {sessionVar nodes times} {
    upvar $sessionVar session
    set rows {}
    foreach {label at} $times {
        set line [format "  %-6s" $label]
        foreach node $nodes {
            append line [format " %s %.3f" [lindex [split $node .] end] [lsup_find session "v($node)" $at]]
        }
        set lines [spice_do session [list "meas tran i_at find i(vvpwr) at=$at" {echo "@@value i_at $&i_at"}]]
        append line [format " I(VPWR) %.3g nA" [lsup_drawn_na $lines i_at]]
        lappend rows $line
    }
    return $rows
}

namespace eval kilmaj {
    set driver [file join $scratch extracted maj3_1.spice]
    set netlist [file join $scratch extracted lsup_1.spice]
    foreach corner {tt ss ss_n40C_1v60} {
        set conditions [corner_conditions $corner]
        set vdd [dict get $conditions vdd]
        set vddl [dict get $conditions vddl]
        set high [expr {0.99 * $vddl}]
        set low [expr {0.01 * $vddl}]
        set session [lsup_session $corner [file join $scratch study lsup_nodes $corner] "" [list $driver $netlist]]

        # FULL EDGES
        lassign [lsup_edges session $vddl 10e-9 [dict get $lsup::window $corner]] t1 stop
        foreach {edge level from} [list rise $high 10e-9 fall $low $t1] {
            set settled [lsup_when session "v(a)" $level $edge $from]
            puts "$corner vdd $vdd vddl $vddl, A settled after its $edge:"
            puts [join [lsup_nodes_at session $nodes [list 1ns [expr {$settled + 1e-9}] \
                10ns [expr {$settled + 10e-9}] 1us [expr {$settled + 1e-6}]]] \n]
        }
        spice_do session [list "destroy all"]

        # WIDEST GLITCH WITHOUT A FALL OF X
        set settle [dict get $lsup::glitch_settle $corner]
        set runs [lsup_glitch_sweep [list kilmaj::lsup_glitch_point session $vddl $vdd $settle]]
        set widest ""
        foreach run $runs {
            if {![dict get $run fell] && ($widest eq "" || [dict get $run width] > [dict get $widest width])} {
                set widest $run
            }
        }
        set width [dict get $widest width]
        set back [dict get [lsup_glitch_point session $vddl $vdd $settle $width] back]
        # lsup_glitch_point destroys its vectors, so the glitch is run again to read them
        set t0 10e-9
        set edge $lsup::glitch_edge
        set points [list 0 $vddl $t0 $vddl [expr {$t0 + $edge}] 0 [expr {$t0 + $edge + $width}] 0 \
            [expr {$t0 + 2 * $edge + $width}] $vddl]
        set stop [expr {$back + 1.2e-6}]
        spice_do session [list "alter @vin\[pwl\] = \[ [join $points] \]" "tran [expr {$stop / 2000.0}] $stop 0 [expr {$stop / 2000.0}]"]
        puts "$corner glitch of [format %.4g [expr {$width * 1e9}]] ns, X down to [format %.3f [dict get $widest x_min]] V, A back at [format %.4g [expr {$back * 1e9}]] ns:"
        puts [join [lsup_nodes_at session $nodes [list 1ns [expr {$back + 1e-9}] \
            10ns [expr {$back + 10e-9}] 1us [expr {$back + 1e-6}]]] \n]
        spice_close session
    }
}
