# tclsh tests/stress.test: extract/stress.tcl on hand-made inputs, then on
# drawn cells through magic and ngspice
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases stress]
source [file join $root gen load.tcl]
source [file join $root extract stress.tcl]
set work [file join $root build test-stress run[pid]]
file delete -force $work
file mkdir $work

proc annotate {spice {ext row.records} {mag row.mag} {reference ""}} {
    set paths [lmap name [list $spice $ext $mag] {file join $::cases $name}]
    if {$reference ne ""} {
        set reference [file join $::cases $reference]
    }
    lassign [stress::annotate {*}$paths 0.005 $reference] text
    return $text
}

proc distances {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(X\S+) .* sa=(\S+) sb=(\S+)$} $line - name sa sb]} {
            lappend found $name $sa $sb
        }
    }
    return $found
}

# row.mag, in 5 nm units: an n island from 0 to 300 with gates at 50-100
# and 200-260, so X0 has 50 and 200 units and X1 200 and 40; a p island
# 0 to 300 high with its gate at 100-160, so X2 has 100 and 140
test stress-row {sa and sb of every finger, on the near and the far side} -body {
    distances [annotate row.spice]
} -result {X0 0.25 1 X1 1 0.2 X2 0.5 0.7}

test stress-row-lines {only device lines change; continuations are joined} -body {
    set lines [split [annotate row.spice row.records row.mag reference.spice] \n]
    list [llength $lines] [lindex $lines 4] [lrange $lines end-3 end]
} -result {10 {X1 D2.t0 G2.t0 S.t1 VSUB.t1 sky130_fd_pr__nfet_g5v0d10v5 ad=0.2 pd=2.4 as=0.5 ps=3 w=1 l=0.3 sa=1 sb=0.2} {{R0 D1 D1.t0 10.5} {C0 D1 VSUB 0.5f} .ends {}}}

test stress-width-inside {a width off by less than half a grid step passes} -body {
    distances [annotate inside_width.spice]
} -result {X0 0.25 1 X1 1 0.2 X2 0.5 0.7}

test stress-width-past {a width off by more than half a grid step fails} -body {
    annotate past_width.spice
} -returnCodes error -match glob -result {stress: *past_width.spice:4: device X0 at (0.25, 0) has w=1.003 in the netlist and 1 in the layout}

test stress-missing-netlist {a missing netlist fails} -body {
    annotate nothing.spice
} -returnCodes error -match glob -result {stress: cannot read the netlist *nothing.spice}

test stress-missing-layout {a missing layout fails} -body {
    annotate row.spice row.records nothing.mag
} -returnCodes error -match glob -result {stress: cannot read the layout *nothing.mag}

test stress-missing-records {missing extraction records fail} -body {
    annotate row.spice nothing.records
} -returnCodes error -match glob -result {stress: cannot read the extraction record *nothing.records}

test stress-garbled-device {a device line short of a node fails} -body {
    annotate garbled.spice
} -returnCodes error -match glob -result {stress: *garbled.spice:5: garbled device line 'X1 D2.t0 G2.t0 S.t1 sky130_fd_pr__nfet_g5v0d10v5 *'}

test stress-garbled-value {a size that is not a number fails} -body {
    annotate bad_value.spice
} -returnCodes error -match glob -result {stress: *bad_value.spice:4: garbled device line *}

test stress-garbled-record {a garbled extraction record fails} -body {
    annotate row.spice garbled.records
} -returnCodes error -match glob -result {stress: *garbled.records:4: garbled device record}

test stress-garbled-layout {a garbled rectangle fails} -body {
    annotate row.spice row.records garbled.mag
} -returnCodes error -match glob -result {stress: *garbled.mag:16: garbled rectangle 'rect 10 20 40'}

test stress-unmatched {a device with no extraction record fails} -body {
    annotate unmatched.spice
} -returnCodes error -match glob -result {stress: *unmatched.spice:5: device X1 (D2.t0 G2.t9 S.t1 VSUB.t1) matches 0 extraction records, one expected}

test stress-off-gate {a record that lies on no gate fails} -body {
    annotate row.spice off_gate.records
} -returnCodes error -match glob -result {stress: *row.spice:5: device X1 at (0.75, 0) lies on no gate of the layout}

