package require tcltest 2
namespace import ::tcltest::*

set project [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $project tests cases]
set faults [file join $project tests faults]
source [file join $project tcl kilmaj.tcl]

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# SCRATCH COPIES

# A copy of the sources under build/test/work, so that a planted bug never
# touches the project.
proc project_copy {name {extra {}}} {
    global project
    set root [file join $project build test work $name]
    file delete -force $root
    file mkdir $root
    foreach dir {tech tcl char mag cdl lef verilog} {
        file copy [file join $project $dir] [file join $root $dir]
    }
    foreach path $extra {
        file mkdir [file join $root [file dirname $path]]
        file copy [file join $project $path] [file join $root $path]
    }
    return $root
}

proc apply_patch {root patch} {
    exec patch -s -p1 -d $root -i $patch
}

# Runs Tcl in Magic with the copy's kilmaj.tcl; returns {status output}.
proc magic_run {root script} {
    global magicrc
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc \
            [file join $root tcl kilmaj.tcl] << "$script\nquit -noprompt\n" 2>@1
    } output]
    return [list $status $output]
}

# SPICE CASES

# Runs a deck of tests/cases in its own folder beside a setup.spice that
# loads the kit's models through PDK_ROOT, the extracted cells and PARAMS.
proc run_case {deck section cells {params {}}} {
    global project cases
    set name [file rootname [file tail $deck]]
    set run [file join $project build test spice $name]
    file delete -force $run
    file mkdir $run
    set setup ".lib \"[kilmaj::models_path]\" $section\n"
    foreach cell $cells {
        set netlist [file join $project build extracted $cell.spice]
        if {![file readable $netlist]} {
            error "run_case: no $netlist"
        }
        append setup ".include \"$netlist\"\n"
    }
    dict for {key value} $params {
        append setup ".param $key=$value\n"
    }
    set f [open [file join $run setup.spice] w]
    puts -nonewline $f $setup
    close $f
    kilmaj::write_spiceinit $run
    file copy -force [file join $cases $deck] $run
    set here [pwd]
    cd $run
    set status [catch {exec ngspice -b [file tail $deck] 2>@1} output]
    cd $here
    if {$status || [regexp -nocase {\merror\M} $output]} {
        error "run_case $deck: ngspice failed\n$output"
    }
    return $output
}
