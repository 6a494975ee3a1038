source [file join [file dirname [info script]] common.tcl]

# The comparison with the kit (tcl/compare.tcl). doc/compare.rst is written
# by make compare, which is not run in CI; these tests read the committed
# table and the Liberty files that it was made from.

proc doc_row {corner figure} {
    global project
    set f [open [file join $project doc compare.rst]]
    set text [read $f]
    close $f
    set at [string first "\nAt $corner (" $text]
    if {$at < 0} {
        error "doc/compare.rst has no table at $corner"
    }
    foreach line [split [string range $text $at end] \n] {
        if {[string match "$figure  *" $line]} {
            return [regexp -all -inline {\S+} [string range $line [string length $figure] end]]
        }
    }
    error "doc/compare.rst has no row '$figure' at $corner"
}

set tt_point {0.0531329 0.00338867}

# HAND CALCULATIONS

# maj3_1 is 8 sites of 0.48 um in a 3.33 um row: 8 * 0.48 * 3.33 = 12.7872 um2.
# The kit's maj3_1 is 3.68 um by 2.72 um = 10.0096 um2, so M/K = 1.2775.
test compare-area-sites {maj3_1's area in the table is its eight sites} -body {
    lassign [kilmaj::lef_size [file join $project lef maj3_1.lef] maj3_1] width height
    set g [kilmaj::liberty_cell [file join $project lib kilmaj__tt maj3_1.lib] maj3_1]
    list [expr {round($width / $kilmaj::template::site_width)}] $height \
        [kilmaj::lib_attr $g area] [lrange [doc_row tt area] 0 1] [lindex [doc_row tt area] 4]
} -result {8 3.330 12.7872 {um2 12.79} 1.28}

# Read by hand from the two Liberty files, A to X at 53.1 ps and 3.39 fF, tt:
# lib/kilmaj__tt/maj3_1.lib      cell_rise 0.134938  cell_fall 0.192636 ns
# sky130_fd_sc_hd__tt_025C_1v80  cell_rise 0.1529435 cell_fall 0.3484217 ns
# so M/K is 0.134938 / 0.1529435 = 0.8823 rising and 0.192636 / 0.3484217 =
# 0.5529 falling; a swapped edge would give 0.55 for the rise.
test compare-delay-ratio-hand {one delay ratio of the table agrees with a hand calculation} -body {
    set m [kilmaj::cell_figures [kilmaj::liberty_cell [file join $project lib kilmaj__tt maj3_1.lib] maj3_1] [list $tt_point]]
    set k [kilmaj::cell_figures [kilmaj::liberty_cell [kilmaj::kit_lib tt] sky130_fd_sc_hd__maj3_1] [list $tt_point]]
    list [format %.4f [kilmaj::ratio [dict get $m pins A $tt_point rise delay] [dict get $k pins A $tt_point rise delay]]] \
        [format %.4f [kilmaj::ratio [dict get $m pins A $tt_point fall delay] [dict get $k pins A $tt_point fall delay]]] \
        [lindex [doc_row tt "A rise delay at 53.1 ps, 3.39 fF"] 4] \
        [lindex [doc_row tt "A fall delay at 53.1 ps, 3.39 fF"] 4]
} -result {0.8823 0.5529 0.88 0.55}

test compare-points-from-kit {the points are positions 2 and 4 of the kit's index at each corner} -body {
    list [kilmaj::compare_points sky130_fd_sc_hd__maj3_1 tt] [kilmaj::compare_points sky130_fd_sc_hd__maj3_1 ss]
} -result {{{0.0531329000 0.0033886700} {0.2823110000 0.0229662000}} {{0.0793701000 0.0043582400} {0.6299610000 0.0379885000}}}

# The kit's maj3_1 is 3.68 um by 2.72 um in its LEF: 10.0096 um2.
test compare-kit-views {pins, function and area of the kit cell come from the kit's own views} -body {
    list [kilmaj::kit_description sky130_fd_sc_hd__maj3_1] [kilmaj::kit_area sky130_fd_sc_hd__maj3_1]
} -result {{inputs {A B C} outputs {X {(A&B) | (A&C) | (B&C)}}} 10.0096}

# BAD INPUT

