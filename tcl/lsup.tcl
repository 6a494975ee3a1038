# LSUP_1 AT LOW VDDL

namespace eval kilmaj::lsup {
    variable settle_fraction 0.01 ;# A and X within 1% of their rails
    variable after_a 50e-9        ;# X must be there this long after A
    variable load 5e-15
    variable step 1e-3            ;# the sweep's VDDL step
    variable edge 1e-9            ;# the input edge of maj3_1, the driver
    # First window after each edge, by corner: long enough for maj3_1 to
    # settle at the lowest VDDL swept there, doubled while it is not
    variable window {tt 2e-6 ss 2e-6 ss_n40C_1v60 10e-6}
    variable window_tries 2
    variable quiet_after 1e-6     ;# VPWR's current is averaged this long after A settles
    variable quiet_span 100e-9
    # A glitch: maj3_1's inputs fall and rise again with these edges while
    # A is settled high. Widths are doubled from glitch_first until X
    # falls, glitch_doublings times at most, and then halved between the
    # widest without a fall and the narrowest with one glitch_halvings
    # times. A grid of glitch_grid steps up to that narrowest fall follows,
    # then glitch_refine halvings of the step about the worst width so far,
    # because a partial dip of o can draw most in a peak some 20 ps wide.
    # A must be back within glitch_settle of the inputs' return.
    variable glitch_edge 0.2e-9
    variable glitch_first 0.1e-9
    variable glitch_doublings 14
    variable glitch_halvings 8
    variable glitch_grid 48
    variable glitch_refine 6
    variable glitch_settle {tt 1e-6 ss 1e-6 ss_n40C_1v60 4e-6}
}

# X within the settle fraction of RAIL (VPWR or 0) for a swing VDD
proc kilmaj::lsup_full {value rail vdd} {
    foreach v [list $value $rail $vdd] {
        if {![string is double -strict $v]} {
            error "kilmaj::lsup: not a level: '$v'"
        }
    }
    return [expr {abs($value - $rail) <= $lsup::settle_fraction * $vdd}]
}

# The stated minimum from STEPS, {vddl full ...} from the highest VDDL
# down: the lowest VDDL above which every step gave full swing
proc kilmaj::lsup_stated {steps} {
    if {[llength $steps] == 0 || [llength $steps] % 2} {
        error "kilmaj::lsup: no sweep to state a minimum from"
    }
    set stated ""
    set last Inf
    foreach {vddl full} $steps {
        if {![string is double -strict $vddl] || $vddl >= $last} {
            error "kilmaj::lsup: the sweep does not fall step by step at '$vddl'"
        }
        set last $vddl
        if {$full ni {0 1}} {
            error "kilmaj::lsup: step $vddl V has no result"
        }
        if {!$full} break
        set stated $vddl
    }
    if {$stated eq ""} {
        error "kilmaj::lsup: the first step of the sweep, [lindex $steps 0] V, gives no full swing"
    }
    return $stated
}

# A deck of lsup_1 driven by maj3_1 (its three inputs tied) at VDDL, with
# the header HEADER (models and temperature) and the two netlists. MODE
# tran drives maj3_1 from a pwl source, dc from VDDL times the triangle
# of Vk (0 to 1 rises, 1 to 2 falls).
proc kilmaj::lsup_deck {header netlists vdd {mode tran}} {
    set deck "* kilmaj::lsup lsup_1 driven by maj3_1 at VDDL\n$header\n"
    foreach netlist $netlists {
        append deck ".include \"$netlist\"\n"
    }
    append deck ".option method=gear reltol=1e-4\n"
    append deck "Vvpwr VPWR 0 $vdd\n"
    append deck "Vvddl VDDL 0 0.9\n"
    if {$mode eq "dc"} {
        append deck "Vk k 0 0\n"
        append deck "Bin in 0 V = v(VDDL) * (v(k) < 1 ? v(k) : 2 - v(k))\n"
        # The state at k = 0, so that the first point's operating point
        # needs no gmin stepping; n1 and n2 are lsup_1's labelled nodes
        append deck ".nodeset v(x)=0 v(a)=0 v(xshifter.n1)=0 v(xshifter.n2)=$vdd\n"
    } else {
        append deck "Vin in 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0)\n"
    }
    append deck "Xdriver in in in 0 0 VDDL VDDL a maj3_1\n"
    append deck "Xshifter a VDDL 0 0 VPWR VPWR x lsup_1\n"
    append deck "Cx x 0 $lsup::load\n"
    append deck ".end\n"
    return $deck
}

