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
    return [oshmatch::options mirror [oshmatch::mirror_defaults] $args]
}

array set allowed {
    w       {0.42 um or more on the 5 nm grid}
    w.split {0.84 um or more on the 10 nm grid}
    l       {0.5 um or more on the 5 nm grid}
    ratio   {two or more whole numbers from 1 to 9999}
    rows    {a whole number of 1 or more}
    dummies {a whole number of 1 or more}
    type    {n, p}
    body.n  {ring}
    body.p  {ring, source}
    options {-type, -w, -l, -ratio, -rows, -dummies, -body}
}

foreach {label arguments option range} {
    ratio-zero         {-type n -w 1 -l 1 -ratio {1 0}}             -ratio   ratio
    ratio-negative     {-type n -w 1 -l 1 -ratio {1 -4}}            -ratio   ratio
    ratio-fraction     {-type n -w 1 -l 1 -ratio {1 2.5}}           -ratio   ratio
    ratio-decimal-one  {-type n -w 1 -l 1 -ratio {1.0 2}}           -ratio   ratio
    ratio-octal        {-type n -w 1 -l 1 -ratio {1 04}}            -ratio   ratio
    ratio-text         {-type n -w 1 -l 1 -ratio {1 four}}          -ratio   ratio
    ratio-one-group    {-type n -w 1 -l 1 -ratio 4}                 -ratio   ratio
    ratio-empty        {-type n -w 1 -l 1 -ratio {}}                -ratio   ratio
    ratio-missing      {-type n -w 1 -l 1}                          -ratio   ratio
    ratio-garbled      {-type n -w 1 -l 1 -ratio "\{1 2"}           -ratio   ratio
    ratio-huge         {-type n -w 1 -l 1 -ratio {1 10000}}         -ratio   ratio
    w-zero             {-type n -w 0 -l 1 -ratio {2 2}}             -w       w
    w-negative         {-type n -w -2 -l 1 -ratio {2 2}}            -w       w
    w-off-grid         {-type n -w 1.0025 -l 1 -ratio {2 2}}        -w       w
    w-just-below       {-type n -w 0.415 -l 1 -ratio {2 2}}         -w       w
    w-text             {-type n -w wide -l 1 -ratio {2 2}}          -w       w
    w-split-narrow     {-type n -w 0.835 -l 1 -ratio {1 3}}         -w       w.split
    w-split-off-grid   {-type p -w 1.005 -l 1 -ratio {1 3}}         -w       w.split
    w-split-rows       {-type n -w 0.6 -l 1 -ratio {2 4} -rows 2}   -w       w.split
    l-zero             {-type n -w 1 -l 0 -ratio {2 2}}             -l       l
    l-negative         {-type n -w 1 -l -1 -ratio {2 2}}            -l       l
    l-off-grid         {-type n -w 1 -l 1.0025 -ratio {2 2}}        -l       l
    l-just-below       {-type n -w 1 -l 0.495 -ratio {2 2}}         -l       l
    rows-zero          {-type n -w 1 -l 1 -ratio {2 2} -rows 0}     -rows    rows
    rows-negative      {-type n -w 1 -l 1 -ratio {2 2} -rows -1}    -rows    rows
    dummies-zero       {-type n -w 1 -l 1 -ratio {2 2} -dummies 0}  -dummies dummies
    type-nokit         {-type nokit -w 1 -l 1 -ratio {2 2}}         -type    type
    body-source-n      {-type n -w 1 -l 1 -ratio {2 2} -body source} -body   body.n
    body-unknown-p     {-type p -w 1 -l 1 -ratio {2 2} -body well}  -body    body.p
    option-fingers     {-type n -w 1 -l 1 -ratio {2 2} -fingers 2}  -fingers options
    option-pattern     {-type n -w 1 -l 1 -ratio {2 2} -pattern cc2d} -pattern options
} {
    test mirror-refuses-$label "mirror refuses $arguments" \
        -body [list refusal [list oshmatch::mirror {*}$arguments]] \
        -match refusal -result [list $option $allowed($range)]
}

# rows that cannot hold an equal share of every group: the allowed values are
# the divisors of every count
foreach {label arguments divisors} {
    rows-odd-count  {-type n -w 1 -l 1 -ratio {1 4} -rows 2}    1
    rows-three      {-type n -w 1 -l 1 -ratio {2 4} -rows 3}    {1, 2}
    rows-four       {-type p -w 2 -l 1 -ratio {2 4 8} -rows 4}  {1, 2}
    rows-past       {-type n -w 1 -l 1 -ratio {6 12} -rows 12}  {1, 2, 3, 6}
} {
    test mirror-refuses-$label "mirror refuses $arguments" \
        -body [list refusal [list oshmatch::mirror {*}$arguments]] \
        -match refusal -result [list -rows $divisors]
}

