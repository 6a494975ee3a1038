# lsup_1's current-mirror circuit, extracted, and the cross-coupled one it
# replaced (tests/cases/lsup_1_cut.cdl) on the lsup_vddl bench's own deck: A
# driven by the extracted maj3_1 at VDDL, 5 fF on X. At each corner and
# VDDL it prints full swing (kilmaj::lsup_point), VPWR's current 1 us after
# A settles high and low (kilmaj::lsup_quiet) and the same states at DC.
# For the mirror it then holds A high for a window and prints its nodes o
# and d at the window's end, with VPWR's level: o is held by the mirror's
# subthreshold current through XPM1-3, set by d.
# Needs build/extracted/maj3_1.spice and lsup_1.spice (signoff extract
# signoff/kilmaj.toml maj3_1 lsup_1).
#
#   tclsh study/lsup_mirror.tcl

source [file join [file dirname [info script]] .. tcl kilmaj.tcl]

# o and d of the mirror WINDOW after maj3_1's input rises, as o=V d=V
proc kilmaj::lsup_mirror_nodes {sessionVar vddl window} {
    upvar $sessionVar session
    set stop [expr {10e-9 + $window}]
    spice_do session [list "alter vvddl = $vddl" "alter @vin\[pwl\] = \[ 0 0 10n 0 11n $vddl \]" \
        "tran [expr {$window / 2000.0}] $stop 0 [expr {$window / 2000.0}]"]
    set o [lsup_find session "v(xshifter.o)" $stop]
    set d [lsup_find session "v(xshifter.d)" $stop]
    spice_do session [list "destroy all"]
    return [format "o=%.4f d=%.4f" $o $d]
}

namespace eval kilmaj {
    set driver [file join $scratch extracted maj3_1.spice]
    set schematics [list mirror [file join $scratch extracted lsup_1.spice] \
        previous [file join $root tests cases lsup_1_cut.cdl]]
    puts [format "%-9s %-13s %6s %5s %12s %12s %12s %12s" \
        circuit corner vddl full iq_rise_na iq_fall_na dc_high_na dc_low_na]
    foreach {name path} $schematics {
        foreach corner {tt ss ss_n40C_1v60} {
            set vdd [dict get [corner_conditions $corner] vdd]
            set folder [file join $scratch study lsup_mirror $name $corner]
            set window [dict get $lsup::window $corner]
            foreach vddl [list [dict get [corner_conditions $corner] vddl] 0.70] {
                set session [lsup_session $corner $folder "" [list $driver $path]]
                lassign [lsup_point session $vddl $vdd $window] moved settled full
                lassign [lsup_quiet session $vddl $window] rise fall
                lassign [lsup_quiet_dc session $vddl] dc_high dc_low
                set nodes ""
                if {$name eq "mirror"} {
                    set nodes [lsup_mirror_nodes session $vddl $window]
                }
                spice_close session
                puts [format "%-9s %-13s %6.2f %5s %12s %12s %12s %12s %s" \
                    $name $corner $vddl $full $rise $fall $dc_high $dc_low $nodes]
            }
        }
    }
}
