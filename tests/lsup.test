# lsup_1's stated VDDL minimum: the full-swing rule, the sweep's choice,
# the bench's inputs and the DC check of the transient sweep.
source [file join [file dirname [info script]] common.tcl]

# FULL SWING: X within 1% of its rail, here VPWR = 1.8 V (18 mV)

test lsup-full-high-past {X 1.01% under VPWR is no full swing} -body {
    kilmaj::lsup_full [expr {1.8 - 0.0101 * 1.8}] 1.8 1.8
} -result 0

test lsup-full-high-within {X 0.99% under VPWR is full swing} -body {
    kilmaj::lsup_full [expr {1.8 - 0.0099 * 1.8}] 1.8 1.8
} -result 1

test lsup-full-low-past {X 1.01% over VGND is no full swing} -body {
    kilmaj::lsup_full [expr {0.0101 * 1.8}] 0 1.8
} -result 0

test lsup-full-low-within {X 0.99% over VGND is full swing} -body {
    kilmaj::lsup_full [expr {0.0099 * 1.8}] 0 1.8
} -result 1

test lsup-full-garbled {a level that is not a number fails} -body {
    kilmaj::lsup_full nan1.8 1.8 1.8
} -returnCodes error -result {kilmaj::lsup: not a level: 'nan1.8'}

# THE SWEEP'S CHOICE

test lsup-stated-first-loss {the last step before the first loss} -body {
    kilmaj::lsup_stated {0.900 1 0.899 1 0.898 1 0.897 0}
} -result 0.898

test lsup-stated-pass-fail-pass {a pass below a loss does not lower the minimum} -body {
    kilmaj::lsup_stated {0.900 1 0.899 1 0.898 0 0.897 1 0.896 1}
} -result 0.899

test lsup-stated-fail-pass {a loss at the top of the sweep states nothing} -body {
    kilmaj::lsup_stated {0.900 0 0.899 1}
} -returnCodes error -result {kilmaj::lsup: the first step of the sweep, 0.900 V, gives no full swing}

test lsup-stated-missing-result {a step without a result fails} -body {
    kilmaj::lsup_stated {0.900 1 0.899}
} -returnCodes error -result {kilmaj::lsup: no sweep to state a minimum from}

test lsup-stated-garbled-result {a step whose result is not 0 or 1 fails} -body {
    kilmaj::lsup_stated {0.900 1 0.899 error}
} -returnCodes error -result {kilmaj::lsup: step 0.899 V has no result}

test lsup-stated-rising {a sweep whose steps do not fall fails} -body {
    kilmaj::lsup_stated {0.899 1 0.900 1}
} -returnCodes error -result {kilmaj::lsup: the sweep does not fall step by step at '0.900'}

test lsup-stated-empty {no sweep fails} -body {
    kilmaj::lsup_stated {}
} -returnCodes error -result {kilmaj::lsup: no sweep to state a minimum from}

test lsup-point-ngspice-error {an ngspice error in a step fails the sweep} -setup {
    set folder [file join $project build test work lsup_garbled]
    file delete -force $folder
} -body {
    set netlists [list [file join $cases garbled_min3_1.spice] [file join $project build extracted lsup_1.spice]]
    set session [kilmaj::lsup_session tt $folder "" $netlists]
    kilmaj::lsup_point session 0.9 1.8 2e-6
} -returnCodes error -match glob -result *

# ONE POINT: whether maj3_1 switched A, whether A settled, and full swing

proc tt_point {vddl {netlist ""}} {
    global project
    set folder [file join $project build test work lsup_point_$vddl]
    file delete -force $folder
    set netlists ""
    if {$netlist ne ""} {
        set netlists [list [file join $project build extracted maj3_1.spice] $netlist]
    }
    set session [kilmaj::lsup_session tt $folder "" $netlists]
    try {
        return [kilmaj::lsup_point session $vddl 1.8 2e-6]
    } finally {
        kilmaj::spice_close session
    }
}

test lsup-point-full {at the datapath's 0.9 V, A settles and X swings fully} -body {
    tt_point 0.9
} -result {1 1 1}

