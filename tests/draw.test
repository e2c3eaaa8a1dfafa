package require tcltest 2.5
namespace import ::tcltest::*

# magic leaves its own flags in argv, so tcltest is configured before it can
# read them. options still come in through TCLTEST_OPTIONS.
configure -testdir [file dirname [file normalize [info script]]]
testConstraint knownBug [expr {"knownBug" in [configure -constraints]}]

set root [file dirname [configure -testdir]]
if {[catch {
    cd $root
    source gen/load.tcl
    set ::oshmatch::build [file join build test-draw run[pid]]
    file delete -force $::oshmatch::build
} message]} {
    puts stderr "draw.test: setup failed: $message"
    exit 2
}

proc files_written {} {
    set found {}
    set folders [list $::oshmatch::build]
    while {[llength $folders]} {
        set folders [lassign $folders folder]
        foreach path [glob -nocomplain -directory $folder *] {
            if {[file isdirectory $path]} {
                lappend folders $path
            } else {
                lappend found $path
            }
        }
    }
    return [lsort $found]
}

proc files_of {name} {
    set found {}
    foreach path [glob -nocomplain -tails -directory $::oshmatch::build */$name.*] {
        if {[file size [file join $::oshmatch::build $path]] > 0} {
            lappend found $path
        }
    }
    return [lsort $found]
}

