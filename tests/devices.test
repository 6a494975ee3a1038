source [file join [file dirname [info script]] common.tcl]

# COMMITTED SCHEMATICS

test devices-committed {every device of every schematic is L = 0.15 um and W >= 0.42 um} -body {
    set counts {}
    foreach path [lsort [glob [file join $project cdl *.cdl]]] {
        lappend counts [file tail $path] [kilmaj::check_devices $path]
    }
    dict get $counts min3_1.cdl
} -result 10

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
