# The datasheets (tcl/datasheet.tcl): figures of the committed sheets
# against the Liberty and LEF read by hand, table reading, the generator's
# failures on copies, and the committed sheets and pictures against what
# the generator and KLayout write now.
source [file join [file dirname [info script]] common.tcl]

proc sheet {cell} {
    global project
    return [kilmaj::read_text [file join $project doc datasheets $cell.rst] "datasheet"]
}

# The first table row after the text AFTER (or anywhere) whose leading
# columns are FIRST; a simple table's columns are two or more spaces apart
proc sheet_row {cell first {after ""}} {
    set text [sheet $cell]
    set from 0
    if {$after ne ""} {
        set from [string first $after $text]
        if {$from < 0} {
            error "$cell.rst has no '$after'"
        }
    }
    foreach line [split [string range $text $from end] \n] {
        set row [split [regsub -all {\s{2,}} [string trim $line] "\t"] \t]
        if {[lrange $row 0 [expr {[llength $first] - 1}]] eq $first} {
            return $row
        }
    }
    error "$cell.rst has no row [join $first {, }]"
}

set tt_heading "\ntt (1.80 V, 25 C)\n"
set lib_tt [file join $project lib kilmaj__tt maj3_1.lib]

# FIGURES BY HAND
# Read from lib/kilmaj__tt/maj3_1.lib and lef/maj3_1.lef: SIZE 3.840 BY
# 3.330, 8 sites of 0.48 um, 12.7872 um2; pin A capacitance 0.00368135 pF;
# A to X at 0.122474 ns and 0.00882184 pF (row 4, column 4) cell_fall
# 0.243377 ns and rise_power 0.00819855 pJ; leakage in A&B&C 0.0297933 nW.

test datasheet-area {maj3_1's area is its LEF's 3.84 um by 3.33 um} -body {
    set row [sheet_row maj3_1 maj3_1 "\nSize\n"]
    list [kilmaj::lef_size [file join $project lef maj3_1.lef] maj3_1] \
        [lindex $row 2] [lindex $row 3] [lindex $row 4] [lindex $row 5]
} -result {{3.840 3.330} 8 3.840 3.330 12.7872}

test datasheet-delay {maj3_1's A to X fall at tt and the middle point is 0.243377 ns} -body {
    set group [kilmaj::liberty_cell $lib_tt maj3_1]
    set timing [lindex [kilmaj::related_groups $group X timing A] 0]
    set table [lindex [kilmaj::lib_groups $timing cell_fall] 0]
    set row [sheet_row maj3_1 {{A to X} 0.1225} $tt_heading]
    list [lindex [kilmaj::lib_table $table] 2 3 3] [lindex $row 1] [lindex $row 2] [lindex $row 4]
} -result {0.243377 0.1225 8.822 0.2434}

test datasheet-energy {maj3_1's A to X rise energy at tt and the middle point is 0.00819855 pJ} -body {
    set group [kilmaj::liberty_cell $lib_tt maj3_1]
    set power [lindex [kilmaj::related_groups $group X internal_power A] 0]
    set table [lindex [kilmaj::lib_groups $power rise_power] 0]
    set row [sheet_row maj3_1 {{A to X} 0.1225} $tt_heading]
    list [lindex [kilmaj::lib_table $table] 2 3 3] [lindex $row 7]
} -result {0.00819855 8.199}

test datasheet-leakage {maj3_1's leakage with A, B and C high at tt is 0.0297933 nW} -body {
    set row [sheet_row maj3_1 A&B&C "\nLeakage\n"]
    list [lindex $row 0] [lindex $row 1]
} -result {A&B&C 29.79}

test datasheet-capacitance {maj3_1's pin A is 0.00368135 pF at tt} -body {
    set group [kilmaj::liberty_cell $lib_tt maj3_1]
    set row [sheet_row maj3_1 {A input} "\nPins\n"]
    list [kilmaj::lib_attr [kilmaj::pin_group $group A] capacitance] [lindex $row 4]
} -result {0.00368135 3.681}

# The kit's maj3_1 in sky130_fd_sc_hd__tt_025C_1v80.lib, A to X cell_fall
# (its first timing group), row 4, column 4: 0.4121163 ns, an entry of its
# index, which equals ours at tt
test datasheet-kit-delay {the kit's maj3_1 A to X fall at tt and the middle point is 0.4121163 ns} -body {
    set row [sheet_row maj3_1 {{A to X} 0.1225} "from sky130_fd_sc_hd__tt_025C_1v80.lib"]
    list [lindex $row 4] [lindex $row 10]
} -result {0.4121 {on its index}}

