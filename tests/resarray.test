package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set cases [file join [file dirname [file normalize [info script]]] cases]
source [file join $cases .. .. gen load.tcl]

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "accepted: $message"
}

# one line naming the option, with the range after "allowed"
proc match_refusal {expected actual} {
    lassign $expected option range
    if {[string match "accepted: *" $actual] || [string match "invalid command name*" $actual]
        || [string first \n $actual] >= 0} {
        return 0
    }
    set words [lmap word [split $actual] {string trimright $word ,}]
    return [expr {$option in $words && [string first "allowed $range" $actual] >= 0}]
}
customMatch refusal match_refusal

proc options {args} {
    return [oshmatch::options resarray [oshmatch::resarray_defaults] $args]
}

array set allowed {
    width   {0.69, 1.41, 2.85, 5.73}
    l       {0.51 um or more on the 5 nm grid}
    l.half  {1.02 um or more on the 10 nm grid}
    groups  {two or more whole numbers from 1 to 9999}
    wiring  {separate, chain}
    half    {0, 1}
    odd     {1}
    rows    {a whole number of 1 or more}
    dummies {a whole number of 1 or more}
    options {-width, -l, -groups, -wiring, -half, -rows, -dummies}
}

foreach {label arguments option range} {
    width-other       {-width 1 -l 4 -groups {2 2}}                     -width   width
    width-narrowest   {-width 0.35 -l 4 -groups {2 2}}                  -width   width
    width-text        {-width wide -l 4 -groups {2 2}}                  -width   width
    width-missing     {-l 4 -groups {2 2}}                              -width   width
    l-zero            {-width 1.41 -l 0 -groups {2 2}}                  -l       l
    l-negative        {-width 1.41 -l -4 -groups {2 2}}                 -l       l
    l-off-grid        {-width 1.41 -l 4.0025 -groups {2 2}}             -l       l
    l-just-below      {-width 1.41 -l 0.505 -groups {2 2}}              -l       l
    l-half-short      {-width 1.41 -l 1.01 -groups {1 1} -half 1}       -l       l.half
    l-half-off-grid   {-width 1.41 -l 4.005 -groups {1 1} -half 1}      -l       l.half
    groups-zero       {-width 1.41 -l 4 -groups {2 0}}                  -groups  groups
    groups-negative   {-width 1.41 -l 4 -groups {2 -2}}                 -groups  groups
    groups-fraction   {-width 1.41 -l 4 -groups {2 1.5}}                -groups  groups
    groups-one        {-width 1.41 -l 4 -groups 8}                      -groups  groups
    groups-empty      {-width 1.41 -l 4 -groups {}}                     -groups  groups
    groups-text       {-width 1.41 -l 4 -groups {2 two}}                -groups  groups
    groups-garbled    {-width 1.41 -l 4 -groups "\{2 2"}                -groups  groups
    wiring-unknown    {-width 1.41 -l 4 -groups {2 2} -wiring parallel} -wiring  wiring
    half-two          {-width 1.41 -l 4 -groups {2 2} -half 2}          -half    half
    odd-no-centre     {-width 1.41 -l 4 -groups {8 4 2 1 1} -wiring chain} -half odd
    odd-two-groups    {-width 1.41 -l 4 -groups {1 3}}                  -half    odd
    rows-zero         {-width 1.41 -l 4 -groups {2 2} -rows 0}          -rows    rows
    dummies-zero      {-width 1.41 -l 4 -groups {2 2} -dummies 0}       -dummies dummies
    option-fingers    {-width 1.41 -l 4 -groups {2 2} -fingers 2}       -fingers options
    option-w          {-w 1.41 -l 4 -groups {2 2}}                      -w       options
} {
    test resarray-refuses-$label "resarray refuses $arguments" \
        -body [list refusal [list oshmatch::resarray {*}$arguments]] \
        -match refusal -result [list $option $allowed($range)]
}

# rows: two at most, an equal share of every group in each, one odd count at
# most in a row, and an even count in every row of a chain across two rows
foreach {label arguments rows} {
    rows-three      {-width 1.41 -l 4 -groups {4 4} -rows 3}                     {1, 2}
    rows-share      {-width 1.41 -l 4 -groups {1 4} -rows 2}                     1
    rows-odd-two    {-width 1.41 -l 4 -groups {2 6} -rows 2}                     1
    rows-chain-odd  {-width 1.41 -l 4 -groups {2 4} -wiring chain -rows 2}       1
    rows-half-odd   {-width 1.41 -l 4 -groups {8 4 2 1 1} -half 1 -rows 2}      1
} {
    test resarray-refuses-$label "resarray refuses $arguments" \
        -body [list refusal [list oshmatch::resarray {*}$arguments]] \
        -match refusal -result [list -rows $rows]
}