# One VDDL point in SESSION: maj3_1's input rises at 10 ns and falls a
# window later. A must settle within 1% of VDDL and of 0, and X must then
# be within 1% of VPWR and of 0 on its own after_a later. A window that A
# does not settle in is doubled, up to window_tries times. Returns {moved
# settled full}: moved, A crossed half VDDL both ways (the driver switched
# at all); settled, A reached 1% of both levels. An A that moved but never
# settled is held off its level by the shifter's input stage, which draws
# its current through A, and counts as no full swing.
proc kilmaj::lsup_point {sessionVar vddl vdd window} {
    upvar $sessionVar session
    set t0 10e-9
    for {set try 0} {$try <= $lsup::window_tries} {incr try} {
        lassign [lsup_edges session $vddl $t0 $window] t1 stop
        set high [expr {(1 - $lsup::settle_fraction) * $vddl}]
        set low [expr {$lsup::settle_fraction * $vddl}]
        set half [expr {$vddl / 2.0}]
        set moved [expr {[lsup_when session "v(a)" $half rise $t0] ne ""
            && [lsup_when session "v(a)" $half fall $t1] ne ""}]
        set a_rise [lsup_when session "v(a)" $high rise $t0]
        set a_fall [lsup_when session "v(a)" $low fall $t1]
        if {$a_rise ne "" && $a_fall ne ""
                && $a_rise + $lsup::after_a < $t1 && $a_fall + $lsup::after_a < $stop} {
            set x_high [lsup_find session "v(x)" [expr {$a_rise + $lsup::after_a}]]
            set x_low [lsup_find session "v(x)" [expr {$a_fall + $lsup::after_a}]]
            spice_do session [list "destroy all"]
            set full [expr {[lsup_full $x_high $vdd $vdd] && [lsup_full $x_low 0 $vdd]}]
            return [list 1 1 $full]
        }
        spice_do session [list "destroy all"]
        set window [expr {2 * $window}]
    }
    return [list $moved 0 0]
}

# One transient of SESSION at VDDL: maj3_1's input rises at T0 and falls
# WINDOW later, and the run ends a window after that. Returns {t1 stop},
# the time of the fall and the end of the run.
proc kilmaj::lsup_edges {sessionVar vddl t0 window} {
    upvar $sessionVar session
    set t1 [expr {$t0 + $window}]
    set stop [expr {$t1 + $window}]
    set points [list 0 0 $t0 0 [expr {$t0 + $lsup::edge}] $vddl $t1 $vddl [expr {$t1 + $lsup::edge}] 0]
    spice_do session [list "alter vvddl = $vddl" "alter @vin\[pwl\] = \[ [join $points] \]" \
        "tran [expr {$window / 2000.0}] $stop 0 [expr {$window / 2000.0}]"]
    return [list $t1 $stop]
}

# The time at which VECTOR crosses LEVEL on an EDGE after FROM, or an
# empty string when it never does
proc kilmaj::lsup_when {sessionVar vector level edge from} {
    upvar $sessionVar session
    if {[catch {spice_do session [list "meas tran t_when when $vector=$level td=$from $edge=1" \
            {echo "@@value t_when $&t_when"}]} lines]} {
        if {[string match "*t_when*" $lines]} {
            return ""
        }
        error $lines
    }
    return [dict get [echoed $lines t_when] t_when]
}

