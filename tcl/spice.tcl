# NGSPICE SESSION

# These settings act on parsing only when read from .spiceinit at start-up
proc kilmaj::write_spiceinit {dir} {
    set f [open [file join $dir .spiceinit] w]
    puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset noaskquit"
    close $f
}

# One ngspice process in pipe mode, started in DIR with its .spiceinit.
# The session counts its transients and their seconds by phase.
proc kilmaj::spice_open {dir} {
    write_spiceinit $dir
    set here [pwd]
    cd $dir
    set status [catch {open |[list ngspice -p 2>@1] r+} chan]
    cd $here
    if {$status} {
        error "kilmaj: cannot start ngspice: $chan"
    }
    fconfigure $chan -buffering line -translation lf
    return [dict create chan $chan count 0 log [file join $dir session.log] \
        runs 0 phase "" phases [dict create] options [dict create]]
}

# In pipe mode ngspice echoes each command after its prompt, so the
# sentinel is matched only as a line of its own.
proc kilmaj::spice_do {sessionVar commands} {
    upvar $sessionVar session
    set chan [dict get $session chan]
    dict incr session count
    set sentinel "@@done [dict get $session count]"
    if {[catch {
        foreach command $commands {
            puts $chan $command
        }
        puts $chan "echo $sentinel"
        flush $chan
    } message]} {
        catch {close $chan}
        error "ngspice has ended: $message"
    }
    set lines {}
    while {1} {
        if {[gets $chan line] < 0} {
            catch {close $chan}
            error "ngspice ended before '$sentinel'\n[join [lrange $lines end-20 end] \n]"
        }
        if {$line eq $sentinel} break
        lappend lines $line
    }
    set log [open [dict get $session log] a]
    puts $log [join $lines \n]
    close $log
    set problems {}
    foreach line $lines {
        if {[regexp {^ngspice \d+ ->} $line]} continue
        if {[regexp -nocase {error|could not find|too small|aborted|singular|no such vector|failed} $line]} {
            lappend problems [string trim $line]
        }
    }
    if {[llength $problems] > 0} {
        error "ngspice: [join [lrange $problems 0 4] {; }]"
    }
    return $lines
}

proc kilmaj::spice_close {sessionVar} {
    upvar $sessionVar session
    set chan [dict get $session chan]
    catch {
        puts $chan quit
        flush $chan
        read $chan
    }
    catch {close $chan}
}

# Loads a deck; the seconds it took are kept as the session's load time
proc kilmaj::spice_load {sessionVar deck} {
    upvar $sessionVar session
    set started [clock milliseconds]
    spice_do session [list "source $deck"]
    dict set session load_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
}

# Simulator options that change between runs. Only those that differ from
# what the session already holds are sent.
proc kilmaj::spice_options {sessionVar options} {
    upvar $sessionVar session
    set commands {}
    dict for {name value} $options {
        if {![dict exists $session options $name] || [dict get $session options $name] ne $value} {
            lappend commands "option $name=$value"
            dict set session options $name $value
        }
    }
    if {[llength $commands]} {
        spice_do session $commands
    }
}

# A transient: COMMANDS are run and counted under the session's phase
proc kilmaj::spice_run {sessionVar commands} {
    upvar $sessionVar session
    set started [clock microseconds]
    set lines [spice_do session $commands]
    set seconds [expr {([clock microseconds] - $started) / 1e6}]
    set phase [dict get $session phase]
    dict incr session runs
    dict update session phases phases {
        dict update phases $phase tally {
            if {![info exists tally]} {
                set tally {runs 0 seconds 0.0}
            }
            dict incr tally runs
            dict set tally seconds [expr {[dict get $tally seconds] + $seconds}]
        }
    }
    return $lines
}

proc kilmaj::spice_phase {sessionVar phase} {
    upvar $sessionVar session
    dict set session phase $phase
}

# Values echoed as "@@value NAME NUMBER"; each asked-for name must be there.
proc kilmaj::echoed {lines names} {
    set values [dict create]
    foreach line $lines {
        if {[regexp {^@@value (\S+) (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]
                || ![string is double -strict [dict get $values $name]]} {
            error "measure $name failed"
        }
    }
    return $values
}

proc kilmaj::echo_values {names} {
    return [lmap name $names {string cat "echo \"@@value " $name " \$&" $name "\""}]
}
