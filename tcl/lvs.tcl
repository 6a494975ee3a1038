# LVS

proc kilmaj::netgen_verdict {log} {
    set final ""
    foreach line [split $log \n] {
        if {[string match "Final result:*" [string trim $line]]} {
            set final [string trim $line]
        }
    }
    if {$final eq ""} {
        error "kilmaj: netgen gave no final result"
    }
    return $final
}

# Device properties that netgen found to differ beyond its tolerance, as
# {schematic_device layout_device property layout_value schematic_value}.
# Circuit 1 is the layout.
proc kilmaj::netgen_property_errors {log} {
    set errors {}
    set devices ""
    foreach line [split $log \n] {
        if {[regexp {^\S+:(\S+) vs\. \S+:(\S+):$} [string trim $line] -> layout schematic]} {
            set devices [list $schematic $layout]
        } elseif {$devices ne "" && [regexp {^\s*(\S+) circuit1: (\S+)\s+circuit2: (\S+)} $line -> property a b]} {
            lappend errors [list {*}$devices $property $a $b]
        } elseif {[string trim $line] eq ""} {
            set devices ""
        }
    }
    return $errors
}

# The final result, which must say that the circuits match, with no
# "Property errors were found." after it
proc kilmaj::netgen_judge {cell log} {
    set final [netgen_verdict $log]
    if {$final ne "Final result: Circuits match uniquely."} {
        error "kilmaj::lvs $cell: $final"
    }
    set after [string range $log [string last "Final result:" $log] end]
    if {[string match "*Property errors were found.*" $after]} {
        set details [lmap error [netgen_property_errors $log] {
            lassign $error schematic layout property a b
            format "X%s (layout device %s) %s %s in the layout, %s in the schematic" \
                $schematic $layout $property $a $b
        }]
        if {[llength $details] == 0} {
            set details [list "netgen named no device"]
        }
        error "kilmaj::lvs $cell: the circuits match, but netgen found property errors: [join $details {; }]"
    }
    return $final
}

proc kilmaj::lvs {cell} {
    variable root
    variable scratch
    set layout [file join $scratch lvs $cell.spice]
    if {![file readable $layout]} {
        error "kilmaj::lvs $cell: no $layout, run kilmaj::build $cell first"
    }
    set schematic [source_file cdl $cell cdl]

    # netgen declines a cell with no devices, such as the tap, so such a
    # cell is matched on its port list alone.
    lassign [subckt $layout $cell] layout_ports layout_devices
    lassign [subckt $schematic $cell] schematic_ports schematic_devices
    set layout_ports [lsort $layout_ports]
    set schematic_ports [lsort $schematic_ports]
    if {$layout_devices == 0 && $schematic_devices == 0} {
        if {$layout_ports ne $schematic_ports} {
            error "kilmaj::lvs $cell: ports differ, layout {$layout_ports}, schematic {$schematic_ports}"
        }
        puts "kilmaj::lvs $cell: no devices, ports match ($layout_ports)"
        return "ports match"
    }

    set setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
    set report [file join $scratch lvs $cell.out]
    file delete $report
    catch {
        exec netgen -batch lvs "$layout $cell" "$schematic $cell" $setup $report 2>@1
    } output
    if {![file readable $report]} {
        error "kilmaj::lvs $cell: netgen wrote no report\n$output"
    }
    set f [open $report]
    set log [read $f]
    close $f
    if {[catch {netgen_judge $cell $log} final]} {
        error "$final (see $report)"
    }
    puts "kilmaj::lvs $cell: $final"
    return $final
}
