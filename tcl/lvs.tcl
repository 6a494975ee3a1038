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
    set final [netgen_verdict $log]
    puts "kilmaj::lvs $cell: $final"
    if {$final ne "Final result: Circuits match uniquely."} {
        error "kilmaj::lvs $cell: $final (see $report)"
    }
    return $final
}