test stress-shared-gate {two devices on one gate fail} -body {
    annotate row.spice shared_gate.records
} -returnCodes error -match glob -result {stress: *row.spice:5: device X1 at (0.3, 0) shares its gate with another device}

test stress-lost-device {a layout device missing from the netlist fails} -body {
    annotate lost_device.spice
} -returnCodes error -match glob -result {stress: *lost_device.spice has 2 MOS device lines, the extraction records 3}

test stress-annotated {a device that already has sa fails} -body {
    annotate annotated.spice
} -returnCodes error -match glob -result {stress: *annotated.spice:4: device X0 already has sa or sb}

test stress-notch {a diffusion that is not a rectangle fails} -body {
    annotate row.spice row.records notch.mag
} -returnCodes error -match glob -result {stress: *row.spice:4: device X0 at (0.25, 0): the diffusion of the gate is not a rectangle}

test stress-subcell {a layout with subcells fails} -body {
    annotate row.spice row.records subcell.mag
} -returnCodes error -match glob -result {stress: *subcell.mag:14: the layout has subcells, flatten it first}

test stress-ports {ports in another order than the reference fail} -body {
    annotate row.spice row.records row.mag swapped_ports.spice
} -returnCodes error -match glob -result {stress: *row.spice:3: ports D1 D2 D3 G1 G2 G3 S S3 VSUB VNW, the reference has D2 D1 D3 *}

# drawn cells: magic draws and extracts into a folder of the test's own
set magic [list magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]

proc draw_and_extract {tree build cells} {
    set ::env(OSHMATCH_BUILD) $build
    set ::env(OSHMATCH_CELLS) $cells
    set status [catch {
        exec {*}$::magic [file join $tree gen make_cells.tcl] << {} 2>@1
        exec {*}$::magic [file join $tree extract rc.tcl] << {} 2>@1
    } output]
    unset ::env(OSHMATCH_BUILD) ::env(OSHMATCH_CELLS)
    if {$status} {
        error $output
    }
    return $output
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# {gate-net {sa sb}} of every device of an annotated netlist
proc fingers {path} {
    set found {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^X\S+ \S+ (\S+) .* sa=(\S+) sb=(\S+)$} $line - gate sa sb]} {
            regsub {[.].*} $gate {} gate
            lappend found [list $gate [lsort -real [list $sa $sb]]]
        }
    }
    return $found
}

source [file join $root gen load.tcl]
set drawn [file join $work drawn]
set small pair_abba_n_w1_l0p5_f2
test stress-drawn-small "the annotation of $small equals its drawing" -setup {
    draw_and_extract $root $drawn $small
} -body {
    # an end strip is licon.5c + licon.1 + licon.11 and an inner strip
    # licon.1 + 2 licon.11, so a dummy has 0.285 on both sides and a
    # finger of an island 0.285 on one side and 0.28 + 0.5 + 0.285 on the other
    set end [expr {[oshmatch::rule licon.5c] + [oshmatch::rule licon.1] + [oshmatch::rule licon.11]}]
    set inner [expr {[oshmatch::rule licon.1] + 2 * [oshmatch::rule licon.11]}]
    set far [oshmatch::fmt [expr {$inner + 0.5 + $end}]]
    set end [oshmatch::fmt $end]
    set expected [lsort [list [list VSUB [list $end $end]] [list VSUB [list $end $end]] \
        [list GA [list $end $far]] [list GA [list $end $far]] [list GB [list $end $far]] [list GB [list $end $far]]]]
    list $far [expr {[lsort [fingers [file join $drawn stress $small.spice]]] eq $expected}]
} -result {1.065 1}

# the netlists that are signed off, from make stress (the large cc2d pairs take
# minutes in extresist, so they are not extracted a second time here), judged
# by the stress rule of check/geometry.tcl
test stress-drawn-sweep {every matched finger of every pair and mirror of the sweep has one {sa, sb}} -setup {
    set cells [concat [oshmatch::sweep_cells pair] [oshmatch::sweep_cells mirror]]
    exec make -s -C $root stress 2>@1
} -body {
    set wrong {}
    foreach cell $cells {
        set build [file join $root build]
        if {[catch {exec tclsh [file join $root check geometry.tcl] -role [file join $build roles $cell.tcl] \
                -gds [file join $build gds $cell.gds] -work [file join $work geometry $cell] \
                -stress [file join $build stress $cell.spice] -checks stress $cell} output]
                || ![string match "PASS stress $cell: *" $output]} {
            lappend wrong $output
        }
    }
    join $wrong \n
} -result {}