proc kilmaj::lsup_find {sessionVar vector at} {
    upvar $sessionVar session
    set lines [spice_do session [list "meas tran v_at find $vector at=$at" {echo "@@value v_at $&v_at"}]]
    return [dict get [echoed $lines v_at] v_at]
}

# A session at CORNER on the extracted lsup_1 and maj3_1, in FOLDER
proc kilmaj::lsup_session {corner folder {header ""} {netlists ""} {mode tran}} {
    variable scratch
    set conditions [corner_conditions $corner]
    if {$header eq ""} {
        set header [corner_header $corner]
    }
    if {$netlists eq ""} {
        set netlists [lmap cell {maj3_1 lsup_1} {file join $scratch extracted $cell.spice}]
    }
    foreach netlist $netlists {
        if {![file readable $netlist]} {
            error "kilmaj::lsup: no netlist $netlist; run signoff extract signoff/kilmaj.toml first"
        }
    }
    file mkdir $folder
    set f [open [file join $folder lsup.sp] w]
    puts -nonewline $f [lsup_deck $header $netlists [dict get $conditions vdd] $mode]
    close $f
    set session [spice_open $folder]
    spice_load session lsup.sp
    return $session
}

# QUIESCENT CURRENT

# The current drawn from VPWR in nA, from the echoed value NAME of
# VPWR's branch current, which ngspice gives as negative while VPWR
# sources current
proc kilmaj::lsup_drawn_na {lines name} {
    set value [dict get [echoed $lines $name] $name]
    return [format %.6g [expr {-1e9 * $value}]]
}

# VPWR's quiescent current at VDDL in one transient of SESSION: maj3_1's
# input rises at 10 ns and falls a window later. Each figure is the mean
# over quiet_span starting quiet_after past the time A came within 1% of
# VDDL or of 0. A window that does not hold that is doubled, up to
# window_tries times. Returns {rise_na fall_na}.
proc kilmaj::lsup_quiet {sessionVar vddl window} {
    upvar $sessionVar session
    set t0 10e-9
    set hold [expr {$lsup::quiet_after + $lsup::quiet_span}]
    for {set try 0} {$try <= $lsup::window_tries} {incr try} {
        lassign [lsup_edges session $vddl $t0 $window] t1 stop
        set a_rise [lsup_when session "v(a)" [expr {(1 - $lsup::settle_fraction) * $vddl}] rise $t0]
        set a_fall [lsup_when session "v(a)" [expr {$lsup::settle_fraction * $vddl}] fall $t1]
        if {$a_rise ne "" && $a_fall ne "" && $a_rise + $hold < $t1 && $a_fall + $hold < $stop} {
            set commands {}
            foreach {name settled} [list iq_rise $a_rise iq_fall $a_fall] {
                lappend commands "meas tran $name avg i(vvpwr) from=[expr {$settled + $lsup::quiet_after}] to=[expr {$settled + $hold}]"
            }
            set lines [spice_do session [list {*}$commands {*}[echo_values {iq_rise iq_fall}] "destroy all"]]
            return [list [lsup_drawn_na $lines iq_rise] [lsup_drawn_na $lines iq_fall]]
        }
        spice_do session [list "destroy all"]
        set tried $window
        set window [expr {2 * $window}]
    }
    error "kilmaj::lsup_quiet: at VDDL = $vddl V, A does not settle [format %g [expr {$hold * 1e9}]] ns before the next edge even in a window of [format %g [expr {$tried * 1e6}]] us"
}

# GLITCHES