# The lockstep row at tt and the middle point: X falls 0.160433 ns after
# A, B and C together (char/maj3_1_lockstep.txt), and the slowest
# single-input fall there is B's, 0.244058 ns (B's cell_fall, row 4,
# column 4), against A's 0.243377 and C's 0.222428
test datasheet-lockstep {maj3_1's lockstep fall at tt beside B's single-input arc} -body {
    set row [sheet_row maj3_1 {tt 0.1225 8.822 {X fall}} "\nAll inputs together\n"]
    list [lindex $row 4] [lindex $row 5] [lindex $row 6]
} -result {0.1604 {0.2441 (B)} 0.66}

test datasheet-caveats {the index and the sheets state review rows 45 and 56} -body {
    set index [sheet index]
    list [string match "*single-input arcs are pessimistic for a voted datapath*(review row 45)*" $index] \
        [string match "*lsup_1's table fall holds within 0.8% from 100 ns after a rise*far slower or far faster than the table (review row 56)*bounds neither delay of such a fall*" $index] \
        [string match "*23% slower than ngspice*review row 45*" [sheet maj3_1]] [string match "*23% slower than ngspice*review row 45*" [sheet min3_1]] \
        [string match "*within 0.8% at every corner*review row 56*far slower or far faster than the table*far slower 2 ns after a rise at ss and 10 ns after one at ss_n40C_1v60*bounds neither the maximum nor the minimum delay of a fall within 100 ns of a rise*" [sheet lsup_1]]
} -result {1 1 1 1 1}

# TABLE READING
# A table of two by two: delay 1 and 3 ns at 0.1 ns, 2 and 6 ns at 0.2 ns,
# for loads of 1 and 3 fF

set small [kilmaj::parse_liberty {cell_rise ("t") {
    index_1 ("0.1, 0.2");
    index_2 ("0.001, 0.003");
    values ("1.0, 3.0", "2.0, 6.0");
}} small cell_rise]

test datasheet-read-entry {an entry is read as it stands} -body {
    kilmaj::table_read $small {0.2 0.001} small
} -result {2.0 entry {0.2 0.001}}

# Halfway in both: (1 + 3 + 2 + 6) / 4 = 3
test datasheet-read-between {a point between entries is interpolated in both index variables} -body {
    lassign [kilmaj::table_read $small {0.15 0.002} small] value how used
    list [format %.6g $value] $how $used
} -result {3 between {0.15 0.002}}

# A quarter of the way in the load at 0.1 ns: 1 + 0.25 * (3 - 1) = 1.5
test datasheet-read-between-one {a point on one index and between on the other} -body {
    lassign [kilmaj::table_read $small {0.1 0.0015} small] value how used
    list [format %.6g $value] $how $used
} -result {1.5 between {0.1 0.0015}}

test datasheet-read-outside {a point beyond the index takes the nearest entry and names it} -body {
    kilmaj::table_read $small {0.3 0.003} small
} -result {6.0 outside {0.2 0.003}}

test datasheet-read-within-tolerance {a load 0.9 parts in 1e5 off an entry is that entry} -body {
    lrange [kilmaj::table_read $small {0.1 0.001000009} small] 0 1
} -result {1.0 entry}

test datasheet-read-past-tolerance {a load 1.1 parts in 1e5 off an entry is interpolated} -body {
    lindex [kilmaj::table_read $small {0.1 0.001000011} small] 1
} -result between

test datasheet-read-short-row {a row with a value missing fails} -body {
    set garbled [kilmaj::parse_liberty {cell_rise ("t") {
        index_1 ("0.1, 0.2");
        index_2 ("0.001, 0.003");
        values ("1.0, 3.0", "2.0");
    }} garbled cell_rise]
    kilmaj::table_read $garbled {0.1 0.001} garbled
} -returnCodes error -result {kilmaj: garbled table garbled: row 2 has 1 values for 2}

test datasheet-read-not-number {a value that is not a number fails} -body {
    set garbled [kilmaj::parse_liberty {cell_rise ("t") {
        index_1 ("0.1, 0.2");
        index_2 ("0.001, 0.003");
        values ("1.0, 3.0", "2.0, 6.x");
    }} garbled cell_rise]
    kilmaj::table_read $garbled {0.1 0.001} garbled
} -returnCodes error -result {kilmaj: garbled table garbled: '6.x' in row 2}

# WORST OF SEVERAL GROUPS
# Two timing groups from A to X, as the kit's fa_1 has for SUM: the arc's
# delay is the larger, in either order