# Below its stated minimum the current-mirror lsup_1 fails on the rise:
# MA1 and MA2 leave e above the inverter's threshold, so A settles and X
# stays low. The circuit before the redraw failed on the fall instead, its
# input stage holding A off 0 V, and the bench reads that as A moved but
# not settled.
test lsup-point-below {10 mV below tt's stated minimum, A moves and settles but X has no full swing} -body {
    tt_point [format %.3f [expr {[kilmaj::lsup_stated_v tt] - 0.010}]]
} -result {1 1 0}

test lsup-point-held {10 mV below its own stated minimum at tt (0.603 V), the previous circuit's input stage holds A off 0 V} -body {
    tt_point 0.593 [file join $cases lsup_1_cut.cdl]
} -result {1 0 0}

test lsup-point-driver-still {at 0.15 V maj3_1 never switches A, which is no result of the shifter} -body {
    lindex [tt_point 0.15] 0
} -result 0

# THE BENCH

proc bench_env {corner} {
    global project
    set folder [file join $project build test work lsup_bench_$corner]
    file delete -force $folder
    file mkdir $folder
    array set ::env [list SIGNOFF_CORNER $corner SIGNOFF_VDD 1.6 SIGNOFF_DIR $folder \
        SIGNOFF_NETLIST [file join $project build extracted lsup_1.spice] \
        SIGNOFF_HEADER [file join $folder header.spice]]
}

test lsup-bench-no-stated {the bench fails when char/lsup_1.tcl has no value for the corner} -setup {
    kilmaj::description lsup_1
    set kept [dict get $kilmaj::cells lsup_1]
    dict unset kilmaj::cells lsup_1 stated_vddl ss
    bench_env ss
} -body {
    kilmaj::lsup_vddl
} -cleanup {
    dict set kilmaj::cells lsup_1 $kept
} -returnCodes error -result {kilmaj::lsup: char/lsup_1.tcl states no VDDL minimum for corner ss; make lsup-sweep writes it}

test lsup-bench-not-signoff {the bench fails outside signoff} -setup {
    array unset ::env SIGNOFF_*
} -body {
    kilmaj::lsup_vddl
} -returnCodes error -result {kilmaj::lsup_vddl: SIGNOFF_CORNER is not set; signoff runs this bench}

# QUIESCENT CURRENT: VPWR's mean current 1 us after A settles high and low

test lsup-drawn-sign {a branch current of -2.5 pA is 0.0025 nA drawn from VPWR} -body {
    kilmaj::lsup_drawn_na {{@@value iq_rise -2.5e-12}} iq_rise
} -result 0.0025

test lsup-drawn-missing {a figure that ngspice did not echo fails} -body {
    kilmaj::lsup_drawn_na {{@@value iq_fall -2.5e-12}} iq_rise
} -returnCodes error -result {measure iq_rise failed}

test lsup-drawn-garbled {a figure that is not a number fails} -body {
    kilmaj::lsup_drawn_na {{@@value iq_rise -2.5e-1x2}} iq_rise
} -returnCodes error -result {measure iq_rise failed}

# The transient's figures on maj3_1 and the lsup_1 of NETLIST at tt, then
# the DC operating points with A held high and low
proc tt_quiet {name netlist {vddl 0.9} {corner tt}} {
    global project
    set folder [file join $project build test work lsup_quiet_$name]
    file delete -force $folder
    set netlists [list [file join $project build extracted maj3_1.spice] $netlist]
    set session [kilmaj::lsup_session $corner $folder "" $netlists]
    try {
        set figures [kilmaj::lsup_quiet session $vddl 2e-6]
        return [list {*}$figures {*}[kilmaj::lsup_quiet_dc session $vddl]]
    } finally {
        kilmaj::spice_close session
    }
}

test lsup-quiet-driver-still {at 0.15 V A never settles, and the quiet current has no value} -body {
    tt_quiet still [file join $project build extracted lsup_1.spice] 0.15
} -returnCodes error -result {kilmaj::lsup_quiet: at VDDL = 0.15 V, A does not settle 1100 ns before the next edge even in a window of 8 us}