proc drc_total {name} {
    magic::load $name -silent
    magic::select top cell
    magic::drc check
    magic::drc catchup
    return [magic::drc list count total]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# refused calls
foreach {label generator arguments option name} {
    pair-l       pair {-type n -w 1 -l 0.45 -fingers 2}          -l      pair_abba_n_w1_l0p45_f2
    pair-fingers pair {-type n -w 1 -l 0.5 -fingers 3}           -fingers pair_abba_n_w1_l0p5_f3
    pair-type    pair {-type nokit -w 1 -l 0.5 -fingers 2}       -type   pair_abba_nokit_w1_l0p5_f2
    pair-option  pair {-type n -w 1 -l 0.5 -fingers 2 -bogus 1}  -bogus  pair_abba_n_w1_l0p5_f2
    ring-width   ring {-type nwell -w 2 -h 2 -width 0.405}       -width  ring_nwell_2x2_t0p405
    ring-type    ring {-type nokit -w 2 -h 2}                    -type   ring_nokit_2x2
    ring-option  ring {-type nwell -w 2 -h 2 -bogus 1}           -bogus  ring_nwell_2x2
    mirror-rows  mirror {-type n -w 1 -l 1 -ratio {1 4} -rows 2}  -rows   mirror_n_w1_l1_r1x4_rows2_half
    mirror-ratio mirror {-type n -w 1 -l 1 -ratio {1 0}}          -ratio  mirror_n_w1_l1_r1x0_half
    resarray-odd resarray {-width 1.41 -l 4 -groups {1 3}}       -half   resarray_w1p41_l4_a1b3
    caparray-odd caparray {-w 4 -l 4 -groups {1 3}}              -groups caparray_w4_l4_a1b3
    caparray-w   caparray {-w 30.5 -l 4 -groups {2 2}}           -w      caparray_w30p5_l4_a2b2
} {
    test refused-$label "$generator $arguments draws and writes nothing" -body {
        set before [magic::cellname list allcells]
        set code [catch {oshmatch::$generator {*}$arguments} message]
        set words [lmap word [split $message] {string trimright $word ,}]
        list $code [llength [split $message \n]] [expr {$option in $words}] \
            [magic::cellname list exists $name] \
            [expr {[magic::cellname list allcells] eq $before}] [files_written]
    } -result {1 1 1 0 1 {}}
}

# drawn cells
test pair-draws {pair writes its four files} -body {
    set name [oshmatch::pair -type n -w 1 -l 0.5 -fingers 2]
    list $name [magic::cellname list exists $name] [files_of $name]
} -result {pair_abba_n_w1_l0p5_f2 pair_abba_n_w1_l0p5_f2 {gds/pair_abba_n_w1_l0p5_f2.gds mag/pair_abba_n_w1_l0p5_f2.mag roles/pair_abba_n_w1_l0p5_f2.tcl spice/pair_abba_n_w1_l0p5_f2.spice}}

test pair-drc {pair_abba_n_w1_l0p5_f2 is clean in magic drc} -body {
    drc_total pair_abba_n_w1_l0p5_f2
} -result 0

test pair-spice {the written netlist is the hand-written deck} -body {
    expr {[read_text [file join $::oshmatch::build spice pair_abba_n_w1_l0p5_f2.spice]] eq
        [read_text [file join [configure -testdir] cases pair_abba_n_w1_l0p5_f2.spice]]}
} -result 1

test ring-draws {ring writes its four files} -body {
    set name [oshmatch::ring -type nwell -w 2 -h 2]
    list $name [magic::cellname list exists $name] [files_of $name]
} -result {ring_nwell_2x2 ring_nwell_2x2 {gds/ring_nwell_2x2.gds mag/ring_nwell_2x2.mag roles/ring_nwell_2x2.tcl spice/ring_nwell_2x2.spice}}

test ring-drc {ring_nwell_2x2 is clean in magic drc} -body {
    drc_total ring_nwell_2x2
} -result 0

test mirror-draws {mirror writes its four files} -body {
    set name [oshmatch::mirror -type n -w 2 -l 1 -ratio {1 1}]
    list $name [magic::cellname list exists $name] [files_of $name]
} -result {mirror_n_w2_l1_r1x1_half mirror_n_w2_l1_r1x1_half {gds/mirror_n_w2_l1_r1x1_half.gds mag/mirror_n_w2_l1_r1x1_half.mag roles/mirror_n_w2_l1_r1x1_half.tcl spice/mirror_n_w2_l1_r1x1_half.spice}}

test mirror-spice {the written mirror netlist is the hand-written deck} -body {
    expr {[read_text [file join $::oshmatch::build spice mirror_n_w2_l1_r1x1_half.spice]] eq
        [read_text [file join [configure -testdir] cases mirror_n_w2_l1_r1x1_half.spice]]}
} -result 1

# three and four rows have two bands of drain buses, joined by metal3 columns
# outside the ring, which no sweep set draws
foreach {label arguments} {
    small     {-type n -w 2 -l 1 -ratio {1 1}}
    rows-3    {-type n -w 1 -l 0.5 -ratio {3 6} -rows 3}
    rows-4    {-type p -w 1 -l 0.5 -ratio {4 4 8} -rows 4 -body source}
    narrowest {-type p -w 0.84 -l 0.505 -ratio {1 2}}
    dummies-3 {-type n -w 0.42 -l 0.5 -ratio {2 2} -dummies 3}
} {
    test mirror-drc-$label "mirror $arguments is clean in magic drc" -body {
        drc_total [oshmatch::mirror {*}$arguments]
    } -result 0
}

test resarray-draws {resarray writes its four files} -body {
    set name [oshmatch::resarray -width 0.69 -l 3.5 -groups {1 2}]
    list $name [magic::cellname list exists $name] [files_of $name]
} -result {resarray_w0p69_l3p5_a1b2 resarray_w0p69_l3p5_a1b2 {gds/resarray_w0p69_l3p5_a1b2.gds mag/resarray_w0p69_l3p5_a1b2.mag roles/resarray_w0p69_l3p5_a1b2.tcl spice/resarray_w0p69_l3p5_a1b2.spice}}

test resarray-spice {the written array netlist is the hand-written deck} -body {
    expr {[read_text [file join $::oshmatch::build spice resarray_w0p69_l3p5_a1b2.spice]] eq
        [read_text [file join [configure -testdir] cases resarray_w0p69_l3p5_a1b2.spice]]}
} -result 1

# a chain across two rows and half-units in two rows run links between the
# rows through metal3, which no sweep set beside the 1:1 pair draws
foreach {label arguments} {
    small       {-width 0.69 -l 3.5 -groups {1 2}}
    chain-rows  {-width 1.41 -l 4 -groups {4 4 8} -wiring chain -rows 2}
    half-rows   {-width 0.69 -l 2 -groups {2 2 4 8} -half 1 -rows 2}
    short       {-width 2.85 -l 0.51 -groups {3 2} -dummies 2}
    half-chain  {-width 5.73 -l 1.02 -groups {1 1 2} -wiring chain -half 1}
} {
    test resarray-drc-$label "resarray $arguments is clean in magic drc" -body {
        drc_total [oshmatch::resarray {*}$arguments]
    } -result 0
}

test caparray-draws {caparray writes its four files} -body {
    set name [oshmatch::caparray -w 1 -l 1 -groups {2 2}]
    list $name [magic::cellname list exists $name] [files_of $name]
} -result {caparray_w1_l1_a2b2 caparray_w1_l1_a2b2 {gds/caparray_w1_l1_a2b2.gds mag/caparray_w1_l1_a2b2.mag roles/caparray_w1_l1_a2b2.tcl spice/caparray_w1_l1_a2b2.spice}}

test caparray-spice {the written capacitor netlist is the hand-written deck} -body {
    expr {[read_text [file join $::oshmatch::build spice caparray_w1_l1_a2b2.spice]] eq
        [read_text [file join [configure -testdir] cases caparray_w1_l1_a2b2.spice]]}
} -result 1

# the widest and longest plates, a tall and a flat one, five groups, three
# dummy rings and half-units of an odd count beside the sweep, and two sets
# of a random draw whose plate centres fall between grid points
foreach {label arguments} {
    least       {-w 1 -l 1 -groups {2 2}}
    widest      {-w 30 -l 30 -groups {2 2}}
    tall        {-w 1 -l 30 -groups {2 2}}
    flat        {-w 30 -l 1 -groups {2 2}}
    five        {-w 2 -l 3 -groups {2 2 2 2 2}}
    dummies-3   {-w 3 -l 3 -groups {1 2 2 2} -half 1 -dummies 3}
    half-odd    {-w 2 -l 2 -groups {3 1} -half 1}
    odd-steps   {-w 11.385 -l 2.63 -groups {8 2}}
    odd-length  {-w 6.885 -l 26.625 -groups {2 2 4 2 4}}
} {
    test caparray-drc-$label "caparray $arguments is clean in magic drc" -body {
        drc_total [oshmatch::caparray {*}$arguments]
    } -result 0
}

# the drawing holds a contact on every plate, and a via3 for every bridge,
# every dummy, each end of every riser and each end of every riser shield
proc mag_rects {name layer} {
    set count 0
    set inside 0
    foreach line [split [read_text [file join $::oshmatch::build mag $name.mag]] \n] {
        if {[regexp {^<< (\S+) >>$} $line - section]} {
            set inside [expr {$section eq $layer}]
        } elseif {$inside && [string match "rect *" $line]} {
            incr count
        }
    }
    return $count
}

foreach {label arguments} {
    two       {-w 1 -l 1 -groups {2 2}}
    binary    {-w 4 -l 4 -groups {1 2 4 8} -half 1}
    dummies-2 {-w 2 -l 3 -groups {2 4 2} -dummies 2}
} {
    test caparray-joins-$label "caparray $arguments: one contact a plate, one via3 a bridge, tab and riser end" -body {
        set name [oshmatch::caparray {*}$arguments]
        list [mag_rects $name mimcapcontact] [mag_rects $name via3]
    } -result [apply {{arguments} {
        set o [oshmatch::options caparray [oshmatch::caparray_defaults] $arguments]
        set plates [llength [oshmatch::caparray_plates $o]]
        set groups [llength [dict get $o groups]]
        list $plates [expr {$plates + 2 * $groups + 2 * ($groups - 1)}]
    }} $arguments]
}

test drc-sees-errors {the drc count is not zero on a metal1 sliver} -body {
    magic::load drc_probe -silent
    magic::box values 0 0 10 10
    magic::paint metal1
    set total [drc_total drc_probe]
    magic::load ring_nwell_2x2 -silent
    magic::cellname delete drc_probe
    expr {$total > 0}
} -result 1

# gate centres and ring contact centres land on the 2.5 nm half grid when -l
# or -width is an odd number of 5 nm steps, so the cuts round unevenly
test pair-drc-odd-length {pair -l 0.505 is clean in magic drc} -body {
    drc_total [oshmatch::pair -type n -w 1 -l 0.505 -fingers 2]
} -result 0

test ring-drc-odd-width {ring -width 0.425 is clean in magic drc} -body {
    drc_total [oshmatch::ring -type ptap -w 2 -h 2 -width 0.425]
} -result 0

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
file delete -force $::oshmatch::build
quit -noprompt
