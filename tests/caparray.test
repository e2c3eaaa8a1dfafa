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
    set words [lmap word [split $actual] {string trimright $word ,;}]
    return [expr {$option in $words && [string first "allowed $range" $actual] >= 0}]
}
customMatch refusal match_refusal

proc options {args} {
    return [oshmatch::options caparray [oshmatch::caparray_defaults] $args]
}

array set allowed {
    size     {1 to 30 um on the 5 nm grid}
    half     {2 to 30 um on the 10 nm grid}
    groups   {two or more whole numbers from 1 to 9999}
    many     {2 to 26}
    centroid {every count even, or -half 1}
    choice   {0, 1}
    dummies  {a whole number of 1 or more}
    options  {-w, -l, -groups, -half, -dummies}
}

foreach {label arguments option range} {
    w-zero          {-w 0 -l 4 -groups {2 2}}                 -w       size
    w-negative      {-w -4 -l 4 -groups {2 2}}                -w       size
    w-off-grid      {-w 4.0025 -l 4 -groups {2 2}}            -w       size
    w-just-below    {-w 0.995 -l 4 -groups {2 2}}             -w       size
    w-just-above    {-w 30.005 -l 4 -groups {2 2}}            -w       size
    w-text          {-w wide -l 4 -groups {2 2}}              -w       size
    w-missing       {-l 4 -groups {2 2}}                      -w       size
    l-zero          {-w 4 -l 0 -groups {2 2}}                 -l       size
    l-negative      {-w 4 -l -4 -groups {2 2}}                -l       size
    l-off-grid      {-w 4 -l 4.0025 -groups {2 2}}            -l       size
    l-just-below    {-w 4 -l 0.995 -groups {2 2}}             -l       size
    l-just-above    {-w 4 -l 30.005 -groups {2 2}}            -l       size
    l-half-short    {-w 4 -l 1.99 -groups {1 3} -half 1}      -l       half
    l-half-off-grid {-w 4 -l 4.005 -groups {1 3} -half 1}     -l       half
    groups-zero     {-w 4 -l 4 -groups {2 0}}                 -groups  groups
    groups-negative {-w 4 -l 4 -groups {2 -2}}                -groups  groups
    groups-fraction {-w 4 -l 4 -groups {2 1.5}}               -groups  groups
    groups-text     {-w 4 -l 4 -groups {2 two}}               -groups  groups
    groups-one      {-w 4 -l 4 -groups 8}                     -groups  groups
    groups-empty    {-w 4 -l 4 -groups {}}                    -groups  groups
    groups-garbled  {-w 4 -l 4 -groups "\{2 2"}               -groups  groups
    groups-many     {-w 4 -l 4 -groups {2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2}} -groups many
    odd-one         {-w 4 -l 4 -groups {2 3 2}}               -groups  centroid
    odd-two         {-w 4 -l 4 -groups {1 3}}                 -groups  centroid
    odd-three       {-w 4 -l 4 -groups {1 1 1}}               -groups  centroid
    half-two        {-w 4 -l 4 -groups {2 2} -half 2}         -half    choice
    dummies-zero    {-w 4 -l 4 -groups {2 2} -dummies 0}      -dummies dummies
    dummies-text    {-w 4 -l 4 -groups {2 2} -dummies one}    -dummies dummies
    option-unknown  {-w 4 -l 4 -groups {2 2} -rows 2}         -rows    options
    option-width    {-width 4 -l 4 -groups {2 2}}             -width   options
} {
    test caparray-refuses-$label "caparray refuses $arguments" \
        -body [list refusal [list oshmatch::caparray {*}$arguments]] \
        -match refusal -result [list $option $allowed($range)]
}

foreach {label arguments} {
    least       {-w 1 -l 1 -groups {2 2}}
    widest      {-w 30 -l 30 -groups {2 2}}
    half-odd    {-w 4 -l 2 -groups {2 3 2} -half 1}
    half-two    {-w 4 -l 2 -groups {1 3} -half 1}
    many        {-w 4 -l 4 -groups {2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2}}
} {
    test caparray-check-accepts-$label "caparray_check accepts $arguments" \
        -body [list oshmatch::caparray_check caparray [options {*}$arguments]] -result {}
}

test caparray-reaches-drawing {an array that passes its checks gets as far as magic} -body {
    refusal {oshmatch::caparray -w 4 -l 4 -groups {2 2}}
} -match glob -result {invalid command name "magic::*"}

