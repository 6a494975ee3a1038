# Table entries of one cell and corner simulated again at a finer solver
# setting, every edge from DC, over every sensitising side state: the
# finer simulation that tells which of two Liberty files is right where
# they differ. An entry is "PIN OUT TABLE I,J", as kilmaj::lib_moved names
# it. With -own, every other output carries the lightest load, as the
# characteriser had it before one transient measured every output.
#
#   tclsh study/char_refine.tcl CELL CORNER ?-own? ENTRY ...

source [file join [file dirname [info script]] .. tcl kilmaj.tcl]

set own [expr {[lindex $argv 2] eq "-own"}]
lassign $argv cell corner
set entries [lrange $argv [expr {$own ? 3 : 2}] end]
if {$cell eq "" || [llength $entries] == 0} {
    puts stderr "usage: tclsh study/char_refine.tcl CELL CORNER ?-own? ENTRY ..."
    exit 2
}

set fine {reltol 1e-5 step 1e-12}
set folder [file join $kilmaj::scratch char refine $cell $corner]
set job [kilmaj::cell_job $cell $corner "" $folder]
set session ""
kilmaj::session_for session $job
set context [kilmaj::corner_context session $job]
dict set context setting $fine
dict set context hold_floor 2e-9

puts "entry, fine value (reltol [dict get $fine reltol], step [dict get $fine step] s, every edge from DC)"
foreach entry $entries {
    lassign $entry pin out table point
    lassign [split $point ,] i j
    set edge [expr {[string match *rise* $table] ? "rise" : "fall"}]
    set figure [switch -- $table {
        cell_rise - cell_fall { string cat delay }
        rise_transition - fall_transition { string cat slew }
        rise_power - fall_power { string cat energy }
        default { error "unknown table $table" }
    }]
    lassign [kilmaj::point_values $context $i $j] slew load
    if {$own} {
        set loads [dict create]
        foreach output [dict keys [dict get $context functions]] {
            dict set loads $output [expr {$output eq $out ? $load : [lindex [dict get $context loads] 0] * 1e-12}]
        }
        set load $loads
    }
    set function [dict get $context functions $out]
    set delays {}
    set values [dict create]
    foreach state [lindex [kilmaj::sensitising $function [dict get $context inputs] $pin] 0] {
        set windows {}
        foreach start {0 1} {
            lappend windows {*}[kilmaj::settled_run session $context $pin $state $start single \
                $slew $load $fine]
        }
        set info [dict get [kilmaj::by_output $windows] $out $edge]
        set key [kilmaj::when_text $state]
        lappend delays $key [dict get $info delay]
        dict set values $key [dict get $info $figure]
    }
    if {$figure eq "slew"} {
        set slews [dict get $values]
        set value [dict get $values [kilmaj::slowest $slews]]
    } else {
        set value [dict get $values [kilmaj::slowest $delays]]
    }
    set scale [expr {$figure eq "energy" ? 1e12 : 1e9}]
    puts [format "%s %.6g" $entry [expr {$value * $scale}]]
}
kilmaj::spice_close session
