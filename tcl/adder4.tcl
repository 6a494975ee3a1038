# THE BLOCK'S BENCH: adder4_fault on the extracted adder4_tmr. One transient
# holds every window: a vector is applied, held for the corner's settle
# time, and S, CO, ERR and every chain's carry-in at bits 1 to 3 (the voted
# carries vc_K_0 to vc_K_2) are sampled at the window's end. Chain outputs
# are forced through switches to VDDL or to VGND.

namespace eval kilmaj::adder4 {
    variable chains {a b c}
    # Settle time of a window at each corner: five times the slowest ripple
    # of the carry through four bits or more (doc/block.rst, make
    # adder4-ripple)
    variable settle {tt 120e-9 ss 220e-9 ss_n40C_1v60 7e-6}
    # Input edges, as a share of the window
    variable edge_share 0.002
    # A sample is a 1 within this share of its rail from the rail, a 0
    # within it from VGND, and neither between
    variable margin 0.1
    # Load on each output
    variable load 5e-15
    # Switches that force a chain output: on 10 ohm, off 1 Tohm
    variable ron 10
    variable roff 1e12
    # The transient's reltol: ngspice's default, as in signoff's logic
    # check. Every sample agreed with reltol 1e-4 within 20 nV at each
    # corner, against the 10% of a rail that decides it (doc/block.rst)
    variable reltol 1e-3
}

# WINDOWS

# One window: NAME, KIND, A and B (0 to 15), CI as the three chains' bits,
# SLEEP_B, and forced nets as a dict of net to 0 or 1
proc kilmaj::adder4::window {name kind a b ci {sleep_b 1} {force {}}} {
    return [dict create name $name kind $kind a $a b $b ci $ci sleep_b $sleep_b force $force]
}

proc kilmaj::adder4::bit {value i} {
    return [expr {($value >> $i) & 1}]
}

# The true carries {c0 c1 c2 c3} and sums {s0 s1 s2 s3} of A + B + CIN
proc kilmaj::adder4::arithmetic {a b cin} {
    set carries {}
    set sums {}
    set carry $cin
    for {set i 0} {$i < 4} {incr i} {
        set total [expr {[bit $a $i] + [bit $b $i] + $carry}]
        lappend sums [expr {$total & 1}]
        set carry [expr {$total >> 1}]
        lappend carries $carry
    }
    return [list $carries $sums]
}

proc kilmaj::adder4::majority {bits} {
    return [expr {[tcl::mathop::+ {*}$bits] >= 2}]
}

# Every chain output in WINDOW as the block computes it, a dict of c_K_I
# and s_K_I to 0 or 1: bit 0 of a chain takes the chain's own carry-in,
# each later bit the majority of the three chains' carries below it, and a
# forced net takes its forced value
proc kilmaj::adder4::chain_outputs {window} {
    variable chains
    set a [dict get $window a]
    set b [dict get $window b]
    set force [dict get $window force]
    set carry_ins [dict get $window ci]
    set outputs [dict create]
    for {set i 0} {$i < 4} {incr i} {
        set carries {}
        foreach chain $chains cin $carry_ins {
            set total [expr {[bit $a $i] + [bit $b $i] + $cin}]
            foreach {what value} [list c [expr {$total >> 1}] s [expr {$total & 1}]] {
                set net ${what}_${chain}_$i
                if {[dict exists $force $net]} {
                    set value [dict get $force $net]
                }
                dict set outputs $net $value
            }
            lappend carries [dict get $outputs c_${chain}_$i]
        }
        set voted [majority $carries]
        set carry_ins [list $voted $voted $voted]
    }
    return $outputs
}

# 1 when, at some bit of WINDOW, the three chains' carries or their three
# sums are not all equal: the error flag behind its clamp
proc kilmaj::adder4::disagree {window} {
    variable chains
    set outputs [chain_outputs $window]
    for {set i 0} {$i < 4} {incr i} {
        foreach what {c s} {
            set values [lmap chain $chains {dict get $outputs ${what}_${chain}_$i}]
            if {[llength [lsort -unique $values]] > 1} {
                return 1
            }
        }
    }
    return 0
}

