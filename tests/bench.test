source [file join [file dirname [info script]] common.tcl]

proc write_report {name text} {
    global project
    set path [file join $project build test reports $name.txt]
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# PROJECTION

test bench-arc-states {side states summed over the arcs of the planned cells} -body {
    lmap cell {min3_1 fa_1 isolo_1 conb_1} {
        kilmaj::arc_states [kilmaj::planned_cell $cell]
    }
} -result {6 18 2 0}

# By hand, from 500 runs over min3_1's 6 side states (83.33 runs each) and
# 0.1 s a run over 10 devices (0.01 s a device), with 8 s of model load,
# one corner costs in seconds: min3_1 8 + 6 * 83.33 * 0.10 = 58, maj3_1
# 8 + 6 * 83.33 * 0.12 = 68, fa_1 8 + 18 * 83.33 * 0.36 = 548, isolo_1
# 8 + 2 * 83.33 * 0.06 = 18, lsup_1 (20 devices in cdl/lsup_1.cdl)
# 8 + 83.33 * 0.20 = 24.67, inv_1 9.67, inv_2 11.33, buf_2 13 and conb_1 8,
# together 758.67 s. Three corners on two cores take 3 * 758.67 / 2 / 60
# = 18.97 minutes.
test bench-projection-by-hand {the projection agrees with the hand calculation} -body {
    set report {runs 500 seconds 50 load_seconds 8 seconds_per_run 0.1}
    set projection [kilmaj::projection [list [list min3_1 tt $report]] {tt ss ss_n40C_1v60}]
    format %.2f [dict get $projection minutes]
} -result 18.97

test bench-drawn-cells {min3_1, maj3_1 and fa_1 are counted from their own descriptions and schematics} -body {
    lmap cell {min3_1 maj3_1 fa_1} {dict get [kilmaj::planned_cell $cell] devices}
} -result {10 12 36}

test bench-unknown-cell {a cell neither described nor planned fails} -body {
    kilmaj::planned_cell nocell
} -returnCodes error -result {kilmaj::bench: nocell is neither described nor planned}

test bench-report-missing {a missing report fails} -body {
    kilmaj::read_report [file join $project build test reports none.txt]
} -returnCodes error -match glob -result {kilmaj::bench: no report *none.txt}

test bench-report-garbled {a report without its run count fails} -body {
    kilmaj::read_report [write_report garbled "cell min3_1\nruns many\nseconds 50\n"]
} -returnCodes error -match glob -result {kilmaj::bench: *garbled.txt has no runs}

# POOL RECORD

test bench-pool-record {a pool record gives its workers, wall time and jobs} -body {
    lassign [kilmaj::read_pool [file join $cases pool_record.txt]] workers wall jobs
    list $workers $wall [lmap job $jobs {lrange $job 0 3}]
} -result {2 212.5 {{fa_1 tt 1 95.2} {fa_1 ss 2 101.7}}}

test bench-pool-garbled {a job line without its report fails} -body {
    kilmaj::read_pool [file join $cases pool_garbled.txt]
} -returnCodes error -match glob -result {kilmaj::bench: *pool_garbled.txt has a line it cannot read: 'job fa_1 tt 1 95.2'}

test bench-pool-missing {a missing pool record fails} -body {
    kilmaj::read_pool [file join $cases none.txt]
} -returnCodes error -match glob -result {kilmaj::bench: no pool record *none.txt}

# LIBERTY AGAINST THE COMMITTED
# moved_new.lib against moved_old.lib: cell_rise 0,0 by 1.1% and 1.1 ps,
# rise_power 0,0 by 2% and the capacitance by 1.5% are moved; cell_rise
# 0,1 by 1.1% but 0.44 ps, cell_fall 0,0 by 0.9% and 1.8 ps and rise_power
# 0,1 by 0.9% are not.

test bench-moved {entries past 1%, and past 0.5 ps for a time, are named, most moved first} -body {
    lmap entry [kilmaj::lib_moved [file join $cases moved_old.lib] [file join $cases moved_new.lib]] {
        list [lindex $entry 0] [format %.2f [expr {[lindex $entry 4] * 100}]]
    }
} -result {{{A Y rise_power 0,0} 2.00} {{A capacitance} 1.50} {{A Y cell_rise 0,0} 1.10}}

test bench-moved-reversed {the same entries are named with the files the other way round} -body {
    lmap entry [kilmaj::lib_moved [file join $cases moved_new.lib] [file join $cases moved_old.lib]] {
        lindex $entry 0
    }
} -result {{A Y rise_power 0,0} {A capacitance} {A Y cell_rise 0,0}}

test bench-moved-garbled {a table value that is not a number fails} -body {
    kilmaj::lib_moved [file join $cases moved_old.lib] [file join $cases moved_garbled.lib]
} -returnCodes error -match glob -result {kilmaj: *moved_garbled.lib has no number at A Y rise_transition 0,1: '0.O6'}

test bench-moved-missing-table {a file without a table the other has fails} -body {
    kilmaj::lib_moved [file join $cases moved_old.lib] [file join $cases moved_no_fall_power.lib]
} -returnCodes error -match glob -result {kilmaj: *moved_no_fall_power.lib has no fall_power from A to Y}

test bench-moved-missing-file {a missing Liberty fails} -body {
    kilmaj::lib_moved [file join $cases moved_old.lib] [file join $cases none.lib]
} -returnCodes error -match glob -result {kilmaj: no Liberty at *none.lib}

cleanupTests
