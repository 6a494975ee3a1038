# lsup_1's current-mirror circuit, extracted, and the cross-coupled one it
# replaced (tests/cases/lsup_1_cut.cdl) on the lsup_vddl bench's own deck: A
# driven by the extracted maj3_1 at VDDL, 5 fF on X. At each corner and
# VDDL it prints full swing (kilmaj::lsup_point), VPWR's current 1 us after
# A settles high and low (kilmaj::lsup_quiet) and the same states at DC.
# For the mirror it then holds A high for a window and prints its nodes o
# and d at the window's end, with VPWR's level: o is held by the mirror's
# subthreshold current through XPM1-3, set by d. Last, at tt with A an ideal
# 0.1 ns ramp from 0 to 0.9 V and 5 fF on X, it prints A to X rise, the fall
# 2 us after that rise and the fall from the DC state with A high, each
# from A's 50% to X's 50%.
# Needs build/extracted/maj3_1.spice and lsup_1.spice (signoff extract
# signoff/kilmaj.toml maj3_1 lsup_1).
#
#   tclsh study/lsup_mirror.tcl

source [file join [file dirname [info script]] .. tcl kilmaj.tcl]

# o and d of the mirror WINDOW after maj3_1's input rises, as o=V d=V
proc kilmaj::lsup_mirror_nodes {sessionVar vddl window} {
    upvar $sessionVar session
    set t1 [lindex [lsup_edges session $vddl 10e-9 $window] 0]
    set o [lsup_find session "v(xshifter.o)" $t1]
    set d [lsup_find session "v(xshifter.d)" $t1]
    spice_do session [list "destroy all"]
    return [format "o=%.4f d=%.4f" $o $d]
}

# A to X delays of NETLIST at tt in FOLDER: {rise fall_after_rise fall_from_dc} in ps
proc kilmaj::lsup_fall_history {netlist folder} {
    file mkdir $folder
    set deck "* lsup_1 fall after a real rise and from DC\n[corner_header tt]\n.include \"$netlist\"\n"
    append deck ".option method=gear reltol=1e-4\nVvpwr VPWR 0 1.8\nVvddl VDDL 0 0.9\n"
    append deck "Va A 0 pwl(0 0 10n 0 10.1n 0.9 2010n 0.9 2010.1n 0)\n"
    append deck "Xs A VDDL 0 0 VPWR VPWR X lsup_1\nCx X 0 5f\n.end\n"
    write_atomic [file join $folder history.sp] $deck
    set session [spice_open $folder]
    spice_load session history.sp
    set lines [spice_do session [list "tran 1p 2020n 0 1p" \
        "meas tran a_r when v(a)=0.45 rise=1" "meas tran x_r when v(x)=0.9 rise=1" \
        "meas tran a_f when v(a)=0.45 fall=1" "meas tran x_f when v(x)=0.9 fall=1" \
        {echo "@@value rise $&x_r $&a_r"} {echo "@@value fall $&x_f $&a_f"} "destroy all" \
        "alter @va\[pwl\] = \[ 0 0.9 10n 0.9 10.1n 0 \]" "tran 1p 30n 0 1p" \
        "meas tran a_d when v(a)=0.45 fall=1" "meas tran x_d when v(x)=0.9 fall=1" \
        {echo "@@value dc $&x_d $&a_d"} "destroy all"]]
    spice_close session
    set delays {}
    foreach name {rise fall dc} {
        if {![regexp -line "^@@value $name (\\S+) (\\S+)$" [join $lines \n] -> x a]} {
            error "kilmaj::lsup_fall_history: no $name delay"
        }
        lappend delays [format %.1f [expr {($x - $a) * 1e12}]]
    }
    return $delays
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
    lassign [lsup_fall_history [file join $scratch extracted lsup_1.spice] \
        [file join $scratch study lsup_mirror history]] rise fall dc
    puts "tt, 0.1 ns, 5 fF: A to X rise $rise ps, fall after the rise $fall ps, fall from DC $dc ps"
}
