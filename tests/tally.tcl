# Counts the PASS and FAIL lines of a results file and prints the last line
# of make test. A FAIL whose test has a row 'miss:test:NAME' in
# signoff/pending is a listed miss: printed as MISS and not counted. A
# listed miss that passes, or that has no result, is a failure, so that
# its row is removed once the case is met.

proc tally_misses {pending} {
    if {![file readable $pending]} {
        error "tally: no list of pending rows at $pending"
    }
    set f [open $pending]
    set text [read $f]
    close $f
    set misses {}
    foreach line [split $text \n] {
        if {[regexp {^miss:test:(\S+)} $line -> name]} {
            lappend misses $name
        }
    }
    return $misses
}

proc tally {path {pending ""}} {
    if {![file readable $path]} {
        error "tally: no results file $path"
    }
    set misses {}
    if {$pending ne ""} {
        set misses [tally_misses $pending]
    }
    set f [open $path]
    set text [read $f]
    close $f
    set passed 0
    set failed 0
    set seen {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        switch -glob -- $line {
            "PASS *" {
                set name [lindex [split $line] 1]
                lappend seen $name
                if {$name in $misses} {
                    incr failed
                    puts "FAIL $name (listed as a miss in signoff/pending, but passes; remove its row)"
                } else {
                    incr passed
                }
            }
            "FAIL *" {
                set name [lindex [split $line] 1]
                lappend seen $name
                if {$name in $misses} {
                    puts "MISS $name (listed in signoff/pending)"
                } else {
                    incr failed
                    puts $line
                }
            }
            default { error "tally: unreadable line in $path: $line" }
        }
    }
    foreach name $misses {
        if {$name ni $seen} {
            incr failed
            puts "FAIL $name (listed as a miss in signoff/pending, but has no result)"
        }
    }
    if {$passed + $failed == 0} {
        error "tally: $path holds no results"
    }
    return [list $passed $failed]
}

if {[info exists argv0] && [file tail $argv0] eq "tally.tcl"} {
    if {[catch {tally {*}$argv} counts]} {
        puts $counts
        puts "0 passed, 1 failed"
        exit 1
    }
    lassign $counts passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