foreach {label arguments} {
    limits        {-width 0.69 -l 0.51 -groups {2 2}}
    one-odd       {-width 1.41 -l 4 -groups {1 4}}
    half-limit    {-width 1.41 -l 1.02 -groups {1 1} -half 1}
    string        {-width 1.41 -l 6.26 -groups {8 4 2 1 1} -wiring chain -half 1}
    chain-rows    {-width 2.85 -l 4 -groups {4 4 8} -wiring chain -rows 2}
    wide          {-width 5.73 -l 10 -groups {1 2} -dummies 2}
} {
    test resarray-check-accepts-$label "resarray_check accepts $arguments" \
        -body [list oshmatch::resarray_check resarray [options {*}$arguments]] -result {}
}

test resarray-reaches-drawing {an array that passes its checks gets as far as magic} -body {
    refusal {oshmatch::resarray -width 1.41 -l 4 -groups {1 4}}
} -match glob -result {invalid command name "magic::*"}

foreach {arguments name ports} {
    {-width 1.41 -l 7.5 -groups {8 8}}                                 resarray_w1p41_l7p5_a8b8 {A1 A2 B1 B2 VSUB}
    {-width 1.41 -l 6.26 -groups {8 4 2 1 1} -wiring chain -half 1}    resarray_w1p41_l6p26_a8b4c2d1e1_chain_half {TOP T8 T4 T2 T1 BOT VSUB}
    {-width 2.85 -l 5 -groups {4 4} -rows 2 -dummies 2}               resarray_w2p85_l5_a4b4_rows2_d2 {A1 A2 B1 B2 VSUB}
} {
    test resarray-name-$name "the cell and ports of $arguments" -body {
        set o [options {*}$arguments]
        list [oshmatch::resarray_name $o] [oshmatch::resarray_ports $o]
    } -result [list $name $ports]
}

test row-string {the string: small segments next to the middle} -body {
    oshmatch::resarray_row [options -width 1.41 -l 6.26 -groups {8 4 2 1 1} -wiring chain -half 1]
} -result {0 1 2 1 3 1 2 1 1 2 1 3 1 2 1 4 5 5 4 1 2 1 3 1 2 1 1 2 1 3 1 2 1 0}

test row-one-odd {one odd count takes the middle} -body {
    oshmatch::resarray_row [options -width 0.69 -l 3.5 -groups {1 4}]
} -result {0 2 2 1 2 2 0}

proc sweep_sets {} {
    return [lmap {kind arguments} $::oshmatch::sweep {if {$kind ne "resarray"} continue; set arguments}]
}

# extra sets beside the sweep for the placement and wiring checks
set more {
    {-width 1.41 -l 4 -groups {4 4 8} -wiring chain -rows 2}
    {-width 1.41 -l 4 -groups {3 2} -dummies 2}
    {-width 0.69 -l 2 -groups {2 2 4 8} -half 1 -rows 2}
    {-width 2.85 -l 3 -groups {1 1 2} -wiring chain -half 1}
}