# One glitch in SESSION at VDDL: maj3_1's inputs, settled at VDDL, fall at
# 10 ns, stay at 0 for WIDTH and rise again, each edge glitch_edge long.
# The run lasts SETTLE past the inputs' return plus the quiet window.
# Returns a dict: width, x_min (the lowest X after the glitch began), fell
# (x_min under half VPWR), a_min, back (when A last came back within 1%
# of VDDL, or the inputs' return when A never left it) and iq_na, VPWR's
# current averaged over quiet_span from quiet_after past back. An A that
# left 1% of VDDL and is not back in time fails.
proc kilmaj::lsup_glitch_point {sessionVar vddl vdd settle width} {
    upvar $sessionVar session
    set t0 10e-9
    set edge $lsup::glitch_edge
    set returned [expr {$t0 + 2 * $edge + $width}]
    set hold [expr {$lsup::quiet_after + $lsup::quiet_span}]
    set stop [expr {$returned + $settle + $hold}]
    set points [list 0 $vddl $t0 $vddl [expr {$t0 + $edge}] 0 \
        [expr {$t0 + $edge + $width}] 0 $returned $vddl]
    set step [expr {$stop / 2000.0}]
    set lines [spice_do session [list "alter vvddl = $vddl" "alter @vin\[pwl\] = \[ [join $points] \]" \
        "tran $step $stop 0 $step" \
        "meas tran x_min min v(x) from=$t0 to=$stop" \
        "meas tran a_min min v(a) from=$t0 to=$stop" \
        "meas tran a_end find v(a) at=[expr {$stop - $step}]" \
        {*}[echo_values {x_min a_min a_end}]]]
    set values [echoed $lines {x_min a_min a_end}]
    set high [expr {(1 - $lsup::settle_fraction) * $vddl}]
    set back $returned
    if {[dict get $values a_min] < $high} {
        # A can overshoot and dip more than once; its return is the last
        # rising crossing, and it must still be there at the end
        set back ""
        if {[dict get $values a_end] >= $high && ![catch {spice_do session [list \
                "meas tran a_back when v(a)=$high rise=last" {*}[echo_values a_back]]} lines]} {
            set back [dict get [echoed $lines a_back] a_back]
        }
        if {$back eq "" || $back + $hold > $stop} {
            spice_do session [list "destroy all"]
            error "kilmaj::lsup_glitch: at VDDL = $vddl V, A is not back within 1% of VDDL [format %g [expr {$settle * 1e6}]] us after a glitch of [format %g [expr {$width * 1e9}]] ns"
        }
    }
    set lines [spice_do session [list \
        "meas tran iq avg i(vvpwr) from=[expr {$back + $lsup::quiet_after}] to=[expr {$back + $hold}]" \
        {*}[echo_values iq] "destroy all"]]
    set x_min [dict get $values x_min]
    return [dict create width $width x_min $x_min fell [expr {$x_min < $vdd / 2.0}] \
        a_min [dict get $values a_min] back $back iq_na [lsup_drawn_na $lines iq]]
}

# The glitch widths of one sweep, each run by the command prefix RUN with
# the width appended, in the caller's frame, which returns a dict with at
# least fell and iq_na.
# Widths are doubled from glitch_first until X falls, then halved between
# the widest without a fall and the narrowest with one. A grid up to the
# narrowest fall follows, then a search about the worst run: at each of
# glitch_refine steps the widths half a step either side are run and the
# worst of all runs so far is kept, and the step is halved. Returns the
# list of every run's dict, in the order run. A sweep in which X never
# falls, or a run without fell or iq_na, fails.
proc kilmaj::lsup_glitch_sweep {run} {
    set runs {}
    set lo 0.0
    set hi ""
    set width $lsup::glitch_first
    for {set i 0} {$i <= $lsup::glitch_doublings} {incr i} {
        set result [lsup_glitch_checked [uplevel 1 [list {*}$run $width]] $width]
        lappend runs $result
        if {[dict get $result fell]} {
            set hi $width
            break
        }
        set lo $width
        set width [expr {2 * $width}]
    }
    if {$hi eq ""} {
        error "kilmaj::lsup_glitch: X did not fall for any glitch up to [format %g [expr {$lo * 1e9}]] ns"
    }
    for {set i 0} {$i < $lsup::glitch_halvings} {incr i} {
        set width [expr {($lo + $hi) / 2.0}]
        set result [lsup_glitch_checked [uplevel 1 [list {*}$run $width]] $width]
        lappend runs $result
        if {[dict get $result fell]} {
            set hi $width
        } else {
            set lo $width
        }
    }

    # GRID AND SEARCH ABOUT THE WORST
    set step [expr {$hi / double($lsup::glitch_grid)}]
    for {set k 1} {$k < $lsup::glitch_grid} {incr k} {
        set width [expr {$k * $step}]
        lappend runs [lsup_glitch_checked [uplevel 1 [list {*}$run $width]] $width]
    }
    for {set i 0} {$i < $lsup::glitch_refine} {incr i} {
        set centre [dict get [lsup_glitch_worst $runs] width]
        foreach width [list [expr {$centre - $step / 2.0}] [expr {$centre + $step / 2.0}]] {
            if {$width > 0} {
                lappend runs [lsup_glitch_checked [uplevel 1 [list {*}$run $width]] $width]
            }
        }
        set step [expr {$step / 2.0}]
    }
    return $runs
}

