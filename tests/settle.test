source [file join [file dirname [info script]] common.tcl]

# QUIESCENT CURRENT
# Currents in A, {name window dc ...} as kilmaj::quiet_windows gives them

test settle-quiet-over {a window 10.1 nA over its DC current fails with both currents named} -body {
    kilmaj::quiet_check [list "after A rises (A&!B&C)" [expr {0.5e-9 + 10.1e-9}] 0.5e-9]
} -returnCodes error -result {the supplies draw 10.6 nA at the end of the window after A rises (A&!B&C) against 0.5 nA at DC, more than 10 nA over}

test settle-quiet-under {a window 9.9 nA over its DC current passes} -body {
    kilmaj::quiet_check [list "after A rises (A&!B&C)" [expr {0.5e-9 + 9.9e-9}] 0.5e-9]
} -result [list "after A rises (A&!B&C)" [expr {0.5e-9 + 9.9e-9}] 0.5e-9]

# b draws less than a but lies further over its own DC current
test settle-quiet-worst-second {the window furthest over DC is picked when it comes second} -body {
    lindex [kilmaj::quiet_worst {a 20e-9 15e-9 b 12e-9 1e-9}] 0
} -result b

test settle-quiet-worst-first {the window furthest over DC is picked when it comes first} -body {
    lindex [kilmaj::quiet_worst {b 12e-9 1e-9 a 20e-9 15e-9}] 0
} -result b

test settle-quiet-later-fails {a window over the bound fails behind one within it, in either order} -body {
    list [catch {kilmaj::quiet_check {a 1e-9 0.5e-9 b 11e-9 0.5e-9}} first] \
        [catch {kilmaj::quiet_check {b 11e-9 0.5e-9 a 1e-9 0.5e-9}} second] \
        [string match "* window b against *" $first] [string match "* window b against *" $second]
} -result {1 1 1 1}

test settle-quiet-missing {a window without a current fails} -body {
    list [catch {kilmaj::quiet_check {a {} 0.5e-9}} empty] $empty \
        [catch {kilmaj::quiet_check {}} none] $none
} -result {1 {kilmaj: a current a is not a number: ''} 1 {kilmaj: no window currents to compare}}

test settle-quiet-garbled {a current that is not a number fails, nan among them} -body {
    list [catch {kilmaj::quiet_check {a 1.2e-9x 0.5e-9}} letters] $letters \
        [catch {kilmaj::quiet_check {a 1e-9 nan}} nan] $nan
} -result {1 {kilmaj: a current a is not a number: '1.2e-9x'} 1 {kilmaj: a current a is not a number: 'nan'}}

# lsup_1 at tt with A high: 2 uA from VPWR at 1.8 V, 1 nA from VDDL and
# 2 nA into A, both at 0.9 V, is 3.6027 uW, or 2.0015 uA at 1.8 V
set lsup_context {vdd 1.8 inputs A sources {vvddl 0.9 vvpb 1.8 vvpwr 1.8} swings {A 0.9}}

test settle-drawn-current {the current is counted from every source as leakage is} -body {
    format %.5g [kilmaj::drawn_current $lsup_context {A 1} {vvddl -1e-9 vvpb 0 vvpwr -2e-6 va -2e-9}]
} -result 2.0015e-06

test settle-drawn-missing {a source without a current fails} -body {
    kilmaj::drawn_current $lsup_context {A 1} {vvddl -1e-9 vvpb 0 va -2e-9}
} -returnCodes error -result {kilmaj: no current of vvpwr at the end of the window}

test settle-drawn-garbled {a source current that ngspice did not print as a number fails} -body {
    kilmaj::drawn_current $lsup_context {A 1} {vvddl -1e-9 vvpb 0 vvpwr -nan va -2e-9}
} -returnCodes error -result {kilmaj: the current of vvpwr at the end of the window is not a number: '-nan'}

# CHARACTERISATION RUNS
# Both on a 3 x 3 grid whose corners and centre are the screen points of
# the kit's 7 x 7 index

proc quiet_job {run cell netlist description} {
    set conditions [kilmaj::corner tt]
    dict set conditions transition_index {0.01 0.122474 1.5}
    dict set conditions load_index {0.0005 0.00882184 0.15565}
    file delete -force $run
    return [dict create cell $cell corner tt conditions $conditions description $description \
        ports [kilmaj::netlist_ports $netlist $cell] netlist $netlist area 1 library kilmaj__tt \
        source $netlist path [file join $run lib $cell.lib] run [file join $run session]]
}

# The lsup_1 schematic of commit cb23ec0, whose n1 is left near 0.76 V
# after A rises, so that its four-pfet stack fights n2's pull-downs
test settle-quiet-lsup-cut {the cut lsup_1 fails the quiet check after A rises at tt} -setup {
    set run [file join $project build test quiet_lsup_cut]
    set job [quiet_job $run lsup_1 [file join $cases lsup_1_cut.cdl] \
        {inputs {A} outputs {X {A}} input_supply {A VDDL}}]
} -body {
    set status [catch {kilmaj::char_library $job} message]
    set currents [regexp {^kilmaj::char lsup_1 at tt, A, side , slew 0.01 ns, load 0.5 fF: the supplies draw (\S+) nA at the end of the window after A rises \(A\) against (\S+) nA at DC, more than 10 nA over$} \
        $message -> window dc]
    list $status $currents [expr {$currents && $window > 1000 && $dc < 0.1}] \
        [file exists [dict get $job path]]
} -result {1 1 1 0}

test settle-quiet-min3_1 {min3_1 passes the quiet check of every input at tt} -setup {
    set run [file join $project build test quiet_min3_1]
    set job [quiet_job $run min3_1 [file join $project build extracted min3_1.spice] \
        [kilmaj::description min3_1]]
} -body {
    kilmaj::char_library $job
    set report [kilmaj::read_text [file join $run session tt.txt] report]
    set within {}
    foreach {- pin window dc} [regexp -all -inline -line \
            {^quiet_check (\S+): worst .*, (\S+) nA against (\S+) nA at DC$} $report] {
        lappend within $pin [expr {$window - $dc <= 10}]
    }
    list $within [file exists [dict get $job path]]
} -output {*wrote*} -match glob -result {{A 1 B 1 C 1} 1}

cleanupTests