foreach {label arguments} {
    limits        {-type n -w 0.42 -l 0.5 -ratio {2 2}}
    split-limit   {-type n -w 0.84 -l 0.5 -ratio {1 1}}
    split-grid    {-type p -w 1.01 -l 0.5 -ratio {1 3}}
    rows-share    {-type n -w 1 -l 1 -ratio {2 4} -rows 2}
    three-groups  {-type p -w 4 -l 1 -ratio {1 2 8} -body source}
    large-count   {-type n -w 1 -l 1 -ratio {1 9999}}
} {
    test mirror-check-accepts-$label "mirror_check accepts $arguments" \
        -body [list oshmatch::mirror_check mirror [options {*}$arguments]] -result {}
}

test mirror-reaches-drawing {a mirror that passes its checks gets as far as magic} -body {
    refusal {oshmatch::mirror -type n -w 1 -l 1 -ratio {1 4}}
} -match glob -result {invalid command name "magic::*"}

# names and the half-width split
foreach {arguments name split} {
    {-type n -w 2 -l 1 -ratio {1 1}}                    mirror_n_w2_l1_r1x1_half                {{2 2} 1.0 1}
    {-type n -w 1 -l 0.5 -ratio {2 4}}                  mirror_n_w1_l0p5_r2x4                   {{2 4} 1 0}
    {-type n -w 1 -l 0.5 -ratio {2 4} -rows 2}          mirror_n_w1_l0p5_r2x4_rows2_half        {{2 4} 0.5 1}
    {-type p -w 4 -l 1 -ratio {1 2 8} -body source}     mirror_p_w4_l1_r1x2x8_half_bs           {{2 4 16} 2.0 1}
    {-type p -w 1.41 -l 2 -ratio {4 4} -dummies 2}      mirror_p_w1p41_l2_r4x4_d2               {{4 4} 1.41 0}
} {
    test mirror-name-$name "the cell of $arguments" -body {
        set o [options {*}$arguments]
        list [oshmatch::mirror_name $o] [oshmatch::mirror_split $o]
    } -result [list $name $split]
}

# the row sequence
test sequence-one-one {1:1 split: A B B A} -body {
    oshmatch::centred_sequence {2 2}
} -result {1 2 2 1}

test sequence-one-four {1:4 split: the reference sits among the outputs} -body {
    oshmatch::centred_sequence {2 8}
} -result {2 2 1 2 2 2 2 1 2 2}

test sequence-one-odd {one odd count takes the middle} -body {
    list [oshmatch::centred_sequence {1 4}] [oshmatch::centred_sequence {4 3 2}]
} -result {{2 2 1 2 2} {1 2 3 1 2 1 3 2 1}}

test sequence-two-odd {two odd counts share no middle} -body {
    list [catch {oshmatch::centred_sequence {1 1}} message] $message
} -result {1 {centred_sequence: counts 1 1 have more than one odd count}}

test sequence-every-count {every even count of two and three groups: a palindrome with the counts asked} -body {
    set wrong {}
    foreach counts {{2 2} {2 4} {4 2} {2 6} {2 16} {8 2} {4 4 4} {2 4 16} {16 4 2} {2 2 2 2} {6 10} {12 2 8}} {
        set sequence [oshmatch::centred_sequence $counts]
        set found {}
        set group 0
        foreach count $counts {
            incr group
            lappend found [llength [lsearch -all $sequence $group]]
        }
        if {$sequence ne [lreverse $sequence] || $found ne $counts} {
            lappend wrong "$counts: $sequence"
        }
    }
    set wrong
} -result {}

# the largest gap between two fingers of one group, against an even spread
test sequence-spread {no group is bunched: its gaps are at most twice the even spacing and one} -body {
    set wrong {}
    foreach counts {{2 8} {2 16} {4 4 4} {2 4 16} {6 10} {12 2 8}} {
        set sequence [oshmatch::centred_sequence $counts]
        set total [llength $sequence]
        set group 0
        foreach count $counts {
            incr group
            set places [lsearch -all $sequence $group]
            set even [expr {double($total) / $count}]
            foreach a [lrange $places 0 end-1] b [lrange $places 1 end] {
                if {$b - $a > 2 * $even + 1} {
                    lappend wrong "$counts group $group: $places"
                    break
                }
            }
        }
    }
    set wrong
} -result {}