# Whether V is a finite number
proc kilmaj::lsup_finite {v} {
    return [expr {[string is double -strict $v] && ![catch {expr {abs($v) < 1e300}} finite] && $finite}]
}

proc kilmaj::lsup_glitch_checked {result width} {
    if {![dict exists $result width]} {
        dict set result width $width
    }
    foreach {key test} {fell {$v in {0 1}} iq_na {[lsup_finite $v]}} {
        if {![dict exists $result $key]} {
            error "kilmaj::lsup_glitch: the run of [format %g [expr {$width * 1e9}]] ns gives no $key"
        }
        set v [dict get $result $key]
        if {![expr $test]} {
            error "kilmaj::lsup_glitch: the run of [format %g [expr {$width * 1e9}]] ns gives $key '$v'"
        }
    }
    return $result
}

# The run of RUNS (dicts from lsup_glitch_sweep) with the greatest iq_na;
# of equal currents, the first. No runs fail.
proc kilmaj::lsup_glitch_worst {runs} {
    if {[llength $runs] == 0} {
        error "kilmaj::lsup_glitch: no glitch was run"
    }
    set worst ""
    foreach result $runs {
        set iq [dict get $result iq_na]
        if {![lsup_finite $iq]} {
            error "kilmaj::lsup_glitch: a current of '$iq' nA"
        }
        if {$worst eq "" || $iq > [dict get $worst iq_na]} {
            set worst $result
        }
    }
    return $worst
}

# The greater of two currents in nA, the full rise's and the worst
# glitch's; either one not a number fails
proc kilmaj::lsup_greater {a b} {
    foreach v [list $a $b] {
        if {![lsup_finite $v]} {
            error "kilmaj::lsup: a current of '$v' nA"
        }
    }
    return [expr {$a >= $b ? $a : $b}]
}

# VPWR's current in nA at the DC operating points of SESSION's deck with
# maj3_1's inputs held at VDDL and at 0. Returns {high_na low_na}.
proc kilmaj::lsup_quiet_dc {sessionVar vddl} {
    upvar $sessionVar session
    set currents {}
    foreach level [list $vddl 0] {
        set points [list 0 $level 1n $level 2n $level 3n $level 4n $level]
        set lines [spice_do session [list "alter vvddl = $vddl" "alter @vin\[pwl\] = \[ [join $points] \]" \
            "op" {echo "@@value iq_dc $&vvpwr#branch"} "destroy all"]]
        lappend currents [lsup_drawn_na $lines iq_dc]
    }
    return $currents
}

# The stated VDDL minimum of CORNER, from char/lsup_1.tcl
proc kilmaj::lsup_stated_v {corner} {
    set description [description lsup_1]
    if {![dict exists $description stated_vddl $corner]} {
        error "kilmaj::lsup: char/lsup_1.tcl states no VDDL minimum for corner $corner; make lsup-sweep writes it"
    }
    return [dict get $description stated_vddl $corner]
}

# SWEEP