# The three forcing windows' nets: in window K, bit I has chain
# (I + K) mod 3's COUT and SUM held at the opposite of their true values
proc kilmaj::adder4::forced {k a b cin} {
    variable chains
    lassign [arithmetic $a $b $cin] carries sums
    set force [dict create]
    for {set i 0} {$i < 4} {incr i} {
        set chain [lindex $chains [expr {($i + $k) % 3}]]
        dict set force c_${chain}_$i [expr {1 - [lindex $carries $i]}]
        dict set force s_${chain}_$i [expr {1 - [lindex $sums $i]}]
    }
    return $force
}

# The windows in order. Each ripple of 0xF + 1 (the brief's and the
# paper's cases) follows a window whose true carries are all 0, so that
# the carry ripples through all four bits. The sleep window adds 0xF +
# 0xF + 1, so that every output is 1 behind its clamp and reads 0 only
# through it; its carries are all 1, so it comes after the last paper
# window, and a second 0 + 0 separates the other two. It also holds chain
# a's bit 0 sum at 0, which raises ERR behind its clamp and leaves S[0]'s
# voter one wrong input.
proc kilmaj::adder4::windows {} {
    set list {}
    lappend list [window zero vector 0x0 0x0 {0 0 0}]
    lappend list [window brief_a brief 0xF 0x0 {0 1 1}]
    lappend list [window force_0 forcing 0x5 0x2 {0 0 0} 1 [forced 0 0x5 0x2 0]]
    lappend list [window brief_b brief 0xF 0x0 {1 0 1}]
    lappend list [window force_1 forcing 0xA 0x1 {0 0 0} 1 [forced 1 0xA 0x1 0]]
    lappend list [window brief_c brief 0xF 0x0 {1 1 0}]
    lappend list [window force_2 forcing 0x4 0x2 {0 0 0} 1 [forced 2 0x4 0x2 0]]
    foreach chain {a b c} separator [list \
            [window vector_9_4 vector 0x9 0x4 {0 0 0}] \
            [window zero_again vector 0x0 0x0 {0 0 0}] \
            [window sleep sleep 0xF 0xF {1 1 1} 0 {s_a_0 0}]] {
        set force [dict create]
        for {set i 0} {$i < 4} {incr i} {
            dict set force c_${chain}_$i 0
        }
        lappend list [window paper_$chain paper 0xF 0x0 {1 1 1} 1 $force] $separator
    }
    lappend list [window vector_1_1 vector 0x1 0x1 {0 0 0}]
    lappend list [window vector_4_4 vector 0x4 0x4 {1 1 1}]
    lappend list [window vector_2_2 vector 0x2 0x2 {0 0 0}]
    lappend list [window vector_8_8 vector 0x8 0x8 {0 0 0}]
    lappend list [window vector_6_3 vector 0x6 0x3 {1 1 1}]
    return $list
}

# What WINDOW must give: a dict of each sampled net to 0 or 1. S, CO and
# ERR are 0 while SLEEP_B is low; each chain's carry into bit I + 1 is the
# true carry of A + B with the majority of the three carry-ins, and ERR is
# 1 exactly when the chains disagree.
proc kilmaj::adder4::expected {window} {
    variable chains
    set cin [majority [dict get $window ci]]
    lassign [arithmetic [dict get $window a] [dict get $window b] $cin] carries sums
    set on [dict get $window sleep_b]
    set values [dict create]
    for {set i 0} {$i < 4} {incr i} {
        dict set values S\[$i\] [expr {$on ? [lindex $sums $i] : 0}]
    }
    dict set values CO [expr {$on ? [lindex $carries 3] : 0}]
    dict set values ERR [expr {$on ? [disagree $window] : 0}]
    foreach chain $chains {
        for {set i 0} {$i < 3} {incr i} {
            dict set values vc_${chain}_$i [lindex $carries $i]
        }
    }
    return $values
}