test rows-one-four {1:4: dummy, islands two fingers about S, dummy} -body {
    lindex [oshmatch::mirror_rows [options -type n -w 2 -l 1 -ratio {1 4}]] 0
} -result {{VSUB {VSUB VSUB}} {{G G} {D2 S D2}} {{G G} {D1 S D2}} {{G G} {D2 S D2}} {{G G} {D2 S D1}} {{G G} {D2 S D2}} {VSUB {VSUB VSUB}}}

test rows-body-source {dummies of a source-tied pfet mirror are on S} -body {
    lindex [oshmatch::mirror_rows [options -type p -w 2 -l 1 -ratio {2 2} -body source -dummies 2]] 0 0
} -result {{S S} {S S S}}

test rows-two {two rows: the same row twice} -body {
    set rows [oshmatch::mirror_rows [options -type n -w 1 -l 0.5 -ratio {4 4} -rows 2]]
    list [llength $rows] [expr {[lindex $rows 0] eq [lindex $rows 1]}]
} -result {2 1}

test map-one-two-eight {the letter map of 1:2:8} -body {
    oshmatch::mirror_map [options -type p -w 4 -l 1 -ratio {1 2 8} -body source]
} -result {d CC BC CA CC BC CC CB CC AC CB CC d}

# the placement of every sweep set: each group on one centroid in x and y,
# one {sa sb} for every finger, every group at its count, and as many drains
# left of the gate as right in every group
proc centroid {gates group axis} {
    set values [lmap gate $gates {if {[lindex $gate 0] != $group} continue; lindex $gate $axis}]
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc sweep_sets {} {
    return [lmap {kind arguments} $::oshmatch::sweep {if {$kind ne "mirror"} continue; set arguments}]
}

test gates-sweep-centroids {every group of a sweep mirror shares one centroid in x and y} -body {
    set wrong {}
    foreach arguments [sweep_sets] {
        set o [options {*}$arguments]
        set gates [oshmatch::mirror_gates $o]
        foreach axis {1 2} {
            set first [centroid $gates 1 $axis]
            for {set group 2} {$group <= [llength [dict get $o ratio]]} {incr group} {
                set other [centroid $gates $group $axis]
                if {abs($other - $first) > 1e-9} {
                    lappend wrong "$arguments: axis $axis group 1 $first group $group $other"
                }
            }
        }
    }
    set wrong
} -result {}

test gates-sweep-stress {every finger of every group has one {sa sb} in every sweep mirror} -body {
    set wrong {}
    foreach arguments [sweep_sets] {
        set o [options {*}$arguments]
        lassign [oshmatch::mirror_split $o] - - split
        set found {}
        set counts {}
        foreach gate [oshmatch::mirror_gates $o] {
            lassign $gate group x y sa sb
            if {$group} {
                lappend found [format "%.4f %.4f" {*}[lsort -real [list $sa $sb]]]
                dict incr counts $group
            }
        }
        set expected [format "%.4f %.4f" 0.285 [expr {[dict get $o l] + 0.565}]]
        set asked [lmap count [dict get $o ratio] {expr {$count * ($split ? 2 : 1)}}]
        set counted [lmap group [lsort -integer [dict keys $counts]] {dict get $counts $group}]
        if {[lsort -unique $found] ne [list $expected] || $counted ne $asked} {
            lappend wrong "$arguments: [lsort -unique $found], counts $counted"
        }
    }
    set wrong
} -result {}

test rows-sweep-directions {every group has as many drains left of its gate as right} -body {
    set wrong {}
    foreach arguments [sweep_sets] {
        set o [options {*}$arguments]
        set left [dict create]
        set right [dict create]
        foreach island [concat {*}[oshmatch::mirror_rows $o]] {
            lassign $island gates strips
            if {[lindex $gates 0] ne "G"} continue
            dict incr left [lindex $strips 0]
            dict incr right [lindex $strips 2]
        }
        foreach net [dict keys $left] {
            if {![dict exists $right $net] || [dict get $left $net] != [dict get $right $net]} {
                lappend wrong "$arguments: $net"
            }
        }
    }
    set wrong
} -result {}

# bands and rows, bottom to top, never overlapping
test frame-order {bands and rows of one to four rows are stacked without overlap} -body {
    set wrong {}
    foreach rows {1 2 3 4} {
        set o [options -type n -w 1 -l 0.5 -ratio [list [expr {2 * $rows}] [expr {4 * $rows}]] -rows $rows]
        set frame [oshmatch::mirror_frame $o]
        set bands [dict get $frame bands]
        set spans {}
        foreach band $bands place [concat [dict get $frame rows] {{}}] {
            set ys [dict values [lindex $band 1]]
            lappend spans [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}]
            if {$place ne ""} {
                lassign $place y0 flip
                set head [oshmatch::gate_head]
                lappend spans [expr {$y0 - ($flip ? $head : 0)}] [expr {$y0 + 1 + ($flip ? 0 : $head)}]
            }
        }
        set sides [lmap band $bands {lindex $band 0}]
        if {[lsort -real $spans] ne $spans || [llength $bands] != $rows + 1
            || [lindex $spans 0] < 0 || [lindex $spans end] > [dict get $frame height]} {
            lappend wrong "$rows rows: $spans"
        }
        if {[lrange {G D G D G} 0 $rows] ne $sides} {
            lappend wrong "$rows rows: sides $sides"
        }
    }
    set wrong
} -result {}

