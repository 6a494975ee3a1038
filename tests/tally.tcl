# Counts the PASS and FAIL lines of a results file and prints the last line
# of make test.

proc tally {path} {
    if {![file readable $path]} {
        error "tally: no results file $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set passed 0
    set failed 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        switch -glob -- $line {
            "PASS *" { incr passed }
            "FAIL *" { incr failed; puts $line }
            default { error "tally: unreadable line in $path: $line" }
        }
    }
    if {$passed + $failed == 0} {
        error "tally: $path holds no results"
    }
    return [list $passed $failed]
}

if {[info exists argv0] && [file tail $argv0] eq "tally.tcl"} {
    if {[catch {tally [lindex $argv 0]} counts]} {
        puts $counts
        puts "0 passed, 1 failed"
        exit 1
    }
    lassign $counts passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