# The pattern of every input, sum and carry bit across WINDOWS, as a dict
# of signal to its string of 0 and 1: A, B, each chain's CI, S, CO and the
# carries into bits 1 to 3
proc kilmaj::adder4::patterns {windows} {
    set patterns [dict create]
    foreach window $windows {
        set values [dict create]
        for {set i 0} {$i < 4} {incr i} {
            dict set values A$i [bit [dict get $window a] $i]
            dict set values B$i [bit [dict get $window b] $i]
        }
        foreach chain {a b c} value [dict get $window ci] {
            dict set values CI_$chain $value
        }
        set cin [majority [dict get $window ci]]
        lassign [arithmetic [dict get $window a] [dict get $window b] $cin] carries sums
        for {set i 0} {$i < 4} {incr i} {
            dict set values S$i [lindex $sums $i]
        }
        dict set values CO [lindex $carries 3]
        for {set i 0} {$i < 3} {incr i} {
            dict set values C[expr {$i + 1}] [lindex $carries $i]
        }
        dict for {signal value} $values {
            dict append patterns $signal $value
        }
    }
    return $patterns
}

# Signals of PATTERNS that share a pattern, as a list of {signal signal}
proc kilmaj::adder4::same_patterns {patterns} {
    set pairs {}
    set signals [dict keys $patterns]
    foreach one $signals {
        foreach other [lrange $signals [expr {[lsearch -exact $signals $one] + 1}] end] {
            if {[dict get $patterns $one] eq [dict get $patterns $other]} {
                lappend pairs [list $one $other]
            }
        }
    }
    return $pairs
}

# DECODE

# A sampled voltage as 1, 0, or x between, against RAIL
proc kilmaj::adder4::level {value rail} {
    variable margin
    if {![string is double -strict $value] || $value != $value} {
        error "kilmaj::adder4: sample '$value' is not a number"
    }
    if {$value >= (1 - $margin) * $rail} {
        return 1
    }
    if {$value <= $margin * $rail} {
        return 0
    }
    return x
}

# The verdict of SAMPLES (a dict of window name to a dict of net to volts)
# against WINDOWS: {sum_ok carries_ok err_ok wrong}, where wrong lists each
# wrong sample as "window net volts". S, CO and ERR are read against VDD,
# the carries against VDDL. A sample missing fails.
proc kilmaj::adder4::decode {windows samples vdd vddl} {
    set sum_ok 1
    set carries_ok 1
    set err_ok 1
    set wrong {}
    foreach window $windows {
        set name [dict get $window name]
        dict for {net want} [expected $window] {
            if {![dict exists $samples $name $net]} {
                error "kilmaj::adder4: no sample of $net in window $name"
            }
            set value [dict get $samples $name $net]
            set output [expr {[string match S* $net] || $net in {CO ERR}}]
            set got [level $value [expr {$output ? $vdd : $vddl}]]
            if {$got ne $want} {
                lappend wrong "$name $net $value"
                if {$net eq "ERR"} {
                    set err_ok 0
                } elseif {$output} {
                    set sum_ok 0
                } else {
                    set carries_ok 0
                }
            }
        }
    }
    return [list $sum_ok $carries_ok $err_ok $wrong]
}

# DECK

# Every net that the bench samples or forces
proc kilmaj::adder4::nets {windows} {
    set nets {}
    foreach window $windows {
        foreach net [concat [dict keys [expected $window]] [dict keys [dict get $window force]]] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Fails unless every inner net that the bench samples or forces is a net
# of the subcircuit TOP in the netlist TEXT (ngspice would make a new,
# floating node of a missing one). Ports are the deck's own nodes.
proc kilmaj::adder4::check_nets {text top nets} {
    set known [dict create]
    set inside 0
    set found 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $top} {
            set inside 1
            set found 1
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            foreach word $words {
                dict set known $word 1
            }
        }
    }
    if {!$found} {
        error "kilmaj::adder4: the netlist has no subcircuit $top"
    }
    set missing {}
    foreach net $nets {
        if {![dict exists $known $net]} {
            lappend missing $net
        }
    }
    if {[llength $missing]} {
        error "kilmaj::adder4: the netlist of $top has no net [join $missing {, }]"
    }
}

# The ports of the subcircuit TOP in the netlist TEXT, in order
proc kilmaj::adder4::ports {text top} {
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $top} {
            return [lrange $words 2 end]
        }
    }
    error "kilmaj::adder4: the netlist has no subcircuit $top"
}