test stress-drawn-no-layout {a cell with no layout fails with one line} -body {
    set ::env(OSHMATCH_BUILD) [file join $work empty]
    set ::env(OSHMATCH_CELLS) $small
    set status [catch {exec {*}$magic [file join $root extract rc.tcl] << {} 2>@1} output]
    unset ::env(OSHMATCH_BUILD) ::env(OSHMATCH_CELLS)
    list $status [lsearch -inline -all [split $output \n] stress:*]
} -match glob -result {1 {{stress: cannot read the layout *empty/gds/pair_abba_n_w1_l0p5_f2.gds}}}

# the key of a cell's extraction inputs, on a drawn cell: the dates of a GDS
# are cleared, and any other byte, the netlist or a script changes the key
proc gds_records {data} {
    set found {}
    set at 0
    while {$at < [string length $data]} {
        binary scan $data @${at}Sucu length type
        lappend found $at $type
        incr at $length
        if {$type == 0x04} {
            break
        }
    }
    return $found
}

proc write_bytes {path data} {
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

exec make -s -C $root cells 2>@1
set keys [file join $work keys]
file mkdir $keys
set gds [file join $root build gds $small.gds]
set netlist [file join $root build spice $small.spice]
set channel [open $gds rb]
set data [read $channel]
close $channel
set records [gds_records $data]

test stress-key-dates {a GDS whose dates differ has the key of the original} -body {
    set moved $data
    foreach {at type} $records {
        if {$type == 0x01 || $type == 0x05} {
            set moved [string replace $moved [expr {$at + 4}] [expr {$at + 27}] [string repeat \x07 24]]
        }
    }
    write_bytes [file join $keys dates.gds] $moved
    list [expr {$moved eq $data}] \
        [expr {[stress::input_key [file join $keys dates.gds] $netlist {}] eq [stress::input_key $gds $netlist {}]}]
} -result {0 1}

test stress-key-layout {one coordinate moved changes the key} -body {
    foreach {at type} $records {
        if {$type == 0x10} {
            break
        }
    }
    binary scan $data @${at}Su length
    set last [expr {$at + $length - 1}]
    binary scan $data @${last}cu byte
    write_bytes [file join $keys moved.gds] [string replace $data $last $last [binary format c [expr {$byte ^ 1}]]]
    expr {[stress::input_key [file join $keys moved.gds] $netlist {}] eq [stress::input_key $gds $netlist {}]}
} -result 0

test stress-key-netlist-and-scripts {another netlist or another script changes the key} -body {
    set other [file join $keys other.spice]
    set channel [open $other w]
    puts -nonewline $channel [string map {w=1 w=1.01} [read_text $netlist]]
    close $channel
    set base [stress::input_key $gds $netlist [stress::sources]]
    list [expr {[stress::input_key $gds $other [stress::sources]] eq $base}] \
        [expr {[stress::input_key $gds $netlist [lrange [stress::sources] 1 end]] eq $base}] \
        [expr {[stress::input_key $gds $netlist [stress::sources]] eq $base}]
} -result {0 0 1}

test stress-key-truncated {a GDS cut inside a record fails} -body {
    write_bytes [file join $keys cut.gds] [string range $data 0 end-3]
    stress::input_key [file join $keys cut.gds] $netlist {}
} -returnCodes error -match glob -result {stress: *cut.gds: garbled GDS record at byte *}

test stress-key-no-end {a GDS that stops at a record boundary before ENDLIB fails} -body {
    write_bytes [file join $keys open.gds] [string range $data 0 [lindex $records end-1]-1]
    stress::input_key [file join $keys open.gds] $netlist {}
} -returnCodes error -match glob -result {stress: *open.gds: no ENDLIB record}

test stress-key-missing {a missing GDS or netlist fails} -body {
    list [catch {stress::input_key [file join $keys none.gds] $netlist {}} one] $one \
        [catch {stress::input_key $gds [file join $keys none.spice] {}} two] $two
} -match glob -result {1 {stress: cannot read the layout *none.gds} 1 {stress: cannot read the input *none.spice}}

# the kit and magic in the key, on copies of the kit's magic folder
proc kit_copy {name} {
    set copy [file join $::keys $name]
    set folder [file join $copy sky130A libs.tech magic]
    file mkdir $folder
    foreach file {sky130A.tech sky130A.magicrc sky130A.tcl} {
        file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech magic $file] $folder
    }
    return $copy
}