test lsup-quiet-cut {the previous lsup_1, whose n1 is left short of VPWR after A rises, draws over 1000 nA then and under 10 nA after A falls} -body {
    lassign [tt_quiet cut [file join $cases lsup_1_cut.cdl]] rise fall
    list [expr {$rise > 1000}] [expr {$fall < 10}] $rise $fall
} -match glob -result {1 1 *}

# THE SECOND SIMULATION OF THE QUIET CURRENT: each figure within a factor
# of 1.5 of VPWR's DC current with maj3_1's inputs held at the same level,
# so that a figure off by 2x fails, as does one read in the other state
# whenever the two states draw more than 1.5x apart

proc within_factor {figure dc {factor 1.5}} {
    expr {$figure > 0 && $dc > 0 && $figure <= $factor * $dc && $dc <= $factor * $figure}
}

test lsup-quiet-dc {at tt the extracted lsup_1's quiet currents agree with its DC operating points} -body {
    lassign [tt_quiet extracted [file join $project build extracted lsup_1.spice]] rise fall high low
    list [within_factor $rise $high] [within_factor $fall $low] $rise $high $fall $low
} -match glob -result {1 1 *}

# The same at ss, where the leakage of the held state outweighs the tail of
# d's recovery that keeps the tt figure after the rise above 1.5 times its
# DC value

test lsup-quiet-dc-ss {at ss the extracted lsup_1's quiet currents agree with its DC operating points} -body {
    lassign [tt_quiet extracted_ss [file join $project build extracted lsup_1.spice] 0.81 ss] rise fall high low
    list [within_factor $rise $high] [within_factor $fall $low] $rise $high $fall $low
} -match glob -result {1 1 *}

# THE SECOND SIMULATION: a DC sweep of VDDL on the same netlists (the
# triangle of lsup_dc) must lose full swing within 20 mV of where the
# transient sweep of char/lsup_1.tcl lost it at tt

test lsup-dc-check {the DC sweep loses full swing within 20 mV of the transient sweep at tt} -body {
    set lost [format %.3f [expr {[kilmaj::lsup_stated_v tt] - 0.001}]]
    set high [format %.3f [expr {$lost + 0.020}]]
    set low [format %.3f [expr {$lost - 0.020}]]
    set folder [file join $project build test work lsup_dc]
    file delete -force $folder
    set first ""
    foreach {vddl full} [kilmaj::lsup_dc tt $high $low $folder] {
        if {!$full} {
            set first $vddl
            break
        }
    }
    if {$first eq ""} {
        error "the DC sweep keeps full swing from $high V to $low V; the transient lost it at $lost V"
    }
    expr {abs($first - $lost) <= 0.020}
} -result 1

# NODES AFTER A RISES: every node of lsup_1 that drives a gate within 1% of
# its rail 1 us after A has settled high, at ss_n40C_1v60 and 0.81 V. d is
# the mirror's gate and rests a subthreshold drop below VPWR by design, so
# this case is a listed miss.

test lsup-nodes-rail {1 us after A settles high at ss_n40C_1v60, o and d of the extracted lsup_1 are within 1% of VPWR} -body {
    set folder [file join $project build test work lsup_nodes]
    file delete -force $folder
    set netlists [list [file join $project build extracted maj3_1.spice] [file join $project build extracted lsup_1.spice]]
    set session [kilmaj::lsup_session ss_n40C_1v60 $folder "" $netlists]
    try {
        kilmaj::lsup_edges session 0.81 10e-9 10e-6
        set settled [kilmaj::lsup_when session "v(a)" [expr {0.99 * 0.81}] rise 10e-9]
        set at [expr {$settled + 1e-6}]
        set nodes {}
        foreach node {o d} {
            lappend nodes $node [kilmaj::lsup_find session "v(xshifter.$node)" $at]
        }
    } finally {
        kilmaj::spice_close session
    }
    set short {}
    foreach {node value} $nodes {
        if {![kilmaj::lsup_full $value 1.6 1.6]} {
            lappend short "$node at [format %.3f $value] V"
        }
    }
    join $short {, }
} -result {}

# GLITCHES

# A runner in place of lsup_glitch_point: X falls for widths at or past
# THRESHOLD, and the current follows the width
proc glitch_fake {threshold width} {
    dict create width $width fell [expr {$width >= $threshold}] iq_na [expr {1e9 * $width}]
}