# The deck's node of each of PORTS, the block's ports in the netlist's
# order: A[0] on a0, CI[2] on ci2, SLEEP_B on sleep_b, VGND on 0 and so on.
# Fails unless the block has exactly the ports that the deck drives and
# loads.
proc kilmaj::adder4::port_nodes {ports} {
    set known {SLEEP_B CO ERR VPWR VDDL VGND}
    foreach {name count} {A 4 B 4 CI 3 S 4} {
        for {set i 0} {$i < $count} {incr i} {
            lappend known "$name\[$i\]"
        }
    }
    set missing [lmap port $known {expr {$port in $ports ? [continue] : $port}}]
    set extra [lmap port $ports {expr {$port in $known ? [continue] : $port}}]
    if {[llength $missing] || [llength $extra]} {
        error "kilmaj::adder4: the block's ports differ from the deck's:[expr {[llength $missing] ? " missing [join $missing {, }]" : ""}][expr {[llength $extra] ? " unknown [join $extra {, }]" : ""}]"
    }
    return [lmap port $ports {
        expr {$port eq "VGND" ? 0 : [string tolower [string map {[ "" ] ""} $port]]}
    }]
}

# A PWL source's points over WINDOWS of length WINDOW: VALUE_OF gives each
# window's level, and each change takes EDGE at the window's start
proc kilmaj::adder4::pwl {windows window edge value_of} {
    set points [list 0 [{*}$value_of [lindex $windows 0]]]
    set last [lindex $points 1]
    set k 0
    foreach w $windows {
        set level [{*}$value_of $w]
        if {$level != $last} {
            set t [expr {$k * $window}]
            lappend points [format %.6g $t] $last [format %.6g [expr {$t + $edge}]] $level
            set last $level
        }
        incr k
    }
    return "pwl([join $points])"
}

proc kilmaj::adder4::input_level {name bitindex level w} {
    switch -- $name {
        A - B { return [expr {[bit [dict get $w [string tolower $name]] $bitindex] ? $level : 0}] }
        CI { return [expr {[lindex [dict get $w ci] $bitindex] ? $level : 0}] }
        SLEEP_B { return [expr {[dict get $w sleep_b] ? $level : 0}] }
    }
}

proc kilmaj::adder4::force_control {net value w} {
    set force [dict get $w force]
    return [expr {[dict exists $force $net] && [dict get $force $net] == $value ? 1 : 0}]
}

# The deck: HEADER (models and temperature), the NETLIST, the block as
# xdut with PORTS (its ports in order) on nodes of their own names, the
# inputs, the switches, and one transient over every window, then a
# measure of each sample at 98% of its window
proc kilmaj::adder4::deck {header netlist ports windows window vdd vddl} {
    variable edge_share
    variable load
    variable ron
    variable roff
    variable reltol
    set edge [expr {$edge_share * $window}]
    set lines [list "* kilmaj::adder4 adder4_fault on the extracted adder4_tmr" $header \
        ".include \"$netlist\"" ".option method=gear reltol=$reltol klu" \
        "Vvpwr vpwr 0 $vdd" "Vvddl vddl 0 $vddl" \
        ".model force_switch sw vt=0.5 vh=0.1 ron=$ron roff=$roff"]
    foreach {name count level} [list A 4 $vddl B 4 $vddl CI 3 $vddl] {
        for {set i 0} {$i < $count} {incr i} {
            set node [string tolower $name]$i
            lappend lines "V$node $node 0 [pwl $windows $window $edge [list kilmaj::adder4::input_level $name $i $level]]"
        }
    }
    lappend lines "Vsleep_b sleep_b 0 [pwl $windows $window $edge [list kilmaj::adder4::input_level SLEEP_B 0 $vdd]]"
    lappend lines "Xdut [join [port_nodes $ports]] adder4_tmr"
    foreach node {s0 s1 s2 s3 co err} {
        lappend lines "C$node $node 0 $load"
    }
    set forced {}
    foreach w $windows {
        foreach net [dict keys [dict get $w force]] {
            if {$net ni $forced} {
                lappend forced $net
            }
        }
    }
    foreach net $forced {
        foreach value {0 1} target [list 0 vddl] {
            set control f${value}_$net
            lappend lines "V$control $control 0 [pwl $windows $window $edge [list kilmaj::adder4::force_control $net $value]]"
            lappend lines "S${value}_$net xdut.$net $target $control 0 force_switch"
        }
    }
    set stop [expr {[llength $windows] * $window}]
    lappend lines ".control" "set num_threads=1" \
        "tran [format %.6g [expr {$window / 100.0}]] [format %.6g $stop] 0 [format %.6g [expr {$window / 50.0}]]"
    set k 0
    foreach w $windows {
        set at [format %.6g [expr {($k + 0.98) * $window}]]
        foreach net [dict keys [expected $w]] {
            set probe [probe $net]
            set name "m_${k}_[measure_name $net]"
            lappend lines "meas tran $name find v($probe) at=$at" \
                "echo \"@@sample [dict get $w name] $net \$&$name\""
        }
        incr k
    }
    lappend lines "echo \"@@done\"" ".endc" ".end"
    return "[join $lines \n]\n"
}