test stress-tools-tech {metal1 at 160 mohm a square in the tech file changes the key} -body {
    set copy [kit_copy tech]
    set before [stress::tools_key $copy 8.3.629]
    set path [file join $copy sky130A libs.tech magic sky130A.tech]
    set text [read_text $path]
    set count [regsub -all -line {^(\s*resist \(allm1\)/metal1\s+)125$} $text {\1160} text]
    write_bytes $path $text
    list [expr {$count > 0}] [expr {[stress::tools_key $copy 8.3.629] eq $before}] \
        [expr {[stress::input_key $gds $netlist {} [stress::tools_key $copy 8.3.629]] eq [stress::input_key $gds $netlist {} $before]}]
} -result {1 0 0}

test stress-tools-resolved {a link to the kit gives its key, another copy of it does not} -body {
    set copy [kit_copy same]
    set other [kit_copy other]
    file link -symbolic [file join $keys link] $copy
    list [expr {[stress::tools_key [file join $keys link] 8.3.629] eq [stress::tools_key $copy 8.3.629]}] \
        [expr {[stress::tools_key $other 8.3.629] eq [stress::tools_key $copy 8.3.629]}]
} -result {1 0}

test stress-tools-version {another magic version changes the key} -body {
    set copy [kit_copy version]
    expr {[stress::tools_key $copy 8.3.629] eq [stress::tools_key $copy 8.3.630]}
} -result 0

test stress-tools-installed {the installed magic's version is read} -body {
    regexp {^magic \d+\.\d+\.\d+$} [lindex [split [stress::tools_key] \n] 1]
} -result 1

test stress-tools-missing {a missing tech file fails with one line, and so does changed.tcl} -body {
    set copy [kit_copy missing]
    file delete [file join $copy sky130A libs.tech magic sky130A.tcl]
    set kept $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $copy
    set status [catch {exec tclsh [file join $root extract changed.tcl] $small 2>@1} output]
    set ::env(PDK_ROOT) $kept
    regsub {\nchild process exited abnormally$} $output {} output
    list [catch {stress::tools_key $copy 8.3.629} message] $message $status [split $output \n]
} -match glob -result {1 {stress: cannot read the kit's magic file *missing/sky130A/libs.tech/magic/sky130A.tcl} 1 {{stress: cannot read the kit's magic file *sky130A.tcl}}}

# extract/changed.tcl on a build folder of its own: a cell whose key is kept
# and equal is left out, every other is listed, largest layout first
proc changed_cells {build cells} {
    set ::env(OSHMATCH_BUILD) $build
    set status [catch {exec tclsh [file join $::root extract changed.tcl] {*}$cells 2>/dev/null} output]
    unset ::env(OSHMATCH_BUILD)
    if {$status} {
        error $output
    }
    return $output
}

set listing [file join $work listing]
foreach folder {gds spice stress} {
    file mkdir [file join $listing $folder]
}
set large pair_abba_n_w4_l2_f4
foreach cell [list $small $large] {
    file copy [file join $root build gds $cell.gds] [file join $listing gds]
    file copy [file join $root build spice $cell.spice] [file join $listing spice]
}

test stress-changed-new {cells never extracted are listed, the larger first in either order} -body {
    list [changed_cells $listing [list $small $large]] [changed_cells $listing [list $large $small]]
} -result [list "$large\n$small" "$large\n$small"]

