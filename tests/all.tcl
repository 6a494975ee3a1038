# Runs every tests/*.test file in its own tclsh and appends one PASS or FAIL
# line a test case to the results file. A file that dies, skips a case or
# prints no tcltest summary counts as a failure.

set here [file dirname [file normalize [info script]]]
set results ""
set files {}
foreach {option value} $argv {
    switch -- $option {
        -results { set results $value }
        -file { lappend files $value }
        default { puts stderr "tests/all.tcl: unknown option $option"; exit 2 }
    }
}
if {[llength $files] == 0} {
    set files [lsort [glob -directory $here *.test]]
}

proc run_file {path} {
    set name [file rootname [file tail $path]]
    set status [catch {
        exec [info nameofexecutable] $path -verbose pe 2>@1
    } output]
    set lines {}
    set seen {}
    set summary ""
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> test]} {
            lappend lines "PASS $name/$test"
            lappend seen $test
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> test]} {
            lappend lines "FAIL $name/$test (skipped)"
            lappend seen $test
        } elseif {[regexp {^==== (\S+) FAILED} $line -> test]} {
            lappend lines "FAIL $name/$test"
            lappend seen $test
        } elseif {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total passed skipped failed]} {
            set summary [list $total $passed $skipped $failed]
        }
    }
    puts $output
    if {$summary eq ""} {
        lappend lines "FAIL $name (no tcltest summary, exit status $status)"
    } elseif {[lindex $summary 0] != [llength [lsort -unique $seen]]} {
        lappend lines "FAIL $name (summary counts [lindex $summary 0], read [llength $seen])"
    }
    return $lines
}

set all {}
foreach path $files {
    lappend all {*}[run_file $path]
}
if {$results ne ""} {
    set f [open $results a]
    puts $f [join $all \n]
    close $f
}
set failed [llength [lsearch -all $all FAIL*]]
puts "tests/all.tcl: [expr {[llength $all] - $failed}] passed, $failed failed"
exit [expr {$failed > 0}]