proc glitch_set {key value width} {
    dict replace [glitch_fake 1e-9 $width] $key $value
}

proc glitch_without {key width} {
    dict remove [glitch_fake 1e-9 $width] $key
}

# Records each width in the caller's variable widths
proc glitch_counted {width} {
    upvar 1 widths widths
    lappend widths $width
    glitch_fake 1e-9 $width
}

# The widest run without a fall (0 when none) and the narrowest with one
proc glitch_bracket {runs} {
    set widest 0.0
    set narrowest Inf
    foreach result $runs {
        set width [dict get $result width]
        if {[dict get $result fell]} {
            set narrowest [expr {min($narrowest, $width)}]
        } else {
            set widest [expr {max($widest, $width)}]
        }
    }
    list $widest $narrowest
}

# Runs after the bisection: the grid's and two a step of the search, all
# widths above 0 as the rising current of glitch_fake puts the worst at
# the widest run
proc glitch_after_bisection {} {
    expr {$kilmaj::lsup::glitch_grid - 1 + 2 * $kilmaj::lsup::glitch_refine}
}

# The sweep on glitch_fake against a model of its doublings. Returns
# {widest-below narrowest-at-or-past bracket-halved count-right}.
proc glitch_sweep_check {threshold} {
    set first $kilmaj::lsup::glitch_first
    set halvings $kilmaj::lsup::glitch_halvings
    set runs [kilmaj::lsup_glitch_sweep [list glitch_fake $threshold]]

    set top $first
    set widened 1
    while {$top < $threshold} {
        set top [expr {2 * $top}]
        incr widened
    }
    set bracket [expr {$widened == 1 ? $top : $top / 2}]

    lassign [glitch_bracket $runs] widest narrowest
    list [expr {$widest < $threshold}] [expr {$narrowest >= $threshold}] \
        [expr {$narrowest - $widest <= $bracket / 2**$halvings * (1 + 1e-9)}] \
        [expr {[llength $runs] == $widened + $halvings + [glitch_after_bisection]}]
}

test lsup-glitch-sweep-threshold {X falling from 1 ns: doubled past it, then halved to a bracket of 1/2**glitch_halvings} -body {
    glitch_sweep_check 1.0e-9
} -result {1 1 1 1}

test lsup-glitch-sweep-first {X falling already at glitch_first: halved between 0 and glitch_first} -body {
    glitch_sweep_check [expr {$kilmaj::lsup::glitch_first / 3}]
} -result {1 1 1 1}

test lsup-glitch-sweep-last-doubling {X falling only at the last doubling still gives a sweep} -body {
    glitch_sweep_check [expr {$kilmaj::lsup::glitch_first * 2**$kilmaj::lsup::glitch_doublings}]
} -result {1 1 1 1}

test lsup-glitch-sweep-never {X falling past the last doubling fails} -body {
    kilmaj::lsup_glitch_sweep [list glitch_fake [expr {$kilmaj::lsup::glitch_first * 2**($kilmaj::lsup::glitch_doublings + 1)}]]
} -returnCodes error -result {kilmaj::lsup_glitch: X did not fall for any glitch up to 1638.4 ns}

test lsup-glitch-sweep-fell-garbled {a run whose fell is not 0 or 1 fails} -body {
    kilmaj::lsup_glitch_sweep [list glitch_set fell maybe]
} -returnCodes error -result {kilmaj::lsup_glitch: the run of 0.1 ns gives fell 'maybe'}

test lsup-glitch-sweep-no-current {a run without iq_na fails} -body {
    kilmaj::lsup_glitch_sweep [list glitch_without iq_na]
} -returnCodes error -result {kilmaj::lsup_glitch: the run of 0.1 ns gives no iq_na}

test lsup-glitch-sweep-current-garbled {a run whose iq_na is not a number fails} -body {
    kilmaj::lsup_glitch_sweep [list glitch_set iq_na n/a]
} -returnCodes error -result {kilmaj::lsup_glitch: the run of 0.1 ns gives iq_na 'n/a'}