foreach {arguments name ports} {
    {-w 10 -l 10 -groups {4 4}}                    caparray_w10_l10_a4b4               {A B BOT VSUB}
    {-w 4 -l 4 -groups {1 2 4 8} -half 1}          caparray_w4_l4_a1b2c4d8_half        {A B C D BOT VSUB}
    {-w 2.5 -l 1.005 -groups {2 4 2} -dummies 2}   caparray_w2p5_l1p005_a2b4c2_d2      {A B C BOT VSUB}
    {-w 5 -l 5 -groups {2 3 2} -half 1 -dummies 2} caparray_w5_l5_a2b3c2_half_d2       {A B C BOT VSUB}
} {
    test caparray-name-$name "the cell and ports of $arguments" -body {
        set o [options {*}$arguments]
        list [oshmatch::caparray_name $o] [oshmatch::caparray_ports $o]
    } -result [list $name $ports]
}

# placement: the lower row spreads every group, the upper one is it turned
test spread-even {two groups of two alternate} -body {
    oshmatch::spread_sequence {2 2}
} -result {1 2 1 2}

test spread-weighted {each group takes its share, the largest first} -body {
    oshmatch::spread_sequence {1 3}
} -result {2 1 2 2}

test rows-two {every count even: two rows, the upper the lower turned} -body {
    oshmatch::caparray_rows [options -w 4 -l 4 -groups {4 4}]
} -result {{1 2 1 2} {2 1 2 1}}

test rows-three {three groups spread along the lower row, turned in the upper} -body {
    oshmatch::caparray_rows [options -w 4 -l 4 -groups {2 4 2}]
} -result {{2 1 3 2} {2 3 1 2}}

test rows-half {half-units double every count} -body {
    oshmatch::caparray_rows [options -w 4 -l 4 -groups {1 3} -half 1]
} -result {{2 1 2 2} {2 2 1 2}}

proc sweep_sets {} {
    return [lmap {kind arguments} $::oshmatch::sweep {if {$kind ne "caparray"} continue; set arguments}]
}

# sets beside the sweep for the placement checks
set more {
    {-w 1 -l 1 -groups {4 4}}
    {-w 2 -l 3 -groups {2 2 2 2 2}}
    {-w 7.5 -l 2 -groups {6 2}}
    {-w 3 -l 3 -groups {1 2 2 2} -half 1 -dummies 3}
    {-w 2 -l 2 -groups {3 1} -half 1}
}