test compare-off-grid {a point that is not on a table's grid fails, never interpolated} -body {
    set g [kilmaj::liberty_cell [file join $project lib kilmaj__tt maj3_1.lib] maj3_1]
    kilmaj::cell_figures $g {{0.0793701 0.00435824}}
} -returnCodes error -result {kilmaj: maj3_1 cell_rise from A has no entry at 0.0793701 ns, 0.00435824 pF}

test compare-kit-corner {a corner that the kit's Liberty does not have fails} -body {
    kilmaj::kit_lib nokit
} -returnCodes error -result {kilmaj: the kit has no Liberty for corner 'nokit'}

test compare-missing-liberty {a missing Liberty fails} -body {
    kilmaj::liberty_cell [file join $project build test no_such.lib] maj3_1
} -returnCodes error -match glob -result {kilmaj: no Liberty at *no_such.lib}

test compare-missing-cell {a Liberty without the cell fails} -body {
    kilmaj::liberty_cell [file join $project lib kilmaj__tt min3_1.lib] maj3_1
} -returnCodes error -match glob -result {kilmaj: no cell maj3_1 in *min3_1.lib}

test compare-unclosed-cell {a cell group cut short fails} -body {
    kilmaj::liberty_cell [file join $cases maj3_1_unclosed.lib] maj3_1
} -returnCodes error -match glob -result {kilmaj: unclosed cell maj3_1 in *maj3_1_unclosed.lib}

test compare-missing-macro {a LEF without the macro fails} -body {
    kilmaj::lef_size [file join $project lef min3_1.lef] maj3_1
} -returnCodes error -match glob -result {kilmaj: no macro maj3_1 in *min3_1.lef}

# SIGNOFF REPORT

test compare-report {the verdict and each corner's median are read from a report} -body {
    lassign [kilmaj::kitref_verdict [file join $cases kitref_report.json]] verdict medians
    list $verdict [dict get $medians [kilmaj::kitref_median_name $medians tt]] \
        [dict get $medians [kilmaj::kitref_median_name $medians ss]]
} -result {FAIL 6.55 10.05}

test compare-report-no-corner {a report without the corner's median fails} -body {
    lassign [kilmaj::kitref_verdict [file join $cases kitref_report.json]] verdict medians
    kilmaj::kitref_median_name $medians nokit
} -returnCodes error -result {kilmaj: the signoff report has 0 kit median errors for corner nokit}

test compare-report-missing {a missing report fails} -body {
    kilmaj::kitref_verdict [file join $project build test no_report.json]
} -returnCodes error -match glob -result {kilmaj: no signoff report at *no_report.json}

test compare-report-garbled {a report cut short fails} -body {
    kilmaj::kitref_verdict [file join $cases kitref_report_garbled.json]
} -returnCodes error -match glob -result {kilmaj: unreadable signoff report *kitref_report_garbled.json}

test compare-report-no-median {a report without any median fails} -body {
    kilmaj::kitref_verdict [file join $cases kitref_report_no_median.json]
} -returnCodes error -match glob -result {kilmaj: * has no kit median error}

# SUMMARY

test compare-geometric-mean {the geometric mean of 2 and 8 is 4, in both orders} -body {
    list [kilmaj::geometric_mean {2 8}] [kilmaj::geometric_mean {8 2}]
} -result {4.0 4.0}

test compare-geometric-mean-empty {the mean of nothing fails} -body {
    kilmaj::geometric_mean {}
} -returnCodes error -result {kilmaj: geometric mean of nothing}

test compare-geometric-mean-zero {a figure that is not positive fails} -body {
    kilmaj::geometric_mean {1.0 0}
} -returnCodes error -result {kilmaj: geometric mean of a figure that is not positive (0)}

test compare-ratio-zero {a ratio to zero fails} -body {
    kilmaj::ratio 1.0 0
} -returnCodes error -result {kilmaj: ratio to a zero figure}

# STUDY

test compare-sizing-sweep {the sizing sweep of maj3_1 runs, and wider stages draw more charge for less fall delay} -body {
    set out [exec [info nameofexecutable] [file join $project study maj3_1_sizing.tcl] 2>@1]
    set rows [lrange [split [string trim $out] \n] 1 end]
    set falls [lmap row $rows {lindex $row 2}]
    set charges [lmap row $rows {lindex $row 3}]
    list [llength $rows] [lindex $rows 1 0] \
        [expr {[lsort -real -decreasing $falls] eq $falls}] [expr {[lsort -real -increasing $charges] eq $charges}]
} -result {4 0.42/0.64 1 1}

cleanupTests