test lsup-glitch-sweep-current-infinite {a run whose iq_na is infinite fails} -body {
    kilmaj::lsup_glitch_sweep [list glitch_set iq_na Inf]
} -returnCodes error -result {kilmaj::lsup_glitch: the run of 0.1 ns gives iq_na 'Inf'}

test lsup-greater-infinite {an infinite current fails} -body {
    kilmaj::lsup_greater 3.5 -Inf
} -returnCodes error -result {kilmaj::lsup: a current of '-Inf' nA}

# A proc's frame, so that a runner evaluated at global level fails too
test lsup-glitch-sweep-caller-frame {the runner sees the variables of the sweep's caller} -body {
    apply {{} {
        set widths {}
        set runs [kilmaj::lsup_glitch_sweep glitch_counted]
        list [llength $widths] [expr {$widths eq [lmap result $runs {dict get $result width}]}]
    }}
} -result [list [expr {5 + $kilmaj::lsup::glitch_halvings + [glitch_after_bisection]}] 1]

# A peak 10 ps wide at 0.7 ns under a fall from 1.4 ns, as a partial dip
# of o gives at tt; the bisection's widths, 0.8 ns and up, miss it
proc glitch_peak {width} {
    dict create width $width fell [expr {$width >= 1.4e-9}] \
        iq_na [expr {1.0 + 100.0 * exp(-pow(($width - 0.7e-9) / 10e-12, 2))}]
}

test lsup-glitch-sweep-peak {the grid and the search find a peak 10 ps wide that the bisection misses} -body {
    set runs [kilmaj::lsup_glitch_sweep glitch_peak]
    set bisection [lrange $runs 0 [expr {[llength $runs] - [glitch_after_bisection] - 1}]]
    set worst [kilmaj::lsup_glitch_worst $runs]
    list [expr {[dict get [kilmaj::lsup_glitch_worst $bisection] iq_na] < 2}] \
        [expr {abs([dict get $worst width] - 0.7e-9) < 2e-12}] [expr {[dict get $worst iq_na] > 99}]
} -result {1 1 1}

# The current falls with the width, so the worst lies below the grid's
# first step, and the search must not try a width of 0 or less
proc glitch_narrowest_worst {width} {
    dict create width $width fell [expr {$width >= 10e-9}] iq_na [expr {1e-9 / $width}]
}

test lsup-glitch-sweep-positive {a search about a worst width below half the grid's step runs no width of 0 or less} -body {
    set runs [kilmaj::lsup_glitch_sweep glitch_narrowest_worst]
    list [expr {[dict get [kilmaj::lsup_glitch_worst $runs] width] < $kilmaj::lsup::glitch_first}] \
        [llength [lmap result $runs {expr {[dict get $result width] > 0 ? [continue] : 1}}]]
} -result {1 0}

# THE WORST GLITCH

test lsup-glitch-worst-rising {the greater current second} -body {
    dict get [kilmaj::lsup_glitch_worst {{width 1 iq_na 5} {width 2 iq_na 7}}] width
} -result 2

test lsup-glitch-worst-falling {the greater current first} -body {
    dict get [kilmaj::lsup_glitch_worst {{width 1 iq_na 7} {width 2 iq_na 5}}] width
} -result 1

test lsup-glitch-worst-equal {of equal currents, the first} -body {
    dict get [kilmaj::lsup_glitch_worst {{width 1 iq_na 5} {width 2 iq_na 5}}] width
} -result 1

test lsup-glitch-worst-empty {no runs fail} -body {
    kilmaj::lsup_glitch_worst {}
} -returnCodes error -result {kilmaj::lsup_glitch: no glitch was run}

test lsup-glitch-worst-garbled {a current that is not a number fails} -body {
    kilmaj::lsup_glitch_worst {{width 1 iq_na 5} {width 2 iq_na 7nA}}
} -returnCodes error -result {kilmaj::lsup_glitch: a current of '7nA' nA}

test lsup-greater-second {the greater current second} -body {
    kilmaj::lsup_greater 3.5 480
} -result 480

test lsup-greater-first {the greater current first} -body {
    kilmaj::lsup_greater 480 3.5
} -result 480

test lsup-greater-garbled {a current that is not a number fails} -body {
    kilmaj::lsup_greater 3.5 n/a
} -returnCodes error -result {kilmaj::lsup: a current of 'n/a' nA}