# One corner's sweep, from the corner's vddl down in 1 mV steps until full
# swing is lost; writes {vddl full ...} to build/lsup/sweep/CORNER.steps.
# A step at which the driver never switched stops the sweep with an error.
proc kilmaj::lsup_sweep_corner {corner} {
    variable scratch
    set conditions [corner_conditions $corner]
    set vdd [dict get $conditions vdd]
    set folder [file join $scratch lsup sweep $corner]
    set session [lsup_session $corner $folder]
    set window [dict get $lsup::window $corner]
    set steps {}
    set vddl [dict get $conditions vddl]
    set full 1
    while {$full && $vddl > 0.2} {
        lassign [lsup_point session $vddl $vdd $window] moved settled full
        if {!$moved} {
            spice_close session
            error "kilmaj::lsup_sweep $corner: maj3_1 did not switch at VDDL = $vddl V"
        }
        lappend steps $vddl $full
        set vddl [format %.3f [expr {$vddl - $lsup::step}]]
    }
    spice_close session
    write_atomic [file join $scratch lsup sweep $corner.steps] "$steps\n"
    puts "kilmaj::lsup_sweep $corner: [expr {[llength $steps] / 2}] steps, stated [lsup_stated $steps] V"
    return $steps
}

# char/lsup_1.tcl from the sweeps of CORNERS, each read from its steps file
proc kilmaj::lsup_write {corners} {
    variable root
    variable scratch
    set stated {}
    set notes {}
    foreach corner $corners {
        set steps [string trim [read_text [file join $scratch lsup sweep $corner.steps] "sweep of $corner"]]
        lappend stated $corner [lsup_stated $steps]
        lappend notes "# $corner: [expr {[llength $steps] / 2}] steps from [lindex $steps 0] V, full swing lost at [lindex $steps end-1] V"
    }
    set text "[generated_header {kilmaj::lsup_sweep and kilmaj::lsup_write (make lsup-sweep)} "the extracted lsup_1 and maj3_1"]\n"
    append text "# lsup_1: X = A, A referred to VDDL; stated_vddl is the lowest VDDL at each\n"
    append text "# corner above which every 1 mV step gave full swing (tcl/lsup.tcl)\n"
    append text "[join $notes \n]\n\n"
    append text "kilmaj::describe lsup_1 \{\n"
    append text "    inputs {A}\n"
    append text "    outputs {X {A}}\n"
    append text "    input_supply {A VDDL}\n"
    append text "    attributes {is_level_shifter true level_shifter_type LH}\n"
    append text "    pin_attributes {A {level_shifter_data_pin true}}\n"
    append text "    stated_vddl \{$stated\}\n"
    append text "\}\n"
    write_atomic [file join $root char lsup_1.tcl] $text
    return $stated
}

# DC CHECK

# The same deck as a DC sweep: at each VDDL, maj3_1's input is swept from 0
# up to VDDL and back to 0 (the triangle k from 0 to 2), each point starting
# from the last, so that the latch keeps its state until it must flip. Full
# swing holds when X is within 1% of VPWR at the top and of 0 at the end.
# Returns {vddl full ...} from HIGH down to LOW in 1 mV steps.
proc kilmaj::lsup_dc {corner high low {folder ""}} {
    variable scratch
    if {$folder eq ""} {
        set folder [file join $scratch lsup dc $corner]
    }
    set vdd [dict get [corner_conditions $corner] vdd]
    set session [lsup_session $corner $folder "" "" dc]
    set steps {}
    for {set vddl $high} {$vddl >= $low - 1e-9} {set vddl [format %.3f [expr {$vddl - $lsup::step}]]} {
        set lines [spice_do session [list "alter vvddl = $vddl" "dc vk 0 2 0.02" \
            "meas dc x_top find v(x) at=1" "meas dc x_end find v(x) at=2" \
            {echo "@@value x_top $&x_top"} {echo "@@value x_end $&x_end"} "destroy all"]]
        set values [echoed $lines {x_top x_end}]
        lappend steps $vddl [expr {[lsup_full [dict get $values x_top] $vdd $vdd]
            && [lsup_full [dict get $values x_end] 0 $vdd]}]
    }
    spice_close session
    return $steps
}

# BENCH