proc two_groups {first second} {
    set text "cell (\"c\") \{ pin (\"X\") \{ direction : output;\n"
    foreach value [list $first $second] {
        append text "timing () \{ related_pin : \"A\";\n"
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            append text "$table (\"t\") \{ index_1 (\"0.1\"); index_2 (\"0.001\"); values (\"$value\"); \}\n"
        }
        append text "\}\n"
    }
    append text "internal_power () \{ related_pin : \"A\"; rise_power (\"p\") \{ index_1 (\"0.1\"); index_2 (\"0.001\"); values (\"0.5\"); \}\n"
    append text "fall_power (\"p\") \{ index_1 (\"0.1\"); index_2 (\"0.001\"); values (\"0.25\"); \} \} \} \}"
    return [kilmaj::parse_liberty $text two cell]
}

test datasheet-worst-first {the slower group first} -body {
    dict get [kilmaj::arc_figures [two_groups 2.0 1.0] X A {0.1 0.001}] delay_rise
} -result 2.0

test datasheet-worst-second {the slower group second} -body {
    dict get [kilmaj::arc_figures [two_groups 1.0 2.0] X A {0.1 0.001}] delay_fall
} -result 2.0

# The slowest single-input arc, in either order of the pins
test datasheet-slowest-arc {the slowest arc is found in either order} -body {
    set point {0.1 0.001}
    set a [dict create delay_rise 1.0 transition_rise 0.1]
    set b [dict create delay_rise 2.0 transition_rise 0.2]
    list [kilmaj::slowest_arc [dict create arcs [dict create X [dict create A [dict create $point $a] B [dict create $point $b]]]] X rise $point] \
        [kilmaj::slowest_arc [dict create arcs [dict create X [dict create B [dict create $point $b] A [dict create $point $a]]]] X rise $point]
} -result {{B 2.0 0.2} {B 2.0 0.2}}

# THE GENERATOR ON COPIES
# A copy of the views in a git repository of its own, so that the
# generator can name its commits

proc sheet_copy {name} {
    global project
    set root [file join $project build test work $name]
    file delete -force $root
    file mkdir [file join $root doc img]
    foreach dir {tech tcl char lef lib signoff} {
        file copy [file join $project $dir] [file join $root $dir]
    }
    file copy [file join $project doc cells] [file join $root doc cells]
    file copy [file join $project doc img cells] [file join $root doc img cells]
    exec git -C $root init -q
    copy_commit $root
    return $root
}

proc copy_commit {root} {
    exec git -C $root add -A
    exec git -C $root -c user.name=kilmaj-test -c user.email=test@localhost commit -q -m copy
}

# Runs the copy's own generator; returns {status output}
proc sheet_run {root} {
    set status [catch {exec tclsh [file join $root tcl kilmaj.tcl] datasheets 2>@1} output]
    return [list $status [regsub {\nchild process exited abnormally$} $output ""]]
}

test datasheet-copy-whole {the generator writes every sheet of an intact copy} -body {
    set root [sheet_copy sheet_whole]
    lassign [sheet_run $root] status output
    list $status [lsort [glob -tails -directory [file join $root doc datasheets] *.rst]]
} -result {0 {buf_2.rst conb_1.rst fa_1.rst fill_1.rst fill_2.rst index.rst inv_1.rst inv_2.rst isolo_1.rst lsup_1.rst maj3_1.rst min3_1.rst tap_1.rst}}

test datasheet-copy-no-liberty {a missing Liberty fails the generator, and nothing is written} -body {
    set root [sheet_copy sheet_no_liberty]
    file delete [file join $root lib kilmaj__ss maj3_1.lib]
    copy_commit $root
    lassign [sheet_run $root] status output
    list $status $output [file exists [file join $root doc datasheets]]
} -result {1 {kilmaj: maj3_1 has no Liberty at ss (lib/kilmaj__ss/maj3_1.lib)} 0}

test datasheet-copy-garbled-table {a table with a value missing fails the generator} -body {
    set root [sheet_copy sheet_garbled]
    set path [file join $root lib kilmaj__tt maj3_1.lib]
    set text [kilmaj::read_text $path Liberty]
    # A's cell_fall, row 4: its last value dropped
    set row {"0.191855, 0.19919, 0.214287, 0.243377, 0.300554, 0.425204, 0.734538"}
    if {[string first $row $text] < 0} {
        error "the row to garble is not in lib/kilmaj__tt/maj3_1.lib"
    }
    kilmaj::write_atomic $path [string map [list $row {"0.191855, 0.19919, 0.214287, 0.243377, 0.300554, 0.425204"}] $text]
    copy_commit $root
    lassign [sheet_run $root] status output
    list $status $output
} -result {1 {kilmaj: garbled table cell_fall from A to X of maj3_1 in lib/kilmaj__tt/maj3_1.lib: row 4 has 6 values for 7}}