# THE PRE-REPAIR LSUP_1 AT TT

proc glitch_session {name} {
    global project cases
    set folder [file join $project build test work lsup_glitch_$name]
    file delete -force $folder
    set netlists [list [file join $project build extracted maj3_1.spice] [file join $cases lsup_1_glitch.cdl]]
    kilmaj::lsup_session tt $folder "" $netlists
}

test lsup-glitch-pre-repair {before the repair, the worst glitch leaves lsup_1 drawing over 10 nA} -body {
    set session [glitch_session sweep]
    try {
        set runs [kilmaj::lsup_glitch_sweep [list kilmaj::lsup_glitch_point session 0.9 1.8 \
            [dict get $kilmaj::lsup::glitch_settle tt]]]
    } finally {
        kilmaj::spice_close session
    }
    set worst [kilmaj::lsup_glitch_worst $runs]
    list [expr {[dict get $worst iq_na] > 10}] [dict get $worst width] [dict get $worst iq_na]
} -match glob -result {1 *}

# THE SECOND SIMULATION OF ONE GLITCH: a quarter of lsup_glitch_point's
# time step, A's last rise through 99% of VDDL and ngspice's own mean of
# the drawn current. After a 0.85 ns glitch the pre-repair lsup_1 draws
# about 490 nA, and the agreement is within 15%. The current decays over
# about 1 us, so a window shifted by the 2.3 ns from the glitch start to
# A's return changes it by under 1%; the return time is compared instead.

test lsup-glitch-second-simulation {after a 0.85 ns glitch, lsup_glitch_point's current and return agree with a run of our own} -body {
    set width 0.85e-9
    set settle [dict get $kilmaj::lsup::glitch_settle tt]
    set session [glitch_session point]
    try {
        set point [kilmaj::lsup_glitch_point session 0.9 1.8 $settle $width]
    } finally {
        kilmaj::spice_close session
    }

    set edge $kilmaj::lsup::glitch_edge
    set returned [expr {10e-9 + 2 * $edge + $width}]
    set stop [expr {$returned + $settle + 1.1e-6}]
    set step [expr {$stop / 8000}]
    set points [list 0 0.9 10e-9 0.9 [expr {10e-9 + $edge}] 0 [expr {10e-9 + $edge + $width}] 0 $returned 0.9]
    set check [glitch_session check]
    try {
        set lines [kilmaj::spice_do check [list "alter vvddl = 0.9" "alter @vin\[pwl\] = \[ [join $points] \]" \
            "tran $step $stop 0 $step" "let drawn = -i(vvpwr)" \
            "meas tran lowest min_at v(a) from=10n to=$stop" "meas tran back when v(a)=0.891 rise=LAST" \
            {*}[kilmaj::echo_values {lowest back}]]]
        set values [kilmaj::echoed $lines {lowest back}]
        set back [dict get $values back]
        if {$back <= [dict get $values lowest]} {
            error "A's last rise at $back s is before its lowest point"
        }
        set lines [kilmaj::spice_do check [list \
            "meas tran drawn_avg avg drawn from=[expr {$back + 1e-6}] to=[expr {$back + 1.1e-6}]" \
            {*}[kilmaj::echo_values drawn_avg]]]
        set own [expr {1e9 * [dict get [kilmaj::echoed $lines drawn_avg] drawn_avg]}]
    } finally {
        kilmaj::spice_close check
    }

    set figure [dict get $point iq_na]
    list [expr {abs($figure - $own) <= 0.15 * $own}] [expr {abs([dict get $point back] - $back) <= 0.1e-9}] \
        $figure [format %.6g $own]
} -match glob -result {1 1 *}

test lsup-glitch-not-back {A not back within 0.1 ns of the inputs' return fails} -body {
    set session [glitch_session not_back]
    try {
        kilmaj::lsup_glitch_point session 0.9 1.8 0.1e-9 0.85e-9
    } finally {
        kilmaj::spice_close session
    }
} -returnCodes error -result {kilmaj::lsup_glitch: at VDDL = 0.9 V, A is not back within 1% of VDDL 0.0001 us after a glitch of 0.85 ns}

cleanupTests