test stress-changed-kept {a cell with its netlist and equal key is left out; a stale key, a missing netlist or a missing layout is listed} -body {
    foreach cell [list $small $large] {
        write_bytes [file join $listing stress $cell.spice] "* annotated\n"
        write_bytes [file join $listing stress $cell.key] [stress::input_key [file join $listing gds $cell.gds] \
            [file join $listing spice $cell.spice] [stress::sources] [stress::tools_key]]\n
    }
    set result [list [changed_cells $listing [list $small $large]]]
    write_bytes [file join $listing stress $large.key] 0123\n
    lappend result [changed_cells $listing [list $small $large]]
    file delete [file join $listing stress $large.key] [file join $listing stress $small.spice]
    lappend result [changed_cells $listing [list $small $large]]
    file delete [file join $listing gds $small.gds]
    lappend result [changed_cells $listing [list $large $small]]
} -result [list {} $large "$large\n$small" "$large\n$small"]

# a fault patch on a copy: the cells listed are exactly those whose reference
# netlist the patch changed, since half_width_output narrows drawing and
# netlist alike
test stress-changed-fault {after half_width_output only the mirrors it narrows are listed} -setup {
    set tree [file join $work fault]
    file mkdir [file join $tree build]
    foreach folder {gen extract} {
        file copy [file join $root $folder] $tree
    }
    file copy [file join $root build stress] [file join $tree build]
    exec patch -s -d $tree -p1 < [file join $root tests faults half_width_output.patch]
    set mos [concat [oshmatch::sweep_cells pair] [oshmatch::sweep_cells mirror]]
    set ::env(OSHMATCH_BUILD) [file join $tree build]
    set ::env(OSHMATCH_CELLS) $mos
    catch {exec {*}$magic [file join $tree gen make_cells.tcl] << {} 2>@1}
    unset ::env(OSHMATCH_CELLS)
    set listed [lsort [split [exec tclsh [file join $tree extract changed.tcl] {*}$mos] \n]]
    unset ::env(OSHMATCH_BUILD)
} -body {
    set narrowed {}
    foreach cell $mos {
        if {[read_text [file join $root build spice $cell.spice]] ne [read_text [file join $tree build spice $cell.spice]]} {
            lappend narrowed $cell
        }
    }
    list [expr {[llength $listed] > 0}] [expr {$listed eq [lsort $narrowed]}] [lsearch -all -inline $listed pair_*]
} -result {1 1 {}}

# second simulation: the old single diffusion (the shared_diffusion patch on
# a copy) against a deck of the same row with sa and sb typed by hand
proc offset {deck} {
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set text [string map [list {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice} $lib] [read_text $deck]]
    set copy [file join $::work [file tail $deck]]
    set channel [open $copy w]
    puts $channel $text
    close $channel
    set output [exec ngspice -b $copy 2>@1]
    if {![regexp {offset_sys_mv = (\S+)} $output - value]} {
        error "no offset in the output of $deck:\n$output"
    }
    return $value
}

if {[catch {offset [file join $cases abba_row_n_w1_l0p5_f2.sp]} hand]} {
    set hand "hand deck failed: $hand"
}
test stress-hand-deck {the hand deck of the old row reads about -1.42 mV} -body {
    expr {abs($hand + 1.42) < 0.05 ? "ok" : $hand}
} -result ok

test stress-shared-diffusion {the annotated old row agrees with the hand deck within 10 %} -setup {
    set tree [file join $work tree]
    file mkdir $tree
    foreach folder {gen extract tests} {
        file copy [file join $root $folder] $tree
    }
    exec patch -s -d $tree -p1 < [file join $root tests faults shared_diffusion.patch]
    draw_and_extract $tree [file join $tree build] $small
    set deck [file join $work extracted_row.sp]
    set text [read_text [file join $cases abba_row_n_w1_l0p5_f2.sp]]
    regsub {\nxd1 .*xd2 [^\n]*\n} $text "\n.include \"[file join $tree build stress $small.spice]\"\nx1 da db ga gb s 0 $small\n" text
    set channel [open $deck w]
    puts $channel $text
    close $channel
} -body {
    set drawn [offset $deck]
    set sas [lsort -unique [lmap finger [fingers [file join $tree build stress $small.spice]] {lindex $finger 1}]]
    list $sas [expr {abs($drawn / $hand - 1) < 0.1 ? "within 10 %" : "$drawn against $hand"}]
} -result {{{0.285 4.185} {1.065 3.405} {1.845 2.625}} {within 10 %}}

file delete -force $work
cleanupTests