test datasheet-copy-no-lef {a cell without a LEF fails the generator} -body {
    set root [sheet_copy sheet_no_lef]
    file delete [file join $root lef min3_1.lef]
    copy_commit $root
    sheet_run $root
} -result {1 {kilmaj: min3_1 has no LEF (lef/min3_1.lef)}}

test datasheet-copy-uncommitted {a Liberty changed since its commit fails the generator} -body {
    set root [sheet_copy sheet_uncommitted]
    set f [open [file join $root lib kilmaj__tt inv_1.lib] a]
    puts $f "/* changed */"
    close $f
    sheet_run $root
} -result {1 {kilmaj: lib/kilmaj__tt/inv_1.lib has changes that are not committed}}

test datasheet-copy-no-lockstep {a voter without its lockstep figures fails the generator} -body {
    set root [sheet_copy sheet_no_lockstep]
    file delete [file join $root char min3_1_lockstep.txt]
    copy_commit $root
    lassign [sheet_run $root] status output
    list $status [string match "kilmaj: no lockstep results at *min3_1_lockstep.txt" $output]
} -result {1 1}

test datasheet-copy-no-picture {a cell without its picture fails the generator} -body {
    set root [sheet_copy sheet_no_picture]
    file delete [file join $root doc img cells fa_1.png]
    copy_commit $root
    lassign [sheet_run $root] status output
    list $status [string match "kilmaj: no picture at *fa_1.png; make cell-images draws it" $output]
} -result {1 1}

test datasheet-copy-quiescent-garbled {a quiescent current that is not a number fails the generator} -body {
    set root [sheet_copy sheet_quiescent]
    set path [file join $root doc cells lsup_1.rst]
    set text [kilmaj::read_text $path notes]
    kilmaj::write_atomic $path [string map {"     - 1.858\n" "     - n/a\n"} $text]
    copy_commit $root
    sheet_run $root
} -result {1 {kilmaj: the table of doc/cells/lsup_1.rst, Quiescent current, has 'n/a' for a number at ss}}

# THE COMMITTED SHEETS AND PICTURES

test datasheet-current {the committed sheets are those that the generator writes now} -body {
    set out [file join $project build test datasheets]
    file delete -force $out
    set folder [kilmaj::datasheets $out]
    set made [lsort [glob -tails -directory $folder *.rst]]
    set committed [lsort [glob -tails -directory [file join $project doc datasheets] *.rst]]
    set stale {}
    foreach name $made {
        set path [file join $project doc datasheets $name]
        if {![file exists $path] || [kilmaj::read_text $path sheet] ne [kilmaj::read_text [file join $folder $name] sheet]} {
            lappend stale $name
        }
    }
    list [expr {$made eq $committed}] $stale
} -result {1 {}}

# Every cell's GDS is written again by signoff extract into build/test and
# drawn by KLayout; the pictures must be the committed ones, byte for byte
test datasheet-images-current {the committed pictures are those that KLayout draws from the layouts now} -body {
    set cells [kilmaj::sheet_cells $project]
    set work [file join $project build test cells]
    file delete -force $work
    set here [pwd]
    cd $project
    set status [catch {
        exec signoff extract signoff/kilmaj.toml {*}$cells --to [file join $work gds] 2>@1
        exec klayout -b -r doc/img/cells_png.py -rd cells=$cells -rd gds=[file join $work gds] -rd out=[file join $work png] 2>@1
    } output]
    cd $here
    if {$status} {
        error "drawing the cells failed: $output"
    }
    set differ {}
    foreach cell $cells {
        set f [open [file join $work png $cell.png] rb]
        set drawn [read $f]
        close $f
        set f [open [file join $project doc img cells $cell.png] rb]
        set committed [read $f]
        close $f
        if {$drawn ne $committed} {
            lappend differ $cell
        }
    }
    set differ
} -result {}

test datasheet-images-no-gds {the drawing script fails on a cell without GDS} -body {
    set here [pwd]
    cd $project
    set status [catch {
        exec klayout -b -r doc/img/cells_png.py -rd cells=nocell_1 -rd gds=[file join $project build test none] \
            -rd out=[file join $project build test none_png] 2>@1
    } output]
    cd $here
    list $status [string match "*no */nocell_1.gds; signoff extract writes it*" $output]
} -result {1 1}

cleanupTests
