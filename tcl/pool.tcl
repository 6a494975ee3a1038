# CHARACTERISATION POOL

namespace eval kilmaj::pool {
    variable queue {}        ;# jobs not started, {cell corner} longest first
    variable workers {}      ;# worker id -> {chan job held started}
    variable results {}      ;# {cell corner worker seconds report} of each job done
    variable failures {}
    variable over 0
}

# The cost that orders the jobs: transistors times the side states over
# every arc, times the corner's weight (tech/corners.tcl)
proc kilmaj::job_cost {cell corner} {
    set description [description $cell]
    set devices [lindex [subckt [source_file cdl $cell cdl] $cell] 1]
    corner_conditions $corner
    if {![dict exists $corners::weights $corner]} {
        error "kilmaj: corner $corner has no weight in tech/corners.tcl"
    }
    return [expr {$devices * [arc_states $description] * [dict get $corners::weights $corner]}]
}

# Jobs longest first. GROUPS is {cells corners ...}: every cell of a group
# at every corner of it.
proc kilmaj::pool_order {groups} {
    if {[llength $groups] == 0 || [llength $groups] % 2} {
        error "kilmaj: char_pool takes cells and corners in pairs"
    }
    set costs {}
    foreach {cells corners} $groups {
        foreach cell $cells {
            foreach corner [by_process $corners] {
                lappend costs [list $cell $corner [job_cost $cell $corner]]
            }
        }
    }
    return [lmap item [lsort -real -decreasing -index 2 $costs] {lrange $item 0 1}]
}

# The next job for a worker that holds a session of HELD ({cell process}):
# the longest job that can use that session, else the longest job
proc kilmaj::pool_next {queue held} {
    foreach job $queue {
        lassign $job cell corner
        if {[list $cell [dict get [corner $corner] process]] eq $held} {
            return $job
        }
    }
    return [lindex $queue 0]
}

# Characterises every cell of GROUPS ({cells corners ...}) at every corner
# of its group in WORKERS processes, each one keeping its ngspice session
# while its next job is on the same cell and process. Every job runs even
# when another fails; the failures are named together at the end.
proc kilmaj::char_pool {groups {workers 2} {out ""}} {
    variable root
    variable scratch
    set pool::queue [pool_order $groups]
    set pool::workers [dict create]
    set pool::results {}
    set pool::failures {}
    set pool::over 0
    set count [expr {min($workers, [llength $pool::queue])}]
    if {$count < 1} {
        error "kilmaj::char_pool: no jobs"
    }
    set started [clock milliseconds]
    for {set id 1} {$id <= $count} {incr id} {
        set chan [open |[list [info nameofexecutable] [file join $root tcl kilmaj.tcl] \
            char_worker $id $out 2>@stderr] r+]
        fconfigure $chan -buffering line -translation lf
        dict set pool::workers $id [dict create chan $chan job "" held "" started 0]
        fileevent $chan readable [list kilmaj::pool_read $id]
    }
    while {[dict size $pool::workers] > 0} {
        vwait kilmaj::pool::over
    }
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    foreach job $pool::queue {
        lappend pool::failures "kilmaj::char [lindex $job 0] at [lindex $job 1]: not run, every worker had ended"
    }

    set lines [list "workers $count" "wall_seconds $wall"]
    foreach result $pool::results {
        lappend lines "job [join $result]"
    }
    write_atomic [file join $scratch char pool.txt] [join $lines \n]\n
    if {[llength $pool::failures]} {
        error "kilmaj::char_pool: [llength $pool::failures] of [expr {[llength $pool::failures] + [llength $pool::results]}] jobs failed\n[join $pool::failures \n]"
    }
    puts "kilmaj::char_pool: [llength $pool::results] jobs on $count workers in $wall s"
    return $wall
}

proc kilmaj::pool_send {id} {
    set worker [dict get $pool::workers $id]
    set chan [dict get $worker chan]
    if {[llength $pool::queue] == 0} {
        puts $chan quit
        flush $chan
        dict set pool::workers $id job ""
        return
    }
    set job [pool_next $pool::queue [dict get $worker held]]
    set pool::queue [lsearch -all -inline -exact -not $pool::queue $job]
    lassign $job cell corner
    dict set pool::workers $id job $job
    dict set pool::workers $id held [list $cell [dict get [corner $corner] process]]
    dict set pool::workers $id started [clock milliseconds]
    puts $chan $job
    flush $chan
}

proc kilmaj::pool_read {id} {
    set worker [dict get $pool::workers $id]
    set chan [dict get $worker chan]
    if {[gets $chan line] < 0} {
        if {![eof $chan]} return
        set job [dict get $worker job]
        catch {close $chan}
        dict unset pool::workers $id
        if {$job ne ""} {
            lappend pool::failures "kilmaj::char [lindex $job 0] at [lindex $job 1]: worker $id ended during the job"
        }
        incr pool::over
        return
    }
    if {$line eq "@@ready"} {
        pool_send $id
    } elseif {[regexp {^@@done (\S+) (\S+) (\S+)$} $line -> cell corner report]} {
        set seconds [expr {([clock milliseconds] - [dict get $worker started]) / 1000.0}]
        lappend pool::results [list $cell $corner $id $seconds $report]
        pool_send $id
    } elseif {[regexp {^@@failed (\S+) (\S+) (.*)$} $line -> cell corner message]} {
        lappend pool::failures $message
        dict set pool::workers $id held ""
        pool_send $id
    } else {
        puts $line
    }
}

# A worker of char_pool: takes "CELL CORNER" lines from stdin until
# "quit", in run folders of its own, and answers each with @@done and
# the path of the job's figures, or @@failed and the message.
proc kilmaj::char_worker {id {out ""}} {
    variable scratch
    set session ""
    puts "@@ready"
    flush stdout
    while {[gets stdin line] >= 0} {
        if {$line eq "quit"} break
        lassign $line cell corner
        if {[catch {
            set folder [file join $scratch char w$id $cell [dict get [corner $corner] process]]
            char_job session [cell_job $cell $corner $out $folder]
        } result]} {
            puts "@@failed $cell $corner [string map {\n { }} $result]"
        } else {
            puts "@@done $cell $corner $result"
        }
        flush stdout
    }
    if {$session ne ""} {
        spice_close session
    }
}
