# Sizing sweep of maj3_1's minority stage on the schematic (no layout), at
# tt, 1.8 V, 25 C: A to X with B = 1 and C = 0, a 53.1 ps input transition
# (20-80%) and a 3.39 fF load. Prints the delays and the charge that A draws
# while it rises. Run: tclsh study/maj3_1_sizing.tcl (writes build/study/).

source [file join [file dirname [info script]] .. tcl kilmaj.tcl]

set run [file join $kilmaj::root build study maj3_1_sizing]
file mkdir $run
kilmaj::write_spiceinit $run
set models [kilmaj::models_path]

proc deck {models wn wp} {
    set text "* maj3_1 sizing, stage $wn/$wp um\n.lib \"$models\" tt\n.temp 25\n"
    append text ".subckt stage A B C VGND VNB VPB VPWR X\n"
    foreach {name d g s} {N1 nx A VGND N2 nx B VGND N3 m C nx N4 m A nm N5 nm B VGND} {
        append text "X$name $d $g $s VNB sky130_fd_pr__nfet_01v8 w=$wn l=0.15\n"
    }
    foreach {name d g s} {P1 pz A VPWR P2 pz B VPWR P3 m C pz P4 m A pm P5 pm B VPWR} {
        append text "X$name $d $g $s VPB sky130_fd_pr__pfet_01v8 w=$wp l=0.15\n"
    }
    append text "XN6 X m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    append text "XP6 X m VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends\n"
    append text "X1 A B C 0 0 vdd vdd X stage\nVvdd vdd 0 1.8\nVB B 0 1.8\nVC C 0 0\n"
    append text "VA A 0 pwl(0 0 1n 0 {1n+0.0531329n/0.6} 1.8 4n 1.8 {4n+0.0531329n/0.6} 0)\n"
    append text "C1 X 0 3.38867f\n.option method=gear reltol=1e-4\n.tran 1p 8n\n"
    append text ".meas tran rise trig v(A) val=0.9 rise=1 targ v(X) val=0.9 rise=1\n"
    append text ".meas tran fall trig v(A) val=0.9 fall=1 targ v(X) val=0.9 fall=1\n"
    append text ".meas tran charge integ i(VA) from=0.5n to=3.9n\n.end\n"
    return $text
}

puts [format "%-10s %9s %9s %9s" "n/p um" "rise ps" "fall ps" "A fC"]
foreach {wn wp} {0.42 0.42 0.42 0.64 0.42 0.84 0.65 1.0} {
    set path [file join $run stage_${wn}_$wp.sp]
    set f [open $path w]
    puts $f [deck $models $wn $wp]
    close $f
    set here [pwd]
    cd $run
    set log [exec ngspice -b [file tail $path] 2>@1]
    cd $here
    set values {}
    foreach name {rise fall charge} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $log -> value]} {
            error "study: no $name for $wn/$wp um"
        }
        lappend values $value
    }
    lassign $values rise fall charge
    puts [format "%-10s %9.1f %9.1f %9.2f" $wn/$wp [expr {$rise * 1e12}] [expr {$fall * 1e12}] [expr {abs($charge) * 1e15}]]
}