# The lsup_vddl bench of signoff: lsup_1 at the corner's stated VDDL
# minimum and 10 mV below it, A driven by maj3_1, and VPWR's quiescent
# current after each edge of A at the corner's own VDDL. Runs in
# SIGNOFF_DIR on SIGNOFF_NETLIST with SIGNOFF_HEADER, and fails when A
# moved at neither point, so that a driver that never switched is never
# read as a shifter that failed. An A that moved but did not settle was
# held off its level by the shifter's input stage, and that point has no
# full swing.
proc kilmaj::lsup_vddl {} {
    variable scratch
    global env
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER} {
        if {![info exists env($name)]} {
            error "kilmaj::lsup_vddl: $name is not set; signoff runs this bench"
        }
    }
    set corner $env(SIGNOFF_CORNER)
    set vdd $env(SIGNOFF_VDD)
    set stated [lsup_stated_v $corner]
    set netlists [list [file join $scratch extracted maj3_1.spice] $env(SIGNOFF_NETLIST)]
    set session [lsup_session $corner [file join $env(SIGNOFF_DIR) lsup] \
        ".include \"$env(SIGNOFF_HEADER)\"" $netlists]
    set window [dict get $lsup::window $corner]
    set results {}
    foreach {name vddl} [list at_stated $stated below_stated [format %.3f [expr {$stated - 0.010}]]] {
        lassign [lsup_point session $vddl $vdd $window] moved settled full
        lappend results $name $moved $settled $full
    }
    set own [dict get [corner_conditions $corner] vddl]
    lassign [lsup_quiet session $own $window] iq_full iq_fall
    # A's return to VDDL from glitches of maj3_1's inputs, the widest of
    # them just too short for X to fall
    set glitches [lsup_glitch_sweep [list kilmaj::lsup_glitch_point session $own $vdd \
        [dict get $lsup::glitch_settle $corner]]]
    set worst [lsup_glitch_worst $glitches]
    set iq_rise [lsup_greater $iq_full [dict get $worst iq_na]]
    set narrowest ""
    foreach result $glitches {
        if {[dict get $result fell] && ($narrowest eq "" || [dict get $result width] < $narrowest)} {
            set narrowest [dict get $result width]
        }
    }
    # The mismatch study (doc/cells/lsup_1.rst) sets KILMAJ_LSUP_MARGIN:
    # each sample is also swept from the slow corners' datapath supply,
    # 0.81 V, down in 1 mV steps, 400 at most, and prints the first VDDL
    # without full swing
    set lost ""
    if {[info exists env(KILMAJ_LSUP_MARGIN)]} {
        set vddl 0.810
        for {set step 0} {$step < 400 && $lost eq ""} {incr step} {
            lassign [lsup_point session $vddl $vdd $window] moved settled full
            if {!$full} {
                set lost $vddl
            }
            set vddl [format %.3f [expr {$vddl - $lsup::step}]]
        }
        if {$lost eq ""} {
            spice_close session
            error "kilmaj::lsup_vddl $corner: full swing down to $vddl V in 400 steps"
        }
    }
    spice_close session
    set any 0
    if {$lost ne ""} {
        puts "lost_v = $lost"
    }
    foreach {name moved settled full} $results {
        puts "a_moved_$name = $moved"
        puts "a_settled_$name = $settled"
        puts "full_$name = $full"
        incr any $moved
    }
    puts "stated_v = $stated"
    puts "iq_full_rise_na = $iq_full"
    puts "glitch_runs = [llength $glitches]"
    puts "glitch_fall_ns = [format %.4g [expr {$narrowest * 1e9}]]"
    puts "glitch_worst_ns = [format %.4g [expr {[dict get $worst width] * 1e9}]]"
    puts "glitch_worst_na = [dict get $worst iq_na]"
    puts "iq_rise_na = $iq_rise"
    puts "iq_fall_na = $iq_fall"
    if {!$any} {
        error "kilmaj::lsup_vddl $corner: A crossed half VDDL at neither point; maj3_1 did not drive it"
    }
}
