source [file join [file dirname [info script]] common.tcl]

# COMMITTED SCHEMATICS

# lsup_1 alone may hold lvt nfets, in its input stage
test devices-committed {every device of every schematic is L = 0.15 um and W >= 0.42 um} -body {
    set counts {}
    foreach path [lsort [glob [file join $project cdl *.cdl]]] {
        set cell [file rootname [file tail $path]]
        lappend counts [file tail $path] [kilmaj::check_devices $path [kilmaj::cell_devices $cell]]
    }
    list [dict get $counts min3_1.cdl] [dict get $counts lsup_1.cdl]
} -result {10 20}

test devices-shifter-cells {only lsup_1 may hold lvt nfets} -body {
    list [kilmaj::cell_devices lsup_1] [kilmaj::cell_devices maj3_1]
} -result {{sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__nfet_01v8_lvt} {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}}

test devices-lvt-input-stage {lsup_1's lvt nfets are its input stage, MA1, MA2 and MB} -body {
    set text [kilmaj::read_text [file join $project cdl lsup_1.cdl] schematic]
    lmap line [regexp -all -inline -line {^X\S+ .*_lvt .*$} $text] {lindex $line 0}
} -result {XMA1 XMA2 XMB}

# LIMITS

test devices-width-below {W = 0.415 um fails} -body {
    kilmaj::check_devices [file join $cases width_0415.cdl]
} -returnCodes error -match glob -result {*W = 0.415 um is below 0.42*}

test devices-width-floor {W = 0.42 um passes} -body {
    kilmaj::check_devices [file join $cases width_042.cdl]
} -result 2

test devices-length {L = 0.18 um fails} -body {
    kilmaj::check_devices [file join $cases length_018.cdl]
} -returnCodes error -match glob -result {*L = 0.18 um, not 0.15*}

test devices-lvt-outside-shifter {an lvt nfet is refused in a logic cell} -body {
    kilmaj::check_devices [file join $cases lvt_device.cdl]
} -returnCodes error -match glob -result {*unknown or short device*}

test devices-lvt-in-shifter {an lvt nfet passes where the shifter's devices are allowed} -body {
    kilmaj::check_devices [file join $cases lvt_device.cdl] \
        [concat $kilmaj::template::devices $kilmaj::template::shifter_devices]
} -result 2

# BAD INPUT

test devices-garbled {a device line with an empty width fails} -body {
    kilmaj::check_devices [file join $cases garbled_device.cdl]
} -returnCodes error -match glob -result {*without a numeric w*}

test devices-missing {a missing schematic fails} -body {
    kilmaj::check_devices [file join $cases no_such_cell.cdl]
} -returnCodes error -match glob -result {*no schematic*}

test devices-not-spice {a file with no subcircuit fails} -body {
    kilmaj::check_devices [file join $cases pin_off_track.lef]
} -returnCodes error -match glob -result {*unexpected line*}

cleanupTests