# The node of a sampled net: the deck's own node for an output, the
# block's inner net for a carry
proc kilmaj::adder4::probe {net} {
    if {[regexp {^S\[(\d)\]$} $net -> i]} {
        return s$i
    }
    if {$net in {CO ERR}} {
        return [string tolower $net]
    }
    return xdut.$net
}

proc kilmaj::adder4::measure_name {net} {
    return [string tolower [string map {[ "" ] ""} $net]]
}

# ngspice in batch on DECK, in FOLDER (where it writes its own files), its
# output into LOG
proc kilmaj::adder4::spice_batch {folder deck log} {
    set here [pwd]
    set deck [file normalize $deck]
    set log [file normalize $log]
    cd $folder
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$status} {
        error $message
    }
}

# The samples that a run printed, as a dict of window to net to volts
proc kilmaj::adder4::samples {output} {
    set samples [dict create]
    set done 0
    foreach line [split $output \n] {
        if {[regexp {^@@sample (\S+) (\S+) (\S+)$} $line -> window net value]} {
            dict set samples $window $net $value
        } elseif {$line eq "@@done"} {
            set done 1
        }
    }
    if {!$done} {
        error "kilmaj::adder4: the run did not reach its end"
    }
    return $samples
}

# One run at CORNER on NETLIST in FOLDER, with HEADER, of WINDOWS (default
# all): returns {sum_ok carries_ok err_ok wrong samples window}
proc kilmaj::adder4::run {corner netlist header folder vdd vddl {windows ""}} {
    variable settle
    if {![dict exists $settle $corner]} {
        error "kilmaj::adder4: no settle time for corner $corner"
    }
    set window [dict get $settle $corner]
    if {$windows eq ""} {
        set windows [windows]
    }
    set text [kilmaj::read_text $netlist "block netlist"]
    check_nets $text adder4_tmr [nets $windows]
    set ports [ports $text adder4_tmr]
    file mkdir $folder
    set deck [file join $folder adder4_fault.sp]
    kilmaj::write_atomic $deck [deck $header $netlist $ports $windows $window $vdd $vddl]
    set log [file join $folder adder4_fault.log]
    if {[catch {spice_batch $folder $deck $log} message]} {
        set tail [lrange [split [kilmaj::read_text $log "ngspice log"] \n] end-5 end]
        error "kilmaj::adder4: ngspice failed at $corner: [join $tail { / }]"
    }
    set output [kilmaj::read_text $log "ngspice log"]
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "kilmaj::adder4: ngspice at $corner: [string trim $line] (see $log)"
        }
    }
    set samples [samples $output]
    lassign [decode $windows $samples $vdd $vddl] sum_ok carries_ok err_ok wrong
    return [list $sum_ok $carries_ok $err_ok $wrong $samples $window]
}

# BENCH