proc centre {centres group axis} {
    set values [lmap c $centres {if {[lindex $c 0] != $group} continue; lindex $c $axis}]
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

test centres-sweep {every group of every set has its centre at the middle of the array} -body {
    set wrong {}
    foreach arguments [concat [sweep_sets] $more] {
        set o [options {*}$arguments]
        set centres [oshmatch::resarray_centres $o]
        foreach axis {1 2} {
            set middle [centre $centres 1 $axis]
            for {set group 2} {$group <= [llength [dict get $o groups]]} {incr group} {
                if {abs([centre $centres $group $axis] - $middle) > 1e-9} {
                    lappend wrong "$arguments: group $group axis $axis"
                }
            }
        }
    }
    set wrong
} -result {}

# every element sits once in one path, and each of its heads has exactly one
# connection, so every unit has as many heads, vias and half-links as another
test wiring-every-head-once {every element is in one path, and each of its two heads has one connection} -body {
    set wrong {}
    foreach arguments [concat [sweep_sets] $more] {
        set o [options {*}$arguments]
        set plan [oshmatch::resarray_wiring $o]
        set heads [dict create]
        foreach link [dict get $plan links] {
            lassign $link band from to
            dict incr heads [list $band {*}$from]
            dict incr heads [list $band {*}$to]
        }
        foreach pin [dict get $plan pins] {
            lassign $pin band at
            dict incr heads [list $band {*}$at]
        }
        set row [oshmatch::resarray_row $o]
        set elements 0
        for {set r 0} {$r < [dict get $o rows]} {incr r} {
            set index 0
            foreach group $row {
                if {$group} {
                    incr elements
                    foreach band [list $r [expr {$r + 1}]] {
                        set key [list $band $r $index]
                        if {![dict exists $heads $key] || [dict get $heads $key] != 1} {
                            lappend wrong "$arguments: head $key"
                        }
                    }
                }
                incr index
            }
        }
        if {[llength [dict get $plan nets]] != $elements || [dict size $heads] != 2 * $elements} {
            lappend wrong "$arguments: [llength [dict get $plan nets]] of $elements elements wired"
        }
    }
    set wrong
} -result {}

test wiring-chain-order {a chain runs through its groups in order, with each tap between two of them} -body {
    set o [options -width 1.41 -l 6.26 -groups {8 4 2 1 1} -wiring chain -half 1]
    set row [oshmatch::resarray_row $o]
    set groups [lmap entry [dict get [oshmatch::resarray_wiring $o] nets] {lindex $row [lindex $entry 0 1]}]
    set taps [lmap entry [dict get [oshmatch::resarray_wiring $o] nets] {
        expr {[string match T* [lindex $entry 2]] ? [lindex $entry 2] : [continue]}
    }]
    list [lsort -integer -unique $groups] [expr {$groups eq [lsort -integer $groups]}] $taps
} -result {{1 2 3 4 5} 1 {T8 T4 T2 T1}}

# tracks: left to right, the first free track, in either order of the spans
test tracks-share {spans apart by the track spacing share a track} -body {
    lindex [oshmatch::assign_tracks {{0 1} {1.3 2}}] 0
} -result {0 0}

test tracks-overlap {overlapping spans take two tracks, in either order} -body {
    list [oshmatch::assign_tracks {{0 2} {1 3}}] [oshmatch::assign_tracks {{1 3} {0 2}}]
} -result {{{0 1} 2} {{1 0} 2}}

test tracks-too-close {spans closer than the track spacing take two tracks} -body {
    lindex [oshmatch::assign_tracks {{0 1} {1.295 2}}] 1
} -result 2

test tracks-reuse {a track is taken again once its span has ended} -body {
    oshmatch::assign_tracks {{0 5} {1 2} {3 4} {6 7}}
} -result {{0 1 1 0} 2}

test tracks-none {no spans, no tracks} -body {
    oshmatch::assign_tracks {}
} -result {{} 0}

test tracks-rank {a span of lower rank takes the first track, in either order of the spans} -body {
    list [oshmatch::assign_tracks {{0 2} {1 3}} {1 0}] [oshmatch::assign_tracks {{1 3} {0 2}} {0 1}] \
        [oshmatch::assign_tracks {{0 2} {1 3}} {0 1}]
} -result {{{1 0} 2} {{0 1} 2} {{0 1} 2}}

test tracks-rank-gap {a span of higher rank fills a gap between spans already placed} -body {
    oshmatch::assign_tracks {{0 1} {4 5} {1.5 3.5}} {0 0 1}
} -result {{0 0 0} 1}

# hand wiring: each group's ohms a unit, most less least
proc spread {arguments} {
    set o [options {*}$arguments]
    set each [lmap ohms [oshmatch::resarray_wiring_ohms $o] units [dict get $o groups] {expr {$ohms / $units}}]
    return [expr {[tcl::mathfunc::max {*}$each] - [tcl::mathfunc::min {*}$each]}]
}

test wiring-low-ohm-equal {the 274 ohm array of the review: every group within 0.01 ohm a unit by hand} -body {
    expr {[spread {-width 5.73 -l 2.81 -groups {2 1 8 1} -half 1}] < 0.01}
} -result 1

test wiring-drawn-enough {every set draws a layout whose spread is below the goal, near the least, and within the bound} -body {
    set wrong {}
    foreach arguments [concat [sweep_sets] $more] {
        set o [options {*}$arguments]
        set layout [oshmatch::resarray_layout $o]
        set low [oshmatch::res_unit_low $o]
        set enough [expr {min($::oshmatch::res_wiring_bound * [oshmatch::res_unit_bound $o], max($::oshmatch::res_wiring_goal * $low,
            [dict get $layout least] + $::oshmatch::res_wiring_slack * $low))}]
        if {[dict get $layout spread] > $enough + 1e-9 || abs([spread $arguments] - [dict get $layout spread]) > 1e-9} {
            lappend wrong $arguments
        }
    }
    set wrong
} -result {}

# a 32:1:2:1 chain of 1.41 um half-units is 4.81 ohm a unit apart at best,
# 6.44 ohm at 125 C with the wiring 1.34 times as high, which is 0.15 % of a
# unit at -l 18.48, the lowest corner and 125 C
test wiring-bound-below {one grid step below the bound is refused, naming it} -body {
    refusal {oshmatch::resarray_check resarray [options -width 1.41 -l 18.46 -groups {32 1 2 1} -wiring chain -half 1]}
} -match refusal -result {-l {18.48 um or more}}

test wiring-bound-at {at the bound the array is taken} -body {
    oshmatch::resarray_check resarray [options -width 1.41 -l 18.48 -groups {32 1 2 1} -wiring chain -half 1]
} -result {}

test wiring-bound-hot {the refusal names 125 C, the growth of the wiring and its ohms at both temperatures} -body {
    catch {oshmatch::resarray_check resarray [options -width 1.41 -l 14.35 -groups {32 1 2 1} -wiring chain -half 1]} message
    regexp {at the lowest corner and 125 C, .* differs by 6\.44 ohm a unit between groups \(4\.81 ohm at 27 C\)} $message
} -result 1

# by hand: 0.829 / 0.982131 = 0.844 at -40 C and 0.891 / 1.339808 = 0.665
# at 125 C, so the hot end binds whichever order the ends are listed in
test wiring-bound-end {the end with the lower unit against its wiring growth is taken, in either order} -body {
    set kept $::oshmatch::res_ends
    set result [list [lrange [oshmatch::res_wiring_end] 0 0] [format %.4f [lindex [oshmatch::res_wiring_end] 1]]]
    set ::oshmatch::res_ends [list 125 [dict get $kept 125] -40 [dict get $kept -40]]
    lappend result [lrange [oshmatch::res_wiring_end] 0 0]
    set ::oshmatch::res_ends {-40 {0.5 1.0} 125 {0.891 1.339808}}
    lappend result [lrange [oshmatch::res_wiring_end] 0 0]
    set ::oshmatch::res_ends $kept
    set result
} -result {125 0.6650 125 -40}

test wiring-bound-string {the sweep string and a string of 2.85 by 7.5 um half-units are taken} -body {
    list [oshmatch::resarray_check resarray [options -width 1.41 -l 6.26 -groups {8 4 2 1 1} -wiring chain -half 1]] \
        [oshmatch::resarray_check resarray [options -width 2.85 -l 15 -groups {8 4 2 1 1} -wiring chain -half 1]]
} -result {{} {}}

test netlist-small {netlist of resarray_w0p69_l3p5_a1b2 matches the hand-written deck} -body {
    set o [options -width 0.69 -l 3.5 -groups {1 2}]
    set channel [open [file join $cases resarray_w0p69_l3p5_a1b2.spice]]
    set expected [read $channel]
    close $channel
    expr {[oshmatch::netlist_resarray [oshmatch::resarray_name $o] $o] eq $expected}
} -result 1

test netlist-elements {every sweep netlist holds each group at its count of elements at the element's l, and the dummies} -body {
    set wrong {}
    foreach arguments [sweep_sets] {
        set o [options {*}$arguments]
        set lines [lsearch -all -inline [split [oshmatch::netlist_resarray cell $o] \n] X*]
        set l [oshmatch::fmt [oshmatch::res_element_l $o]]
        set group 0
        foreach count [dict get $o groups] {
            incr group
            set mine [lsearch -all -inline -regexp $lines "^X[oshmatch::group_letter $group]\\d+ "]
            set right [lsearch -all -inline $mine "* VSUB [oshmatch::res_model $o] l=$l"]
            if {[llength $mine] != $count * ([dict get $o half] ? 2 : 1) || [llength $right] != [llength $mine]} {
                lappend wrong "$arguments: group $group"
            }
        }
        if {[llength [lsearch -all $lines XDUM*]] != 2 * [dict get $o dummies] * [dict get $o rows]} {
            lappend wrong "$arguments: dummies"
        }
    }
    set wrong
} -result {}

# the kit's res_high_po at tt (bench/prim/resarrays.tcl)
proc unit_ohm {o} {
    set element [oshmatch::res_element_ohms [dict get $o width] [oshmatch::res_element_l $o]]
    return [expr {$element * ([dict get $o half] ? 2 : 1)}]
}

test sweep-resarray-sets {1:1 of 8 at 1.41, 1:4 at 0.69, the string near 2 kohm, one at 5.73, one in two rows, one below 400 ohm a unit} -body {
    set has {}
    foreach arguments [sweep_sets] {
        set o [options {*}$arguments]
        dict with o {}
        if {$groups eq {8 8} && $width == 1.41} {lappend has 1:1}
        if {[llength $groups] == 2 && [lindex $groups 1] == 4 * [lindex $groups 0] && $width == 0.69} {lappend has 1:4}
        if {$groups eq {8 4 2 1 1} && $wiring eq "chain" && $half && $width == 1.41
            && abs([unit_ohm $o] - 2000) < 100} {lappend has string}
        if {$width == 5.73} {lappend has wide}
        if {$rows == 2} {lappend has rows}
        if {[unit_ohm $o] < 400} {lappend has low}
    }
    list [expr {[llength [sweep_sets]] >= 5}] [lsort -unique $has]
} -result {1 {1:1 1:4 low rows string wide}}

test sweep-resarray-names {sweep_cells names every array} -body {
    llength [oshmatch::sweep_cells resarray]
} -result [llength [sweep_sets]]

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
