source [file join [file dirname [info script]] common.tcl]

# DRC VERDICT

test build-planted-spacing {kilmaj::build refuses a min3_1 with a met1 spacing error} -setup {
    set root [project_copy planted_spacing]
    apply_patch $root [file join $faults min3_1_met1_spacing.patch]
} -body {
    lassign [magic_run $root "kilmaj::batch kilmaj::build min3_1 [file join $root build]"] status output
    list $status [regexp {Metal1 spacing < 0.14um \(met1.2\)} $output] \
        [regexp {kilmaj::build min3_1: [1-9][0-9]* DRC errors} $output] \
        [file exists [file join $root build lef min3_1.lef]]
} -result {1 1 1 0}

test build-clean {kilmaj::build passes the committed min3_1 between taps} -setup {
    set root [project_copy clean_build]
} -body {
    lassign [magic_run $root "kilmaj::batch kilmaj::build min3_1 [file join $root build]"] status output
    list $status [regexp {DRC count 0} $output] [file exists [file join $root build lef min3_1.lef]]
} -result {0 1 1}

test build-repeat {a second build in the same Magic session gives the same verdict} -setup {
    set root [project_copy repeat]
} -body {
    set out [file join $root build]
    lassign [magic_run $root "kilmaj::build min3_1 $out\nkilmaj::build tap_1 $out\nkilmaj::build min3_1 $out"] status output
    list $status [regexp -all {kilmaj::build min3_1: DRC count 0} $output]
} -result {0 2}

# TAPLESS CELL

test build-alone-latchup {min3_1 alone shows the well and latch-up rules that the taps satisfy} -setup {
    set root [project_copy alone]
} -body {
    set script {
        foreach mode {alone wrapped} {
            lassign [kilmaj::cell_drc min3_1 $mode] count why
            set rules {}
            foreach {rule boxes} $why {
                regexp {\(([^()]+)\)$} $rule -> name
                lappend rules $name
            }
            puts "RESULT $mode $count [lsort $rules]"
        }
    }
    lassign [magic_run $root $script] status output
    regexp -line {^RESULT alone (\d+) (.*)$} $output -> alone_count alone_rules
    regexp -line {^RESULT wrapped (\d+)\s*(.*)$} $output -> wrapped_count wrapped_rules
    list [expr {$alone_count > 0}] \
        [expr {"LU.2" in $alone_rules && "LU.3" in $alone_rules && "nwell.4" in $alone_rules}] \
        $wrapped_count $wrapped_rules
} -result {1 1 0 {}}

cleanupTests