# The adder4_fault bench of signoff: run once at each corner on
# SIGNOFF_NETLIST (the extracted block), with VDDL from the corner's vddl
proc kilmaj::adder4_fault {} {
    global env
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_VDDL} {
        if {![info exists env($name)]} {
            error "kilmaj::adder4_fault: $name is not set; signoff runs this bench"
        }
    }
    lassign [adder4::run $env(SIGNOFF_CORNER) $env(SIGNOFF_NETLIST) ".include \"$env(SIGNOFF_HEADER)\"" \
        [file join $env(SIGNOFF_DIR) adder4] $env(SIGNOFF_VDD) $env(SIGNOFF_VDDL)] sum_ok carries_ok err_ok wrong samples window
    foreach sample [lrange $wrong 0 9] {
        puts "wrong: $sample"
    }
    puts "windows = [llength [adder4::windows]]"
    puts "window_ns = [format %g [expr {$window * 1e9}]]"
    puts "sum_ok = $sum_ok"
    puts "carries_ok = $carries_ok"
    puts "err_ok = $err_ok"
}

# The bench outside signoff, at CORNER on NETLIST (default the block that
# signoff extract wrote), of WINDOWS (default all), for studies and tests:
# returns what kilmaj::adder4::run returns
proc kilmaj::adder4_study {corner {netlist ""} {folder ""} {windows ""}} {
    variable scratch
    if {$netlist eq ""} {
        set netlist [file join $scratch extracted adder4_tmr.spice]
    }
    if {$folder eq ""} {
        set folder [file join $scratch adder4 $corner]
    }
    set conditions [corner_conditions $corner]
    set result [adder4::run $corner [file normalize $netlist] [corner_header $corner] $folder \
        [dict get $conditions vdd] [dict get $conditions vddl] $windows]
    lassign $result sum_ok carries_ok err_ok wrong
    puts "kilmaj::adder4 $corner: sum_ok $sum_ok, carries_ok $carries_ok, err_ok $err_ok[expr {[llength $wrong] ? ", wrong: [join [lrange $wrong 0 5] {; }]" : ""}]"
    return $result
}

# The block's schematic as one netlist that ngspice reads: the cells'
# schematics and the block's, into PATH
proc kilmaj::adder4_schematic_netlist {path} {
    variable root
    variable scratch
    set text "* Generated by kilmaj::adder4_schematic_netlist from cdl/ and build/block/adder4_tmr.spice; do not edit\n"
    foreach cell $block::model_cells {
        append text [read_text [source_file cdl $cell cdl] schematic] \n
    }
    append text [read_text [file join $scratch block adder4_tmr.spice] "block schematic"]
    write_atomic $path $text
    return $path
}

# BUDGET

