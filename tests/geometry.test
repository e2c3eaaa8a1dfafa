# tclsh tests/geometry.test: check/geometry.tcl on hand-made cases and drawn cells
package require tcltest
namespace import ::tcltest::*
eval configure [expr {[info exists ::env(TCLTEST_OPTIONS)] ? $::env(TCLTEST_OPTIONS) : {}}]

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases geometry]
set work [file join $root build test-geometry]
file delete -force $work
file mkdir $work
source [file join $root gen load.tcl]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# exit status and output of the checker
proc run {args} {
    set status 0
    if {[catch {exec tclsh [file join $::root check geometry.tcl] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# a case with its files edited by string map: {mag {from to ..} ext {..} ..},
# ext being the .records file;
# the checks run are the last arguments
proc check {name edits args} {
    set folder [file join $::work $name-[incr ::edited]]
    file mkdir $folder
    foreach kind {mag ext tcl spice} {
        set suffix [expr {$kind eq "ext" ? "records" : $kind}]
        set path [file join $::cases $name.$suffix]
        if {![file exists $path]} {
            continue
        }
        set text [read_text $path]
        if {[dict exists $edits $kind]} {
            set changed [string map [dict get $edits $kind] $text]
            if {$changed eq $text} {
                error "the edit of $name.$kind changes nothing"
            }
            set text $changed
        }
        write_text [file join $folder $name.$suffix] $text
    }
    set options [list -role [file join $folder $name.tcl] -mag [file join $folder $name.mag] \
        -ext [file join $folder $name.records]]
    if {[file exists [file join $folder $name.spice]]} {
        lappend options -stress [file join $folder $name.spice]
    }
    if {[llength $args]} {
        lappend options -checks $args
    }
    run {*}$options $name
}

# one gate of the case moved: its rectangle and its record
proc moved {x0 y0 x1 y1 dx dy} {
    set rx0 [expr {$x0 + $dx}]
    set ry0 [expr {$y0 + $dy}]
    return [list mag [list "rect $x0 $y0 $x1 $y1\n" "rect $rx0 $ry0 [expr {$x1 + $dx}] [expr {$y1 + $dy}]\n"] \
        ext [list " $x0 $y0 [expr {$x0 + 1}] [expr {$y0 + 1}] " " $rx0 $ry0 [expr {$rx0 + 1}] [expr {$ry0 + 1}] "]]
}

proc merged {a b} {
    dict for {kind pairs} $b {
        dict lappend a $kind {*}$pairs
    }
    return $a
}

# healthy hand-made cases

test healthy-pair {the two-row pair passes all four checks} -body {
    check pair {}
} -result {0 {PASS centroid pair: A (1.000, 0.650), B (1.000, 0.650) um, spread 0.0000, 0.0000 um
PASS dummies pair: 2 rows, a dummy at each of 4 ends
PASS guard_ring pair: closed around 12 devices
PASS stress pair: 8 fingers of A, B share sa, sb 0.0500, 0.2500 um}}

test healthy-string {a chain of two segments passes; its groups run between the pins} -body {
    check string {}
} -result {0 {PASS centroid string: A (1.000, 0.600), B (1.000, 0.600) um, spread 0.0000, 0.0000 um
PASS dummies string: 1 row, a dummy at each of 2 ends
PASS guard_ring string: closed around 6 devices}}

test healthy-caps {plates in a ring of dummies pass, rows and columns; a plate with a contact is one body} -body {
    check caps {}
} -result {0 {PASS centroid caps: A (0.750, 0.750), B (0.750, 0.750) um, spread 0.0000, 0.0000 um
PASS dummies caps: 4 rows and 4 columns, a dummy at each of 16 ends
PASS guard_ring caps: closed around 16 devices}}

# centroids, one B gate moved by 18 or 22 nm: B's centroid by 9 or 11 nm

test centroid-inside {0.009 um apart passes} -body {
    check pair [moved 800 300 900 500 36 0] centroid
} -result {0 {PASS centroid pair: A (1.000, 0.650), B (1.009, 0.650) um, spread 0.0090, 0.0000 um}}

test centroid-past {0.011 um apart fails} -body {
    check pair [moved 800 300 900 500 44 0] centroid
} -result {1 {FAIL centroid pair: centroid of B at (1.011, 0.650) off by 0.0110, 0.0000 um from A; A (1.000, 0.650), B (1.011, 0.650) um}}

test centroid-past-first {0.011 um apart with A moved fails the same way} -body {
    check pair [moved 500 300 600 500 -44 0] centroid
} -result {1 {FAIL centroid pair: centroid of B at (1.000, 0.650) off by 0.0110, 0.0000 um from A; A (0.989, 0.650), B (1.000, 0.650) um}}

test centroid-past-y {0.011 um apart in y fails} -body {
    lindex [check pair [moved 500 300 600 500 0 44] centroid] 0
} -result 1

test centroid-inside-y {0.009 um apart in y passes} -body {
    lindex [check pair [moved 500 300 600 500 0 36] centroid] 0
} -result 0

# one group of three moved by 0.011 um is named against the first other

test centroid-three-first {A moved: A is named} -body {
    check three [moved 500 300 600 500 -22 0] centroid
} -result {1 {FAIL centroid three: centroid of A at (1.289, 0.400) off by -0.0110, 0.0000 um from B; A (1.289, 0.400), B (1.300, 0.400), C (1.300, 0.400) um}}

test centroid-three-second {B moved: B is named} -body {
    check three [moved 800 300 900 500 22 0] centroid
} -result {1 {FAIL centroid three: centroid of B at (1.311, 0.400) off by 0.0110, 0.0000 um from A; A (1.300, 0.400), B (1.311, 0.400), C (1.300, 0.400) um}}

test centroid-three-third {C moved: C is named} -body {
    check three [moved 1100 300 1200 500 22 0] centroid
} -result {1 {FAIL centroid three: centroid of C at (1.311, 0.400) off by 0.0110, 0.0000 um from A; A (1.300, 0.400), B (1.300, 0.400), C (1.311, 0.400) um}}

# B 0.011 and C 0.009 off, then the other way: the wider pair is named

test centroid-three-larger-second {B 0.011 and C 0.009 off} -body {
    check three [merged [moved 800 300 900 500 22 0] [moved 1100 300 1200 500 18 0]] centroid
} -result {1 {FAIL centroid three: centroid of A at (1.300, 0.400) off by -0.0110, 0.0000 um from B; A (1.300, 0.400), B (1.311, 0.400), C (1.309, 0.400) um}}

test centroid-three-larger-third {B 0.009 and C 0.011 off} -body {
    check three [merged [moved 800 300 900 500 18 0] [moved 1100 300 1200 500 22 0]] centroid
} -result {1 {FAIL centroid three: centroid of A at (1.300, 0.400) off by -0.0110, 0.0000 um from C; A (1.300, 0.400), B (1.309, 0.400), C (1.311, 0.400) um}}

test centroid-three-inside {groups 0.009 apart pass} -body {
    lindex [check three [merged [moved 800 300 900 500 18 0] [moved 2000 300 2100 500 18 0]] centroid] 0
} -result 0

test centroid-chain-unnamed {a chain between pins that no group names fails} -body {
    check string {ext {{"a_800_1000#" 100 0,0 "BOT"} {"a_800_1000#" 100 0,0 "VSUB"}}} centroid
} -result {1 {FAIL centroid string: the chain at (0.850, 0.600) joins {MID VSUB}, which no group names; group B has no device}}

test centroid-empty-group {a group with no device fails} -body {
    check pair {tcl {{B GB} {B GX}}} centroid
} -result {1 {FAIL centroid pair: group B has no device}}

# dummies (R4)

test dummy-signal-gate {a dummy whose gate is on a signal net fails} -body {
    check pair {ext {{200 800 201 801 l=100 w=200 "VSUB" "VSUB"} {200 800 201 801 l=100 w=200 "VSUB" "GA"}}} dummies
} -result {1 {FAIL dummies pair: end dummy missing at the left of row 2: the device at (0.250, 0.900) has its gate on GA}}

test dummy-shared-drain {a dummy sharing diffusion with the drain of A passes} -body {
    check three {} dummies
} -result {0 {PASS dummies three: 1 row, a dummy at each of 2 ends}}

test dummy-joins {a dummy channel from DA to S fails} -body {
    check three {ext {{"VNW" "VNW" 200 0 "VNW" 200 0,0 "DA"} {"VNW" "VNW" 200 0 "S" 200 0,0 "DA"}}} dummies
} -result {1 {FAIL dummies three: end dummy missing at the left of row 1: the device at (0.250, 0.400) joins DA and S through its channel}}

test dummy-missing-right {a row whose right end is a finger of A fails} -body {
    check pair {mag {"rect 1700 300 1800 500\n" ""}
        ext {{device msubckt sky130_fd_pr__nfet_g5v0d10v5 1700 300 1701 301 l=100 w=200 "VSUB" "VSUB" 200 0 "VSUB" 200 0,0 "VSUB" 200 0,0} ""}} dummies
} -result {1 {FAIL dummies pair: end dummy missing at the right of row 1: the device at (1.450, 0.400) has its gate on GA}}

test dummy-plate {a plate of the ring on a signal net fails in its row and its column} -body {
    check caps {ext {{1100 1100 1101 1101 w=200 l=200 "None" "VSUB"} {1100 1100 1101 1101 w=200 l=200 "None" "A"}}} dummies
} -result {1 {FAIL dummies caps: end dummy missing at the right of row 4: the device at (1.200, 1.200) has a terminal on A; end dummy missing at the top of column 4: the device at (1.200, 1.200) has a terminal on A}}

test dummy-resistor {an end resistor with one end on a pin fails} -body {
    check string {ext {{"a_1700_200#" 0 0 "VSUB"} {"a_1700_200#" 0 0 "BOT"}}} dummies
} -result {1 {FAIL dummies string: end dummy missing at the right of row 1: the device at (1.750, 0.600) has a terminal on BOT}}

test dummy-overlap {a row drawn 0.02 um into the next is a row of its own} -body {
    check overlap {} dummies
} -result {1 {FAIL dummies overlap: end dummy missing at the right of row 2: the device at (1.600, 0.580) has its gate on GB}}

test dummy-tall {a dummy as tall as two rows joins the lower one only} -body {
    check tall {} dummies
} -result {1 {FAIL dummies tall: end dummy missing at the left of row 2: the device at (0.550, 0.900) has its gate on GB; end dummy missing at the right of row 2: the device at (1.450, 0.900) has its gate on GB}}

# guard ring, one tile cut from each side in turn and from a corner

test ring-open-bottom {a gap in the bottom side fails at the gap} -body {
    check pair {mag {"rect 600 0 2000 100\n" "rect 600 0 900 100\nrect 1000 0 2000 100\n"}} guard_ring
} -result {1 {FAIL guard_ring pair: guard ring open at (0.950, 0.000): 12 of 12 devices reach the outside, first the device at (0.250, 0.400)}}

test ring-open-top {a gap in the top side fails at the gap} -body {
    check pair {mag {"rect 0 1400 2000 1500\n" "rect 0 1400 900 1500\nrect 1000 1400 2000 1500\n"}} guard_ring
} -match glob -result {1 {FAIL guard_ring pair: guard ring open at (0.950, 1.500): *}}

test ring-open-left {a gap in the left side fails at the gap} -body {
    check pair {mag {"rect 0 100 100 1400\n" "rect 0 100 100 700\nrect 0 800 100 1400\n"}} guard_ring
} -match glob -result {1 {FAIL guard_ring pair: guard ring open at (0.000, 0.750): *}}

test ring-open-right {a gap in the right side fails at the gap} -body {
    check pair {mag {"rect 1900 100 2000 1400\n" "rect 1900 100 2000 700\nrect 1900 800 2000 1400\n"}} guard_ring
} -match glob -result {1 {FAIL guard_ring pair: guard ring open at (2.000, 0.750): *}}

test ring-open-corner {a corner cut, the sides touching at a point, fails at the corner} -body {
    check pair {mag {"rect 0 0 500 100\n" "rect 100 0 500 100\n"}} guard_ring
} -match glob -result {1 {FAIL guard_ring pair: guard ring open at (0.050, 0.000): *}}

test ring-contact-hole {a tap hole that does not cross the side leaves the ring closed} -body {
    check pair {mag {"<< mvpsubdiffcont >>\nrect 500 20 600 80\n" ""}} guard_ring
} -result {0 {PASS guard_ring pair: closed around 12 devices}}

test ring-wrong-tap {an n-tap ring around nfets fails} -body {
    check pair {mag {"<< mvpsubdiff >>" "<< mvnsubdiff >>" "<< mvpsubdiffcont >>" "<< mvnsubdiffcont >>"}} guard_ring
} -match glob -result {1 {FAIL guard_ring pair: no tap of mvpsubdiff/mvpsubdiffcont/psubdiff/psubdiffcont around the device at *}}

test ring-outside {a device outside the ring fails} -body {
    check three [moved 2300 300 2400 500 400 0] guard_ring
} -result {1 {FAIL guard_ring three: the device at (2.750, 0.400) lies outside the guard ring}}

test ring-notch {a gap in a stepped side is found at the gap, not at the ring's box} -body {
    check pair {mag {"rect 0 1400 2000 1500\n" "rect 0 1400 400 1500\nrect 500 1400 1000 1500\nrect 1000 1400 1100 2100\nrect 1000 2000 2000 2100\n"
        "rect 1900 100 2000 1400\n" "rect 1900 100 2000 2000\n"}} guard_ring
} -match glob -result {1 {FAIL guard_ring pair: guard ring open at (0.450, 1.500): *}}

test ring-side-gone {a side erased whole is found on that side} -body {
    check pair {mag {"rect 0 0 500 100\n" "" "rect 600 0 2000 100\n" "" "rect 500 0 600 20\n" "" "rect 500 80 600 100\n" ""
        "<< mvpsubdiffcont >>\nrect 500 20 600 80\n" ""}} guard_ring
} -match glob -result {1 {FAIL guard_ring pair: guard ring open at (1.000, 0.100): *}}

test ring-sheet {plates on a sheet of tap with no ring around it fail} -body {
    check caps {mag {"rect 0 0 1500 100\nrect 0 1400 1500 1500\nrect 0 100 100 1400\nrect 1400 100 1500 1400\n" "rect 150 150 1350 1350\n"}} guard_ring
} -result {1 {FAIL guard_ring caps: the device at (0.300, 0.300) lies on tap inside no ring}}

test ring-patch {tap under the middle of each plate does not close an open ring} -body {
    set squares ""
    foreach x {290 590 890 1190} {
        foreach y {290 590 890 1190} {
            append squares "rect $x $y [expr {$x + 20}] [expr {$y + 20}]\n"
        }
    }
    check caps [list mag [list "rect 0 0 1500 100\n" $squares]] guard_ring
} -match glob -result {1 {FAIL guard_ring caps: guard ring open at (0.750, 0.100): 16 of 16 devices reach the outside, *}}

test ring-lone {a lone ring passes when closed} -body {
    check ring {}
} -result {0 {PASS centroid ring: no matched set
PASS dummies ring: no device
PASS guard_ring ring: the lone ring is closed}}

test ring-lone-open {a lone ring open by one tile fails at the gap} -body {
    check ring {mag {"rect 0 500 1000 600\n" "rect 0 500 400 600\nrect 500 500 1000 600\n"}} guard_ring
} -result {1 {FAIL guard_ring ring: guard ring open at (0.450, 0.600): the middle reaches the outside, first the middle of the ring at (0.500, 0.300)}}

test ring-lone-solid {a solid tap encloses nothing} -body {
    check ring {mag {"rect 0 100 100 500\n" "rect 0 100 1000 500\n"}} guard_ring
} -result {1 {FAIL guard_ring ring: the middle of the ring at (0.500, 0.300) lies on tap, so the ring encloses nothing}}

# the stress rule (F1), one finger of B and then of A off

test stress-finger-b {a finger of B with another {sa, sb} fails and is named} -body {
    check pair {spice {{X7 DB.t3 GB.t3 S.t5 VSUB.t17 sky130_fd_pr__nfet_g5v0d10v5 w=0.2 l=0.1 sa=0.05 sb=0.25}
        {X7 DB.t3 GB.t3 S.t5 VSUB.t17 sky130_fd_pr__nfet_g5v0d10v5 w=0.2 l=0.1 sa=0.05 sb=0.35}}} stress
} -result {1 {FAIL stress pair: finger X7 of B has sa, sb 0.0500, 0.3500 um against 0.0500, 0.2500 um of 7 of 8 matched fingers}}

test stress-finger-a {a first finger of A with another {sa, sb} fails and is named} -body {
    check pair {spice {{X1 DA.t1 GA.t1 S.t1 VSUB.t5 sky130_fd_pr__nfet_g5v0d10v5 w=0.2 l=0.1 sa=0.05 sb=0.25}
        {X1 DA.t1 GA.t1 S.t1 VSUB.t5 sky130_fd_pr__nfet_g5v0d10v5 w=0.2 l=0.1 sa=0.25 sb=0.15}}} stress
} -result {1 {FAIL stress pair: finger X1 of A has sa, sb 0.1500, 0.2500 um against 0.0500, 0.2500 um of 7 of 8 matched fingers}}

test stress-swapped {sa and sb swapped on a finger pass} -body {
    check pair {spice {{X1 DA.t1 GA.t1 S.t1 VSUB.t5 sky130_fd_pr__nfet_g5v0d10v5 w=0.2 l=0.1 sa=0.05 sb=0.25}
        {X1 DA.t1 GA.t1 S.t1 VSUB.t5 sky130_fd_pr__nfet_g5v0d10v5 w=0.2 l=0.1 sa=0.25 sb=0.05}}} stress
} -result {0 {PASS stress pair: 8 fingers of A, B share sa, sb 0.0500, 0.2500 um}}

test stress-dummy-free {a dummy with other {sa, sb} is not a matched finger} -body {
    lindex [check pair {spice {{sa=0.05 sb=0.05} {sa=0.05 sb=0.45}}} stress] 0
} -result 0

test stress-drain-dummy {under the drain rule a dummy on the drain of A is not a finger} -body {
    check three {tcl {{A GA B GB C GC} {A DA B DB C DC} "terminal gate" "terminal drain"}} stress
} -result {0 {PASS stress three: 6 fingers of A, B, C share sa, sb 0.0500, 0.2500 um}}

test stress-upper-model {a model name in upper case is still a finger} -body {
    check pair {spice {{X7 DB.t3 GB.t3 S.t5 VSUB.t17 sky130_fd_pr__nfet_g5v0d10v5 w=0.2 l=0.1 sa=0.05 sb=0.25}
        {X7 DB.t3 GB.t3 S.t5 VSUB.t17 SKY130_FD_PR__NFET_G5V0D10V5 w=0.2 l=0.1 sa=0.05 sb=0.35}}} stress
} -match glob -result {1 {FAIL stress pair: finger X7 of B has sa, sb 0.0500, 0.3500 um *}}

test stress-upper-node {a node name in upper and lower case is one net} -body {
    check pair {spice {{X7 DB.t3 GB.t3 S.t5 VSUB.t17 sky130_fd_pr__nfet_g5v0d10v5 w=0.2 l=0.1 sa=0.05 sb=0.25}
        {X7 db.t3 gb.t3 s.t5 vsub.t17 sky130_fd_pr__nfet_g5v0d10v5 w=0.2 l=0.1 sa=0.05 sb=0.35}}} stress
} -match glob -result {1 {FAIL stress pair: finger X7 of B has sa, sb 0.0500, 0.3500 um *}}

test stress-fewer {a netlist with fewer fingers of a group than the layout} -body {
    check pair {spice {{X7 DB.t3 GB.t3 S.t5 VSUB.t17 sky130_fd_pr__nfet_g5v0d10v5 w=0.2 l=0.1 sa=0.05 sb=0.25} ""}} stress
} -match glob -result {2 {geometry: pair: *pair.spice holds 3 fingers of group B, the layout 4}}

test stress-no-matched {a cell with no matched set passes the stress rule} -body {
    check pair {tcl {"set matched {A GA B GB}" "set matched {}"}} stress
} -result {0 {PASS stress pair: no matched set}}

# inputs missing or garbled: exit 2 with one line

test input-no-gds {a missing GDS} -body {
    run -role [file join $cases pair.tcl] -gds [file join $work none.gds] pair
} -match glob -result {2 {geometry: pair: no GDS at *none.gds}}

test input-no-role {a missing role file} -body {
    run -role [file join $work none.tcl] -mag [file join $cases pair.mag] -ext [file join $cases pair.records] pair
} -match glob -result {2 {geometry: pair: cannot read the role file *none.tcl}}

test input-no-ext {a missing extraction file} -body {
    run -role [file join $cases pair.tcl] -mag [file join $cases pair.mag] -ext [file join $work none.records] pair
} -match glob -result {2 {geometry: pair: cannot read the extraction record *none.records}}

test input-no-record {a gate with no device record} -body {
    check pair {ext {{device msubckt sky130_fd_pr__nfet_g5v0d10v5 800 300 801 301 l=100 w=200 "VSUB" "GB" 200 0 "S" 200 0,0 "DB" 200 0,0} ""}}
} -match glob -result {2 {geometry: pair: *pair.records: the mvnmos at (0.800, 0.300) has no device record}}

test input-no-records {an extraction that holds no device at all} -body {
    check string {ext {"device rsubckt" "xdevice rsubckt"}}
} -match glob -result {2 {geometry: string: *string.records: the ppolyres at (0.200, 0.200) has no device record}}

test input-garbled-record {a record with a garbled corner} -body {
    check pair {ext {{device msubckt sky130_fd_pr__nfet_g5v0d10v5 800 300} {device msubckt sky130_fd_pr__nfet_g5v0d10v5 8x0 300}}}
} -match glob -result {2 {geometry: pair: *pair.records:9: garbled device record}}

test input-garbled-rect {a rectangle short of a corner} -body {
    check pair {mag {"rect 1100 300 1200 500\n" "rect 1100 300 1200\n"}}
} -match glob -result {2 {geometry: pair: *pair.mag:9: garbled rectangle 'rect 1100 300 1200'}}

test input-garbled-role {a role line that is not a set} -body {
    check pair {tcl {"set terminal gate" "terminal gate"}}
} -match glob -result {2 {geometry: pair: *pair.tcl:3: garbled role line 'terminal gate'}}

test input-no-scale {an extraction file without its scale} -body {
    check pair {ext {"scale 1000 1 100000\n" ""}}
} -match glob -result {2 {geometry: pair: *pair.records has no scale line}}

test input-record-off {a record on no gate} -body {
    check pair {ext {{800 300 801 301} {850 600 851 601}}}
} -match glob -result {2 {geometry: pair: *: the sky130_fd_pr__nfet_g5v0d10v5 record at (0.850, 0.600) lies on no mvnmos *}}

test input-model {a model with no known body} -body {
    check string {ext {{sky130_fd_pr__res_high_po_1p41 200} {sky130_fd_pr__res_generic_nd 200}}}
} -match glob -result {2 {geometry: string: *string.records: no body layer is known for sky130_fd_pr__res_generic_nd}}

test input-stress-garbled {an annotated netlist with a garbled value} -body {
    check pair {spice {{X4 S.t4 GA.t2 DA.t2 VSUB.t8 sky130_fd_pr__nfet_g5v0d10v5 w=0.2 l=0.1 sa=0.25} {X4 S.t4 GA.t2 DA.t2 VSUB.t8 sky130_fd_pr__nfet_g5v0d10v5 w=0.2 l=0.1 sa=0.2x5}}} stress
} -match glob -result {2 {geometry: pair: *pair.spice:7: garbled device line *}}

test input-stress-short {a device line short of a node} -body {
    check pair {spice {{X3 DB.t2 GB.t2 S.t3 VSUB.t7 sky130} {X3 DB.t2 GB.t2 S.t3 sky130}}} stress
} -match glob -result {2 {geometry: pair: *pair.spice:6: garbled device line *}}

test input-role-twice {a group named twice} -body {
    check pair {tcl {{A GA B GB} {A GA A GB}}}
} -match glob -result {2 {geometry: pair: *pair.tcl: group A is named twice}}

test input-role-dummy {a group on the dummy net} -body {
    check pair {tcl {{A GA B GB} {A GA B VSUB}}}
} -match glob -result {2 {geometry: pair: *pair.tcl: group B is on the dummy net VSUB}}

test input-role-pins {two groups between the same pins} -body {
    check string {tcl {{B {MID BOT}} {B {MID TOP}}}}
} -match glob -result {2 {geometry: string: *string.tcl: group B has the nets {MID TOP} of another group}}

test input-role-set-twice {a name set twice} -body {
    check pair {tcl {"set dummy VSUB" "set dummy VSUB\nset terminal drain"}}
} -match glob -result {2 {geometry: pair: *pair.tcl:5: terminal is set twice}}

test input-no-checks {an empty list of checks} -body {
    run -role [file join $cases caps.tcl] -mag [file join $cases caps.mag] -ext [file join $cases caps.records] -checks {} caps
} -result {2 {geometry: caps: no check named, allowed centroid, dummies, guard_ring, stress}}

test input-stress-passive {the stress rule alone on a capacitor array} -body {
    run -role [file join $cases caps.tcl] -mag [file join $cases caps.mag] -ext [file join $cases caps.records] -checks stress caps
} -result {2 {geometry: caps: the cell holds no MOS device, so no check of {stress} applies}}

test input-work-kept {a work folder keeps what it held} -setup {
    set folder [file join $work kept]
    file mkdir $folder
    write_text [file join $folder notes.txt] "kept\n"
} -body {
    run -role [file join $cases ring.tcl] -gds [file join $folder none.gds] -work $folder ring
    file exists [file join $folder notes.txt]
} -result 1

test input-stress-missing {a MOS cell without its annotated netlist} -body {
    run -role [file join $cases three.tcl] -mag [file join $cases three.mag] -ext [file join $cases three.records] three
} -result {2 {geometry: three: a MOS cell needs its annotated netlist (-stress)}}

test input-stress-unannotated {a netlist without sa and sb} -body {
    check pair {spice {{sa=0.25 sb=0.05} {}}} stress
} -match glob -result {2 {geometry: pair: *pair.spice:5: device X2 has no sa or sb}}

# drawn cells, from the GDS of make cells and the netlists of make stress

set drawn {pair_abba_n_w1_l0p5_f2 pair_cc2d_n_w1_l0p5_f4_d2 mirror_p_w4_l1_r1x2x8_half_bs
    resarray_w1p41_l6p26_a8b4c2d1e1_chain_half caparray_w4_l4_a1b2c4d8_half ring_nwell_8x4}

proc drawn {cell} {
    set build [file join $::root build]
    run -role [file join $build roles $cell.tcl] -gds [file join $build gds $cell.gds] \
        -work [file join $::work drawn $cell] -stress [file join $build stress $cell.spice] $cell
}

test drawn-healthy {an abba and a cc2d pair, a mirror, the string, a capacitor array and a ring pass} -setup {
    exec make -s -C $root stress 2>@1
} -body {
    set failed {}
    foreach cell $drawn {
        lassign [drawn $cell] status output
        if {$status != 0 || [regexp -line {^(?!PASS )} $output]} {
            lappend failed "$cell: $output"
        }
    }
    join $failed \n
} -result {}

test drawn-lines {every drawn MOS cell has four lines and every other three} -body {
    lmap cell $drawn {llength [split [lindex [drawn $cell] 1] \n]}
} -result {4 4 4 3 3 3}

# the centroids from the letter maps of doc/design.rst: end strip 0.285 um,
# inner strip 0.28 um, islands 0.30 um apart; rows start at x = 0. An island
# is a list of its gates
proc pair_islands {map} {
    lmap island [split [regsub -all { {3,}} [string trim $map] |] |] {
        lmap word [split [string trim $island]] {expr {$word in {A B D} ? $word : [continue]}}
    }
}

proc mirror_islands {map} {
    lmap word $map {split $word ""}
}

proc letter_centres {islands l} {
    set x 0.0
    set sums [dict create]
    foreach gates $islands {
        set k 0
        foreach gate $gates {
            dict lappend sums $gate [expr {$x + 0.285 + $k * ($l + 0.28) + $l / 2.0}]
            incr k
        }
        set x [expr {$x + 2 * 0.285 + [llength $gates] * $l + ([llength $gates] - 1) * 0.28 + 0.30}]
    }
    return [dict map {gate xs} $sums {expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}}]
}

proc printed_centres {cell} {
    regexp {PASS centroid \S+: (.*) um, spread} [lindex [drawn $cell] 1] - listed
    set found [dict create]
    foreach {- letter x y} [regexp -all -inline {(\w) \(([-\d.]+), ([-\d.]+)\)} $listed] {
        dict set found $letter [list $x $y]
    }
    return $found
}

test drawn-hand-pair {the centroids of pair_abba_n_w1_l0p5_f2 agree with its letter map within 0.005 um} -body {
    # row at y = 0, so y = W / 2
    set hand [letter_centres [pair_islands {R D R   DA A S B DB   DB B S A DA   R D R}] 0.5]
    set printed [printed_centres pair_abba_n_w1_l0p5_f2]
    list [format %.3f [dict get $hand A]] [format %.3f [dict get $hand B]] \
        [expr {abs([lindex [dict get $printed A] 0] - [dict get $hand A]) <= 0.005}] \
        [expr {abs([lindex [dict get $printed B] 0] - [dict get $hand B]) <= 0.005}] \
        [expr {abs([lindex [dict get $printed A] 1] - 0.5) <= 0.005}]
} -result {3.370 3.370 1 1 1}

test drawn-hand-mirror {the centroids of mirror_n_w2_l1_r1x1_half agree with its letter map within 0.005 um} -body {
    # half-width fingers of 1 um; the row sits over one gate band of
    # 0.3 + 0.7 um and the gate head licon.9 + licon.1 + licon.8a
    set hand [letter_centres [mirror_islands {d AB BA d}] 1.0]
    set y [expr {0.3 + 0.7 + [oshmatch::gate_head] + 0.5}]
    set printed [printed_centres mirror_n_w2_l1_r1x1_half]
    list [format %.3f [dict get $hand A]] [format %.3f [dict get $hand B]] [format %.3f $y] \
        [expr {abs([lindex [dict get $printed A] 0] - [dict get $hand A]) <= 0.005}] \
        [expr {abs([lindex [dict get $printed B] 0] - [dict get $hand B]) <= 0.005}] \
        [expr {abs([lindex [dict get $printed A] 1] - $y) <= 0.005}]
} -result {4.870 4.870 1.985 1 1 1}

cleanupTests