proc centre {centres group axis} {
    set values [lmap c $centres {if {[lindex $c 0] != $group} continue; lindex $c $axis}]
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

test centres-sweep {every group of every set has its centroid at the centre of the array} -body {
    set wrong {}
    foreach arguments [concat [sweep_sets] $more] {
        set o [options {*}$arguments]
        set grid [oshmatch::caparray_grid $o]
        dict with grid {}
        set middle [list - [expr {(($columns - 1) * $px + $ew) / 2.0}] [expr {(($rows - 1) * $py + $el) / 2.0}]]
        set centres [oshmatch::caparray_centres $o]
        foreach axis {1 2} {
            for {set group 1} {$group <= [llength [dict get $o groups]]} {incr group} {
                if {abs([centre $centres $group $axis] - [lindex $middle $axis]) > 0.01} {
                    lappend wrong "$arguments: group $group axis $axis"
                }
            }
        }
    }
    set wrong
} -result {}

test centres-counts {every group has its count of plates, twice that with half-units} -body {
    set wrong {}
    foreach arguments [concat [sweep_sets] $more] {
        set o [options {*}$arguments]
        set split [expr {[dict get $o half] ? 2 : 1}]
        set centres [oshmatch::caparray_centres $o]
        set group 0
        foreach count [dict get $o groups] {
            incr group
            if {[llength [lsearch -all -index 0 $centres $group]] != $split * $count} {
                lappend wrong "$arguments: group $group"
            }
        }
    }
    set wrong
} -result {}

# the outermost dummies rings hold dummies only, on all four sides, and no
# dummy stands inside them
test dummy-ring-complete {every plate of the outer rings is a dummy on all four sides, and no other} -body {
    set wrong {}
    foreach arguments [concat [sweep_sets] $more] {
        set o [options {*}$arguments]
        set grid [oshmatch::caparray_grid $o]
        set n [dict get $o dummies]
        set columns [dict get $grid columns]
        set rows [dict get $grid rows]
        set sides [dict create left 0 right 0 bottom 0 top 0]
        foreach plate [oshmatch::caparray_plates $o] {
            lassign $plate c r group
            set ring [expr {$c < $n || $r < $n || $c >= $columns - $n || $r >= $rows - $n}]
            if {$ring != ($group == 0)} {
                lappend wrong "$arguments: plate $c $r"
            }
            if {$group == 0} {
                foreach {side inside} [list left [expr {$c < $n}] right [expr {$c >= $columns - $n}] \
                        bottom [expr {$r < $n}] top [expr {$r >= $rows - $n}]] {
                    if {$inside} {
                        dict incr sides $side
                    }
                }
            }
        }
        set expected [dict create left [expr {$n * $rows}] right [expr {$n * $rows}] \
            bottom [expr {$n * $columns}] top [expr {$n * $columns}]]
        if {$sides ne $expected} {
            lappend wrong "$arguments: $sides"
        }
    }
    set wrong
} -result {}

# each plate has one top connection: an active plate one bridge, each in a
# gap of its own on its side, a dummy one tab away from the centre line;
# the netlist holds every plate once, its top on its group and its bottom on
# BOT, or both on VSUB
test plates-joined-once {one bridge a plate in a gap of its own, and one netlist line a plate} -body {
    set wrong {}
    foreach arguments [concat [sweep_sets] $more] {
        set o [options {*}$arguments]
        set grid [oshmatch::caparray_grid $o]
        set first [dict get $grid first]
        set active [dict get $grid active]
        set gaps [dict create]
        set plates [oshmatch::caparray_plates $o]
        foreach plate $plates {
            lassign $plate c r group dx dy
            if {$group == 0} {
                if {$dx != 0 || abs($dy) != 1} {
                    lappend wrong "$arguments: dummy $c $r"
                }
                continue
            }
            if {abs($dx) != 1 || abs($dy) != 1} {
                lappend wrong "$arguments: plate $c $r"
            }
            # the gap beside the plate, counted from the left, and its side
            set gap [list [expr {$dx < 0 ? $c : $c + 1}] $dy]
            if {[dict exists $gaps $gap]} {
                lappend wrong "$arguments: gap $gap taken twice"
            }
            dict set gaps $gap $c
        }
        set lines [lsearch -all -inline [split [oshmatch::netlist_caparray cell $o] \n] X*]
        if {[llength $lines] != [llength $plates]} {
            lappend wrong "$arguments: [llength $lines] lines for [llength $plates] plates"
        }
        foreach line $lines plate $plates {
            set group [lindex $plate 2]
            set pins [expr {$group ? "[oshmatch::group_letter $group] BOT" : "VSUB VSUB"}]
            if {[lrange $line 1 2] ne $pins} {
                lappend wrong "$arguments: $line"
            }
        }
    }
    set wrong
} -result {}

test netlist-small {netlist of caparray_w1_l1_a2b2 matches the hand-written deck} -body {
    set o [options -w 1 -l 1 -groups {2 2}]
    set channel [open [file join $cases caparray_w1_l1_a2b2.spice]]
    set expected [read $channel]
    close $channel
    expr {[oshmatch::netlist_caparray [oshmatch::caparray_name $o] $o] eq $expected}
} -result 1

test netlist-half-size {half-units are written at w by half of l} -body {
    set o [options -w 3 -l 7 -groups {1 3} -half 1]
    lsort -unique [lmap line [lsearch -all -inline [split [oshmatch::netlist_caparray cell $o] \n] X*] {lrange $line 4 5}]
} -result {{w=3 l=3.5}}

# the kit's cap_mim_m3_1 at tt, one unit
proc unit_ff {o} {
    dict with o {}
    set split [expr {$half ? 2 : 1}]
    return [expr {$split * 2.0 * ($w + 0.15) * ($l / double($split) + 0.15)}]
}

test sweep-caparray-sets {the least unit 1:1, 4:4 at 10 um, binary weights, the Miller size, a non-square 1:3 in halves} -body {
    set has {}
    foreach arguments [sweep_sets] {
        set o [options {*}$arguments]
        dict with o {}
        set total [expr {[tcl::mathop::+ {*}$groups] * [unit_ff $o]}]
        if {$w == 1 && $l == 1 && [llength [lsort -unique $groups]] == 1} {lappend has least}
        if {$groups eq {4 4} && $w == 10 && $l == 10} {lappend has 4:4}
        if {$groups eq {1 2 4 8}} {lappend has binary}
        if {abs($total - 1200) < 100} {lappend has miller}
        if {$w != $l} {lappend has non-square}
        if {$groups eq {1 3} && $half} {lappend has 1:3}
        if {$dummies > 1} {lappend has dummies}
    }
    list [expr {[llength [sweep_sets]] >= 5}] [lsort -unique $has]
} -result {1 {1:3 4:4 binary dummies least miller non-square}}

test sweep-caparray-names {sweep_cells names every array} -body {
    llength [oshmatch::sweep_cells caparray]
} -result [llength [sweep_sets]]

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