# make bench-adder4: the time of make block, of extracting the block, of
# one whole run of the bench at ss_n40C_1v60 (every window), and of make
# block in a copy of the project with the own-carry fault, as signoff's
# fault runs it; writes build/bench/adder4.txt
proc kilmaj::bench_adder4 {} {
    variable root
    variable scratch
    set lines {}
    set start [clock milliseconds]
    block full
    lappend lines [format "kilmaj::block full (the whole block)   %.1f s" \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
    set start [clock milliseconds]
    if {[catch {exec signoff extract [file join $root signoff kilmaj.toml] adder4_tmr 2>@1} message]} {
        error "kilmaj::bench_adder4: signoff extract failed: $message"
    }
    lappend lines [format "signoff extract adder4_tmr             %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    set start [clock milliseconds]
    lassign [adder4_study ss_n40C_1v60 "" [file join $scratch bench adder4]] sum_ok carries_ok err_ok
    lappend lines [format "adder4_fault at ss_n40C_1v60, %d windows  %.1f s (sum_ok %s, carries_ok %s, err_ok %s)" \
        [llength [adder4::windows]] [expr {([clock milliseconds] - $start) / 1000.0}] $sum_ok $carries_ok $err_ok]
    set copy [file join $scratch bench own_carry]
    file delete -force $copy
    file mkdir $copy
    foreach path {tech tcl char mag cdl lef verilog lib block Makefile} {
        file copy [file join $root $path] [file join $copy $path]
    }
    exec patch -s -p1 -d $copy -i [file join $root tests faults adder4_own_carry.patch]
    set start [clock milliseconds]
    if {[catch {exec make -C $copy --no-print-directory block 2>@1} message]} {
        error "kilmaj::bench_adder4: make block of the fault's copy failed: $message"
    }
    lappend lines [format "make block of the own-carry copy        %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    set text "[join $lines \n]\n"
    puts -nonewline $text
    write_atomic [file join $scratch bench adder4.txt] $text
}

# RIPPLE

# The ripple delay of the extracted block at CORNER: A = 0xF, B = 0 and
# every carry-in rise together from all 0 (the carry ripples from bit 0 to
# CO), and the carry-ins fall again a window later. Each delay runs from
# the input edge's midpoint to CO's crossing of half VPWR, and to chain
# a's carry into bit 3 (vc_a_2) crossing half VDDL. Returns a dict of
# co_rise co_fall c3_rise c3_fall in seconds, and prints them in ns.
proc kilmaj::adder4_ripple {corner {netlist ""}} {
    variable scratch
    if {$netlist eq ""} {
        set netlist [file join $scratch extracted adder4_tmr.spice]
    }
    set conditions [corner_conditions $corner]
    set vdd [dict get $conditions vdd]
    set vddl [dict get $conditions vddl]
    set window [dict get $adder4::settle $corner]
    set edge [expr {$adder4::edge_share * $window}]
    set t0 [expr {0.1 * $window}]
    set t1 [expr {$t0 + $window}]
    set stop [expr {$t1 + $window}]
    set rise "pwl(0 0 $t0 0 [expr {$t0 + $edge}] $vddl)"
    set pulse "pwl(0 0 $t0 0 [expr {$t0 + $edge}] $vddl $t1 $vddl [expr {$t1 + $edge}] 0)"
    set ports [adder4::ports [read_text $netlist "block netlist"] adder4_tmr]
    set nodes [lmap node [adder4::port_nodes $ports] {regsub {^(a|b|c)i?\d$} $node {\1}}]
    set lines [list "* kilmaj::adder4_ripple at $corner" \
        [corner_header $corner] \
        ".include \"[file normalize $netlist]\"" ".option method=gear reltol=1e-4 klu" \
        "Vvpwr vpwr 0 $vdd" "Vvddl vddl 0 $vddl" "Vsleep_b sleep_b 0 $vdd" "Vb b 0 0" \
        "Va a 0 $rise" "Vc c 0 $pulse" \
        "Xdut [join $nodes] adder4_tmr" \
        "Cco co 0 $adder4::load" ".control" "set num_threads=1" \
        "tran [expr {$window / 100.0}] $stop 0 [expr {$window / 50.0}]"]
    set middle0 [expr {$t0 + $edge / 2.0}]
    set middle1 [expr {$t1 + $edge / 2.0}]
    foreach {name probe level edge_word from} [list co_rise v(co) [expr {$vdd / 2.0}] rise $t0 \
            co_fall v(co) [expr {$vdd / 2.0}] fall $t1 c3_rise v(xdut.vc_a_2) [expr {$vddl / 2.0}] rise $t0 \
            c3_fall v(xdut.vc_a_2) [expr {$vddl / 2.0}] fall $t1] {
        lappend lines "meas tran $name when $probe=$level $edge_word=1 td=$from" "echo \"@@value $name \$&$name\""
    }
    lappend lines ".endc" ".end"
    set folder [file join $scratch adder4 ripple_$corner]
    file mkdir $folder
    set deck [file join $folder ripple.sp]
    write_atomic $deck "[join $lines \n]\n"
    set log [file join $folder ripple.log]
    if {[catch {adder4::spice_batch $folder $deck $log} message]} {
        error "kilmaj::adder4_ripple: ngspice failed at $corner: $message (see $log)"
    }
    set output [read_text $log "ngspice log"]
    set values [echoed [split $output \n] {co_rise co_fall c3_rise c3_fall}]
    set delays [dict create]
    foreach {name middle} [list co_rise $middle0 co_fall $middle1 c3_rise $middle0 c3_fall $middle1] {
        dict set delays $name [expr {[dict get $values $name] - $middle}]
    }
    puts "kilmaj::adder4_ripple $corner: CO [format %.4g [expr {[dict get $delays co_rise] * 1e9}]] ns rising,\
        [format %.4g [expr {[dict get $delays co_fall] * 1e9}]] ns falling; carry into bit 3\
        [format %.4g [expr {[dict get $delays c3_rise] * 1e9}]] / [format %.4g [expr {[dict get $delays c3_fall] * 1e9}]] ns\
        (window [format %g [expr {$window * 1e9}]] ns)"
    return $delays
}
