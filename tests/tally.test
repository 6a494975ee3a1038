# The tally of make test and its listed misses.
source [file join [file dirname [info script]] common.tcl]
source [file join $project tests tally.tcl]

proc tally_quiet {args} {
    # tally prints its FAIL and MISS lines; the tests look at the counts
    rename ::puts ::tally_puts
    proc ::puts {args} {}
    try {
        return [tally {*}$args]
    } finally {
        rename ::puts {}
        rename ::tally_puts ::puts
    }
}

test tally-plain {without a list, every FAIL counts} -body {
    tally_quiet [file join $cases tally_results.txt]
} -result {1 2}

test tally-listed-miss {a listed FAIL is a miss and is not counted} -body {
    tally_quiet [file join $cases tally_results.txt] [file join $cases tally_pending.txt]
} -result {1 1}

test tally-miss-passes {a listed miss that passes is a failure} -body {
    tally_quiet [file join $cases tally_results.txt] [file join $cases tally_pending_passes.txt]
} -result {0 3}

test tally-miss-unrun {a listed miss without a result is a failure} -body {
    tally_quiet [file join $cases tally_results.txt] [file join $cases tally_pending_unrun.txt]
} -result {1 3}

test tally-no-pending {a missing list fails} -body {
    tally_quiet [file join $cases tally_results.txt] [file join $cases nofile.txt]
} -returnCodes error -match glob -result {tally: no list of pending rows at *}

test tally-garbled {an unreadable line fails} -setup {
    set path [file join $project build test work tally_garbled.txt]
    file mkdir [file dirname $path]
    set f [open $path w]
    puts $f "PASS a/one\nmaybe a/two"
    close $f
} -body {
    tally_quiet $path
} -returnCodes error -result "tally: unreadable line in [file join $project build test work tally_garbled.txt]: maybe a/two"

cleanupTests
