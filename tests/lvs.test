source [file join [file dirname [info script]] common.tcl]

# The layout netlists come from the build step of make test (build/lvs).

test lvs-min3_1 {kilmaj::lvs min3_1 matches the schematic} -body {
    kilmaj::lvs min3_1
} -result {Final result: Circuits match uniquely.} -output "kilmaj::lvs min3_1: Final result: Circuits match uniquely.\n"

test lvs-pin-renamed {a schematic copy with the output pin renamed fails} -setup {
    set root [project_copy pin_renamed [list build/lvs/min3_1.spice]]
    apply_patch $root [file join $faults min3_1_pin_renamed.patch]
} -body {
    set status [catch {
        exec [info nameofexecutable] [file join $root tcl kilmaj.tcl] lvs min3_1 2>@1
    } output]
    list $status [regexp {Final result: (?!Circuits match uniquely)} $output]
} -result {1 1}

test lvs-tap {the tap, which netgen declines, matches on its ports} -body {
    kilmaj::lvs tap_1
} -result {ports match} -output "kilmaj::lvs tap_1: no devices, ports match (VGND VPWR)\n"

test lvs-tap-ports {a tap schematic with another port list fails} -setup {
    set root [project_copy tap_ports [list build/lvs/tap_1.spice]]
    set f [open [file join $root cdl tap_1.cdl] w]
    puts $f ".SUBCKT tap_1 VGND VPWR VPB\n.ENDS"
    close $f
} -body {
    set status [catch {
        exec [info nameofexecutable] [file join $root tcl kilmaj.tcl] lvs tap_1 2>@1
    } output]
    list $status [string match "*ports differ*" $output]
} -result {1 1}

test lvs-no-layout {kilmaj::lvs without a built netlist fails} -setup {
    set root [project_copy no_layout]
} -body {
    set status [catch {
        exec [info nameofexecutable] [file join $root tcl kilmaj.tcl] lvs min3_1 2>@1
    } output]
    list $status [string match "*run kilmaj::build min3_1 first*" $output]
} -result {1 1}

test lvs-verdict-last-line {only netgen's final line decides} -body {
    kilmaj::netgen_verdict "Netlists match uniquely.\nCell pin lists for min3_1 and min3_1 altered to match.\nFinal result: Netlists do not match.\n"
} -result {Final result: Netlists do not match.}

test lvs-verdict-missing {a netgen log without a final line fails} -body {
    kilmaj::netgen_verdict "Netlists match uniquely.\n"
} -returnCodes error -result {kilmaj: netgen gave no final result}

# PROPERTY ERRORS

test lvs-width-mismatch {a schematic with maj3_1's XN6 at 0.55 um fails, naming the device and both widths} -setup {
    set root [project_copy width_mismatch [list build/lvs/maj3_1.spice]]
    file copy -force [file join $cases maj3_1_xn6_055.cdl] [file join $root cdl maj3_1.cdl]
} -body {
    set status [catch {
        exec [info nameofexecutable] [file join $root tcl kilmaj.tcl] lvs maj3_1 2>@1
    } output]
    puts "checked: $output"
    list $status [regexp {property errors: XN6 \(layout device \S+\) w 0\.65 in the layout, 0\.55 in the schematic} $output]
} -match glob -output * -result {1 1}

test lvs-width-committed {the committed maj3_1 schematic passes} -body {
    kilmaj::lvs maj3_1
} -result {Final result: Circuits match uniquely.} -output "kilmaj::lvs maj3_1: Final result: Circuits match uniquely.\n"

test lvs-judge-property-report {netgen's report of the width mismatch fails with the device named} -body {
    set f [open [file join $cases netgen_property_errors.out]]
    set log [read $f]
    close $f
    kilmaj::netgen_judge maj3_1 $log
} -returnCodes error -result {kilmaj::lvs maj3_1: the circuits match, but netgen found property errors: XN6 (layout device 7) w 0.65 in the layout, 0.55 in the schematic}

test lvs-judge-no-property-line {a final match with no property line passes} -body {
    kilmaj::netgen_judge min3_1 "Netlists match uniquely.\nCell pin lists are equivalent.\n\nFinal result: Circuits match uniquely.\n"
} -result {Final result: Circuits match uniquely.}

test lvs-judge-garbled-final {a garbled final line fails} -body {
    kilmaj::netgen_judge min3_1 "Netlists match uniquely.\n\nFinal result: Circuits mtch uniquely.\n"
} -returnCodes error -result {kilmaj::lvs min3_1: Final result: Circuits mtch uniquely.}

test lvs-judge-property-unnamed {property errors without a device line still fail} -body {
    kilmaj::netgen_judge min3_1 "Final result: Circuits match uniquely.\nProperty errors were found.\n"
} -returnCodes error -result {kilmaj::lvs min3_1: the circuits match, but netgen found property errors: netgen named no device}

cleanupTests