# reference netlist
test netlist-small {netlist of mirror_n_w2_l1_r1x1_half matches the hand-written deck} -body {
    set o [options -type n -w 2 -l 1 -ratio {1 1}]
    set channel [open [file join $cases mirror_n_w2_l1_r1x1_half.spice]]
    set expected [read $channel]
    close $channel
    expr {[oshmatch::netlist_mirror [oshmatch::mirror_name $o] $o] eq $expected}
} -result 1

test netlist-groups {every sweep netlist holds each group at its count, the diode on G, and the dummies} -body {
    set wrong {}
    foreach arguments [sweep_sets] {
        set o [options {*}$arguments]
        lassign [oshmatch::mirror_split $o] - fw split
        set lines [lsearch -all -inline [split [oshmatch::netlist_mirror cell $o] \n] X*]
        set group 0
        foreach count [dict get $o ratio] {
            incr group
            set letter [oshmatch::group_letter $group]
            set drain [expr {$group == 1 ? "G" : "D$group"}]
            set mine [lsearch -all -inline $lines X$letter*]
            set right [lsearch -all -inline $mine "X$letter* $drain G S *w=[oshmatch::fmt $fw] l=[oshmatch::fmt [dict get $o l]] nf=1"]
            if {[llength $mine] != $count * ($split ? 2 : 1) || [llength $right] != [llength $mine]} {
                lappend wrong "$arguments: group $letter"
            }
        }
        set dummies [llength [lsearch -all $lines XDUM*]]
        if {$dummies != 2 * [dict get $o dummies] * [dict get $o rows]} {
            lappend wrong "$arguments: $dummies dummies"
        }
    }
    set wrong
} -result {}

test netlist-ports {ports G, the outputs, S and the body} -body {
    lmap arguments {{-type n -w 1 -l 1 -ratio {2 2}} {-type p -w 1 -l 1 -ratio {2 2 4}} {-type p -w 1 -l 1 -ratio {2 4} -body source}} {
        oshmatch::mirror_ports [options {*}$arguments]
    }
} -result {{G D2 S VSUB} {G D2 D3 S VNW} {G D2 S}}

# sweep
test sweep-mirror-sets {five or more mirror sets: n 1:1, n 1:4, p 1:3 split, p 1:2:8, two rows, two with L of 1 um or more} -body {
    set sets [lmap arguments [sweep_sets] {options {*}$arguments}]
    set has {}
    foreach o $sets {
        set ratio [dict get $o ratio]
        set type [dict get $o type]
        if {$type eq "n" && $ratio eq {1 1}} {lappend has n1:1}
        if {$type eq "n" && $ratio eq {1 4}} {lappend has n1:4}
        if {$type eq "p" && $ratio eq {1 3} && [lindex [oshmatch::mirror_split $o] 2]} {lappend has p1:3}
        if {$type eq "p" && $ratio eq {1 2 8}} {lappend has p1:2:8}
        if {[dict get $o rows] == 2} {lappend has rows2}
        if {[dict get $o l] >= 1} {lappend has long}
    }
    list [expr {[llength $sets] >= 5}] [lsort -unique $has] [expr {[llength [lsearch -all $has long]] >= 2}]
} -result {1 {long n1:1 n1:4 p1:2:8 p1:3 rows2} 1}

test sweep-mirror-names {sweep_cells names every mirror set} -body {
    llength [oshmatch::sweep_cells mirror]
} -result [llength [sweep_sets]]

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
