package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
testConstraint knownBug [expr {"knownBug" in [configure -constraints]}]

set cases [file join [file dirname [file normalize [info script]]] cases]
source [file join $cases .. .. gen load.tcl]

# a refusal is one line naming the option and, when a range is expected,
# stating it after "allowed". a call that slipped past its checks dies on the
# first magic:: command instead, and the matcher never accepts that.
proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "accepted: $message"
}

proc match_refusal {expected actual} {
    lassign $expected option range
    if {[string match "accepted: *" $actual] || [string match "invalid command name*" $actual]} {
        return 0
    }
    if {[string first \n $actual] >= 0} {
        return 0
    }
    set words [lmap word [split $actual] {string trimright $word ,}]
    if {$option ni $words} {
        return 0
    }
    if {$range ne "" && [string first "allowed $range" $actual] < 0} {
        return 0
    }
    return 1
}
customMatch refusal match_refusal

array set allowed {
    pair.w       {0.42 um or more on the 5 nm grid}
    pair.l       {0.5 um or more on the 5 nm grid}
    pair.fingers {an even number of 2 or more}
    pair.dummies {a whole number of 1 or more}
    pair.type    {n, p}
    pair.pattern {abba, cc2d}
    pair.body.n  {ring}
    pair.body.p  {ring, source}
    pair.options {-type, -w, -l, -fingers, -pattern, -dummies, -body}
    ring.w       {0.84 um or more on the 5 nm grid}
    ring.h       {0.84 um or more on the 5 nm grid}
    ring.width   {0.41 um or more on the 5 nm grid}
    ring.pitch   {0.34 um or more on the 5 nm grid}
    ring.type    {ptap, nwell}
    ring.options {-type, -w, -h, -width, -pitch}
}

test plain-no-magic {no magic commands exist in plain tclsh, so none are stubbed} -body {
    list [namespace exists ::magic] [llength [info commands ::magic::*]]
} -result {0 0}

test matcher-rejects-drawing {a call that reached drawing is not a refusal} -body {
    match_refusal {-w {}} {invalid command name "magic::units"}
} -result 0

test matcher-rejects-two-lines {a refusal of two lines is not accepted} -body {
    match_refusal {-w {}} "pair: -w 0 is out of range\nallowed 0.42"
} -result 0

foreach {label arguments option range} {
    w-negative       {-type n -w -1 -l 0.5}                  -w       pair.w
    w-zero           {-type n -w 0 -l 0.5}                   -w       pair.w
    w-off-grid       {-type n -w 1.0025 -l 0.5}              -w       pair.w
    w-below-minimum  {-type n -w 0.415 -l 0.5}               -w       pair.w
    w-text           {-type n -w wide -l 0.5}                -w       pair.w
    l-negative       {-type n -w 1 -l -0.5}                  -l       pair.l
    l-zero           {-type n -w 1 -l 0}                     -l       pair.l
    l-off-grid       {-type n -w 1 -l 1.0025}                -l       pair.l
    l-below-minimum  {-type n -w 1 -l 0.45}                  -l       pair.l
    l-just-below     {-type n -w 1 -l 0.495}                 -l       pair.l
    l-text           {-type n -w 1 -l long}                  -l       pair.l
    fingers-odd      {-type n -w 1 -l 0.5 -fingers 3}        -fingers pair.fingers
    fingers-zero     {-type n -w 1 -l 0.5 -fingers 0}        -fingers pair.fingers
    fingers-negative {-type n -w 1 -l 0.5 -fingers -2}       -fingers pair.fingers
    fingers-fraction {-type n -w 1 -l 0.5 -fingers 2.0}      -fingers pair.fingers
    fingers-text     {-type n -w 1 -l 0.5 -fingers two}      -fingers pair.fingers
    dummies-zero     {-type n -w 1 -l 0.5 -dummies 0}        -dummies pair.dummies
    dummies-text     {-type n -w 1 -l 0.5 -dummies one}      -dummies pair.dummies
    pattern-unknown  {-type n -w 1 -l 0.5 -pattern abab}     -pattern pair.pattern
    cc2d-odd         {-pattern cc2d -type n -w 1 -l 0.5 -fingers 3}   -fingers pair.fingers
    cc2d-one         {-pattern cc2d -type n -w 1 -l 0.5 -fingers 1}   -fingers pair.fingers
    cc2d-zero        {-pattern cc2d -type n -w 1 -l 0.5 -fingers 0}   -fingers pair.fingers
    cc2d-w-zero      {-pattern cc2d -type n -w 0 -l 0.5}              -w       pair.w
    cc2d-w-negative  {-pattern cc2d -type p -w -2 -l 0.5}             -w       pair.w
    cc2d-w-off-grid  {-pattern cc2d -type n -w 1.0025 -l 0.5}         -w       pair.w
    cc2d-l-zero      {-pattern cc2d -type n -w 1 -l 0}                -l       pair.l
    cc2d-l-negative  {-pattern cc2d -type n -w 1 -l -1}               -l       pair.l
    cc2d-l-off-grid  {-pattern cc2d -type p -w 1 -l 1.0025}           -l       pair.l
    cc2d-unknown     {-pattern cc2d -type n -w 1 -l 0.5 -rows 2}      -rows    pair.options
    cc2d-case        {-pattern CC2D -type n -w 1 -l 0.5}              -pattern pair.pattern
    type-nokit       {-type nokit -w 1 -l 0.5}               -type    pair.type
    body-source-n    {-type n -w 1 -l 0.5 -body source}      -body    pair.body.n
    body-unknown-p   {-type p -w 1 -l 0.5 -body bogus}       -body    pair.body.p
    option-unknown   {-type n -w 1 -l 0.5 -bogus 1}          -bogus   pair.options
    option-no-dash   {-type n -w 1 -l 0.5 bogus 1}           bogus    pair.options
    option-of-ring   {-type n -w 1 -l 0.5 -h 2}              -h       pair.options
} {
    test pair-refuses-$label "pair refuses $arguments" \
        -body [list refusal [list oshmatch::pair {*}$arguments]] \
        -match refusal -result [list $option $allowed($range)]
}

foreach {label arguments option range} {
    w-negative       {-type ptap -w -1 -h 2}                 -w       ring.w
    w-zero           {-type ptap -w 0 -h 2}                  -w       ring.w
    w-off-grid       {-type ptap -w 2.0025 -h 2}             -w       ring.w
    w-just-below     {-type ptap -w 0.835 -h 2}              -w       ring.w
    w-text           {-type ptap -w wide -h 2}               -w       ring.w
    h-negative       {-type nwell -w 2 -h -2}                -h       ring.h
    h-zero           {-type nwell -w 2 -h 0}                 -h       ring.h
    h-off-grid       {-type nwell -w 2 -h 1.0025}            -h       ring.h
    width-negative   {-type ptap -w 2 -h 2 -width -0.41}     -width   ring.width
    width-zero       {-type ptap -w 2 -h 2 -width 0}         -width   ring.width
    width-off-grid   {-type ptap -w 2 -h 2 -width 1.0025}    -width   ring.width
    width-just-below {-type ptap -w 2 -h 2 -width 0.405}     -width   ring.width
    width-text       {-type ptap -w 2 -h 2 -width thick}     -width   ring.width
    pitch-negative   {-type nwell -w 2 -h 2 -pitch -0.34}    -pitch   ring.pitch
    pitch-zero       {-type nwell -w 2 -h 2 -pitch 0}        -pitch   ring.pitch
    pitch-off-grid   {-type nwell -w 2 -h 2 -pitch 0.3425}   -pitch   ring.pitch
    pitch-just-below {-type nwell -w 2 -h 2 -pitch 0.335}    -pitch   ring.pitch
    type-nokit       {-type nokit -w 2 -h 2}                 -type    ring.type
    option-unknown   {-type ptap -w 2 -h 2 -bogus 1}         -bogus   ring.options
    option-of-pair   {-type ptap -w 2 -h 2 -fingers 2}       -fingers ring.options
} {
    test ring-refuses-$label "ring refuses $arguments" \
        -body [list refusal [list oshmatch::ring {*}$arguments]] \
        -match refusal -result [list $option $allowed($range)]
}

# missing values: the message names the option, then its range
foreach {label generator arguments option range} {
    pair-missing-type  pair {-w 1 -l 0.5}                    -type  pair.type
    pair-missing-l     pair {-type n -w 1}                   -l     pair.l
    pair-no-value      pair {-type n -w 1 -l}                -l     pair.l
    pair-empty-value   pair {-type n -w {} -l 0.5}           -w     pair.w
    ring-missing-h     ring {-type ptap -w 2}                -h     ring.h
    ring-no-value      ring {-type ptap -w 2 -h 2 -pitch}    -pitch ring.pitch
} {
    test $label-names "$generator $arguments names $option" \
        -body [list refusal [list oshmatch::$generator {*}$arguments]] \
        -match refusal -result [list $option {}]
    test $label-range "$generator $arguments states the range of $option" \
        \
        -body [list refusal [list oshmatch::$generator {*}$arguments]] \
        -match refusal -result [list $option $allowed($range)]
}

test pair-no-value-inside {a value left out before the last option is blamed on its option} -body {
    refusal {oshmatch::pair -type n -w -l 0.5}
} -match refusal -result [list -w $allowed(pair.w)]

# these pass [string is double] but break the grid check
foreach {label generator arguments option range} {
    pair-w-nan    pair {-type n -w NaN -l 0.5}              -w     pair.w
    pair-w-inf    pair {-type n -w Inf -l 0.5}              -w     pair.w
    pair-l-huge   pair {-type n -w 1 -l 1e400}              -l     pair.l
    ring-width-inf ring {-type ptap -w 2 -h 2 -width Inf}   -width ring.width
} {
    test $label "$generator refuses $arguments" \
        -body [list refusal [list oshmatch::$generator {*}$arguments]] \
        -match refusal -result [list $option $allowed($range)]
}

# accepted values
proc check_pair {args} {
    oshmatch::pair_check pair [oshmatch::options pair [oshmatch::pair_defaults] $args]
}

foreach {label arguments} {
    limits         {-type n -w 0.42 -l 0.5 -fingers 2 -dummies 1}
    just-inside    {-type n -w 0.425 -l 0.505}
    l-above-limit  {-type p -w 1 -l 0.5 -fingers 4 -dummies 3}
    w-on-grid      {-type n -w 1.005 -l 2}
    body-source-p  {-type p -w 1 -l 0.5 -body source}
    body-ring-p    {-type p -w 1 -l 0.5 -body ring}
    pattern-abba   {-type n -w 1 -l 0.5 -pattern abba}
    pattern-cc2d   {-type n -w 1 -l 0.5 -pattern cc2d -fingers 2}
    cc2d-six       {-type p -w 1 -l 0.5 -pattern cc2d -fingers 6 -body source}
} {
    test pair-check-accepts-$label "pair_check accepts $arguments" \
        -body [list check_pair {*}$arguments] -result {}
}

foreach {label arguments} {
    limits-ptap    {ring ptap 0.41 0.34}
    limits-nwell   {ring nwell 0.41 0.34}
    just-inside    {ring ptap 0.415 0.345}
} {
    test check-guard-accepts-$label "check_guard accepts $arguments" \
        -body [list oshmatch::check_guard {*}$arguments] -result {}
}

test check-guard-defaults {the default ring width and pitch pass check_guard} -body {
    oshmatch::check_guard ring nwell $oshmatch::ring_width $oshmatch::ring_pitch
} -result {}

# with every check passed the call gets as far as magic
foreach {label generator arguments} {
    pair-limits pair {-type n -w 0.42 -l 0.5 -fingers 2}
    pair-p      pair {-type p -w 1 -l 0.5 -body source}
    ring-limits ring {-type ptap -w 0.84 -h 0.84 -width 0.41 -pitch 0.34}
    ring-nwell  ring {-type nwell -w 2 -h 2}
} {
    test reaches-drawing-$label "$generator $arguments passes its checks" \
        -body [list refusal [list oshmatch::$generator {*}$arguments]] \
        -match glob -result {invalid command name "magic::*"}
}

# [string is integer] takes " 4", 0x4 and 010 (octal 8), but the cell name
# copies the text as given
test pair-name-fingers-spelling {an accepted finger count is named by its value} -body {
    set wrong {}
    foreach spelling [list " 4" 0x4 010] {
        set o [oshmatch::options pair [oshmatch::pair_defaults] [list -type n -w 1 -l 0.5 -fingers $spelling]]
        if {[catch {oshmatch::pair_check pair $o}]} {
            continue
        }
        set count [expr {[llength [oshmatch::pair_plan $o]] - 2}]
        if {[oshmatch::pair_name $o] ne "pair_abba_n_w1_l0p5_f$count"} {
            lappend wrong [list $spelling [oshmatch::pair_name $o]]
        }
    }
    set wrong
} -result {}

# plan
proc plan {args} {
    return [oshmatch::pair_plan [oshmatch::options pair [oshmatch::pair_defaults] $args]]
}

test plan-fingers-2 {two fingers per device: dummy island, DA A S B DB, its mirror, dummy island} -body {
    plan -type n -w 1 -l 0.5 -fingers 2
} -result {{VSUB {VSUB VSUB}} {{GA GB} {DA S DB}} {{GB GA} {DB S DA}} {VSUB {VSUB VSUB}}}

test plan-fingers-4 {four fingers per device: the island pair repeated} -body {
    plan -type n -w 1 -l 0.5 -fingers 4
} -result {{VSUB {VSUB VSUB}} {{GA GB} {DA S DB}} {{GB GA} {DB S DA}} {{GA GB} {DA S DB}} {{GB GA} {DB S DA}} {VSUB {VSUB VSUB}}}

test plan-dummies-2 {two dummies on each end island} -body {
    plan -type n -w 1 -l 0.5 -fingers 2 -dummies 2
} -result {{{VSUB VSUB} {VSUB VSUB VSUB}} {{GA GB} {DA S DB}} {{GB GA} {DB S DA}} {{VSUB VSUB} {VSUB VSUB VSUB}}}

test plan-body-source {dummies of a p pair tied to its source} -body {
    plan -type p -w 1 -l 0.5 -fingers 2 -body source
} -result {{S {S S}} {{GA GB} {DA S DB}} {{GB GA} {DB S DA}} {S {S S}}}

test plan-body-ring-p {dummies of a p pair tied to the well} -body {
    plan -type p -w 1 -l 0.5 -fingers 2
} -result {{VNW {VNW VNW}} {{GA GB} {DA S DB}} {{GB GA} {DB S DA}} {VNW {VNW VNW}}}

test plan-every-finger {every island holds one A and one B about one source, A and B share a centroid} -body {
    set wrong {}
    foreach fingers {2 4 6 8} {
        foreach dummies {1 2 3} {
            set islands [plan -type n -w 1 -l 0.5 -fingers $fingers -dummies $dummies]
            set case "f$fingers d$dummies"
            if {[llength $islands] != $fingers + 2} {
                lappend wrong "$case: [llength $islands] islands"
                continue
            }
            foreach end [list [lindex $islands 0] [lindex $islands end]] {
                lassign $end gates strips
                if {[llength $gates] != $dummies || [lsort -unique [concat $gates $strips]] ne "VSUB"} {
                    lappend wrong "$case: end island $end"
                }
            }
            set row {}
            foreach island [lrange $islands 1 end-1] {
                lassign $island gates strips
                lappend row {*}$gates
                if {[lsort $gates] ne {GA GB} || [lindex $strips 1] ne "S"
                    || [lindex $strips 0] ne "D[string index [lindex $gates 0] 1]"
                    || [lindex $strips 2] ne "D[string index [lindex $gates 1] 1]"} {
                    lappend wrong "$case: island $island"
                }
            }
            set centre {}
            foreach device {GA GB} {
                set places [lsearch -all -exact $row $device]
                lappend centre [expr {[tcl::mathop::+ {*}$places] / double([llength $places])}]
            }
            if {[lindex $centre 0] != [lindex $centre 1]} {
                lappend wrong "$case: centroids $centre"
            }
        }
    }
    set wrong
} -result {}

# cc2d rows, lowest first
proc rows {args} {
    return [oshmatch::pair_rows [oshmatch::options pair [oshmatch::pair_defaults] $args]]
}

test rows-cc2d-2 {two fingers a device: AB over BA} -body {
    rows -pattern cc2d -type n -w 1 -l 0.5 -fingers 2
} -result {{{VSUB {VSUB VSUB}} {{GA GB} {DA S DB}} {VSUB {VSUB VSUB}}} {{VSUB {VSUB VSUB}} {{GB GA} {DB S DA}} {VSUB {VSUB VSUB}}}}

test rows-cc2d-4 {four fingers a device: ABBA over BAAB} -body {
    rows -pattern cc2d -type n -w 1 -l 0.5 -fingers 4
} -result {{{VSUB {VSUB VSUB}} {{GA GB} {DA S DB}} {{GB GA} {DB S DA}} {VSUB {VSUB VSUB}}} {{VSUB {VSUB VSUB}} {{GB GA} {DB S DA}} {{GA GB} {DA S DB}} {VSUB {VSUB VSUB}}}}

test rows-abba {an abba pair is one row, its plan} -body {
    set o [oshmatch::options pair [oshmatch::pair_defaults] {-type n -w 1 -l 0.5 -fingers 4}]
    expr {[oshmatch::pair_rows $o] eq [list [oshmatch::pair_plan $o]]}
} -result 1

# the drawn positions of every gate of a sweep pair: A and B on one centroid
# in x and y, one {sa sb} for every finger, and as many fingers of each device
# with its drain on the left as on the right
proc centroid {gates net axis} {
    set values [lmap gate $gates {if {[lindex $gate 0] ne $net} continue; lindex $gate $axis}]
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

test gates-sweep-centroids {A and B share a centroid in x and y in every sweep pair} -body {
    set wrong {}
    foreach {generator arguments} $oshmatch::sweep {
        if {$generator ne "pair"} continue
        set gates [oshmatch::pair_gates [oshmatch::options pair [oshmatch::pair_defaults] $arguments]]
        foreach axis {1 2} {
            set a [centroid $gates GA $axis]
            set b [centroid $gates GB $axis]
            if {abs($a - $b) > 1e-9} {
                lappend wrong "$arguments: axis $axis A $a B $b"
            }
        }
    }
    set wrong
} -result {}

test gates-sweep-stress {every finger of A and B has one {sa sb} in every sweep pair} -body {
    set wrong {}
    foreach {generator arguments} $oshmatch::sweep {
        if {$generator ne "pair"} continue
        set o [oshmatch::options pair [oshmatch::pair_defaults] $arguments]
        set found {}
        foreach gate [oshmatch::pair_gates $o] {
            lassign $gate net x y sa sb
            if {$net in {GA GB}} {
                lappend found [format "%.4f %.4f" $sa $sb]
            }
        }
        set l [dict get $o l]
        set expected [format "%.4f %.4f" 0.285 [expr {$l + 0.565}]]
        set sorted [lsort -unique [lmap pair $found {lsort -real $pair}]]
        if {[llength $found] != 2 * [dict get $o fingers] || $sorted ne [list $expected]} {
            lappend wrong "$arguments: [llength $found] fingers, $sorted"
        }
    }
    set wrong
} -result {}

test gates-cc2d-rows {a cc2d pair holds half of each device in each row} -body {
    set wrong {}
    foreach fingers {2 4 6 10 20} {
        set o [oshmatch::options pair [oshmatch::pair_defaults] [list -pattern cc2d -type n -w 1 -l 0.5 -fingers $fingers]]
        set rows [lsort -real -unique [lmap gate [oshmatch::pair_gates $o] {lindex $gate 2}]]
        foreach y $rows {
            foreach net {GA GB} {
                set count [llength [lmap gate [oshmatch::pair_gates $o] {
                    if {[lindex $gate 0] ne $net || [lindex $gate 2] != $y} continue; set gate}]]
                if {$count != $fingers / 2} {
                    lappend wrong "f$fingers row $y $net: $count"
                }
            }
        }
        if {[llength $rows] != 2} {
            lappend wrong "f$fingers: [llength $rows] rows"
        }
    }
    set wrong
} -result {}

test plan-sweep-directions {each device has as many drains left of its gate as right} -body {
    set wrong {}
    foreach {generator arguments} $oshmatch::sweep {
        if {$generator ne "pair"} continue
        set o [oshmatch::options pair [oshmatch::pair_defaults] $arguments]
        array unset left
        array set left {GA 0 GB 0}
        array unset right
        array set right {GA 0 GB 0}
        foreach island [concat {*}[oshmatch::pair_rows $o]] {
            lassign $island gates strips
            foreach gate $gates before [lrange $strips 0 end-1] {
                if {$gate ni {GA GB}} continue
                if {$before eq "D[string index $gate 1]"} {
                    incr left($gate)
                } else {
                    incr right($gate)
                }
            }
        }
        foreach gate {GA GB} {
            if {$left($gate) != $right($gate)} {
                lappend wrong "$arguments: $gate $left($gate) left, $right($gate) right"
            }
        }
    }
    set wrong
} -result {}

test gates-cc2d-frame {the rows and buses of a cc2d pair are ordered bottom to top} -body {
    set frame [oshmatch::pair_cc2d_frame [oshmatch::options pair [oshmatch::pair_defaults] {-pattern cc2d -type n -w 1 -l 0.5}]]
    lassign [dict get $frame rows] lower upper
    set order [list [dict get $frame inner] \
        [dict get $frame gates_low GB] [dict get $frame gates_low GA] $lower \
        [dict get $frame drains_low DA] [dict get $frame drains_low DB] \
        [dict get $frame drains_high DA] [dict get $frame drains_high DB] $upper \
        [dict get $frame gates_high GB] [dict get $frame gates_high GA]]
    set flat [concat {*}$order]
    set inner [dict get $frame inner]
    set middle [lrange $flat 2 end]
    list [expr {[lsort -real $middle] eq $middle}] [expr {[lindex $inner 0] < [lindex $middle 0] && [lindex $inner 1] > [lindex $middle end]}]
} -result {1 1}

test straps-cc2d {DA and DB, and GA and GB, have mirrored strap columns} -body {
    set straps [oshmatch::pair_cc2d_straps 0 10]
    list [expr {[lindex [dict get $straps DA] 0] + [lindex [dict get $straps DB] 1]}] \
        [expr {[lindex [dict get $straps DB] 0] + [lindex [dict get $straps DA] 1]}] \
        [expr {[lindex [dict get $straps GA] 0] + [lindex [dict get $straps GB] 0]}]
} -result {10.0 10.0 10.0}

# reference netlist
test netlist-pair-small {netlist of pair_abba_n_w1_l0p5_f2 matches the hand-written deck} -body {
    set o [oshmatch::options pair [oshmatch::pair_defaults] {-type n -w 1 -l 0.5 -fingers 2}]
    set channel [open [file join $cases pair_abba_n_w1_l0p5_f2.spice]]
    set expected [read $channel]
    close $channel
    set name [oshmatch::pair_name $o]
    list $name [expr {[oshmatch::netlist_pair $name $o] eq $expected}]
} -result {pair_abba_n_w1_l0p5_f2 1}

test netlist-pair-devices {one device line per finger, the right model and size} -body {
    set wrong {}
    foreach {type body model} {n ring nfet p ring pfet p source pfet} {
        set o [oshmatch::options pair [oshmatch::pair_defaults] [list -type $type -w 4 -l 2 -fingers 4 -body $body]]
        set gates [concat {*}[lmap island [oshmatch::pair_plan $o] {lindex $island 0}]]
        set lines [lsearch -all -inline [split [oshmatch::netlist_pair cell $o] \n] X*]
        if {[llength $lines] != [llength $gates]} {
            lappend wrong "$type $body: [llength $lines] devices"
        }
        foreach line $lines {
            if {![string match "* sky130_fd_pr__${model}_g5v0d10v5 w=4 l=2 nf=1" $line]} {
                lappend wrong $line
            }
        }
    }
    set wrong
} -result {}

test netlist-cc2d-devices {a cc2d netlist holds every finger and the dummies of both rows} -body {
    set o [oshmatch::options pair [oshmatch::pair_defaults] {-pattern cc2d -type n -w 1 -l 0.5 -fingers 4 -dummies 2}]
    set lines [lsearch -all -inline [split [oshmatch::netlist_pair cell $o] \n] X*]
    list [llength [lsearch -all $lines XA*]] [llength [lsearch -all $lines XB*]] [llength [lsearch -all $lines XD*]]
} -result {4 4 8}

test netlist-ring {a ring netlist holds only its port} -body {
    lrange [split [oshmatch::netlist_ring ring_ptap_2x2 VSUB] \n] 1 end
} -result {{.subckt ring_ptap_2x2 VSUB} {.ends ring_ptap_2x2} {}}

# sweep
proc sweep_count {generator {key ""}} {
    set values {}
    foreach {kind arguments} $oshmatch::sweep {
        if {$kind eq $generator} {
            lappend values [expr {$key eq "" ? 1 : [dict get $arguments $key]}]
        }
    }
    return $values
}

test sweep-generators {the sweep holds pair, mirror, resarray, caparray and ring} -body {
    lsort -unique [dict keys $oshmatch::sweep]
} -result {caparray mirror pair resarray ring}

test sweep-size {at least four parameter sets per generator} -body {
    list [expr {[llength [sweep_count pair]] >= 4}] [expr {[llength [sweep_count ring]] >= 4}]
} -result {1 1}

test sweep-pair-types {both device types of pair} -body {
    lsort -unique [sweep_count pair -type]
} -result {n p}

test sweep-cc2d {cc2d sets of both types, the smallest, a source-tied well, two dummies} -body {
    set sets [lmap {kind arguments} $oshmatch::sweep {
        if {$kind ne "pair" || ![dict exists $arguments -pattern] || [dict get $arguments -pattern] ne "cc2d"} continue
        oshmatch::options pair [oshmatch::pair_defaults] $arguments
    }]
    list [expr {[llength $sets] >= 4}] [lsort -unique [lmap o $sets {dict get $o type}]] \
        [llength [lmap o $sets {if {[dict get $o fingers] == 2 && [dict get $o w] == 0.42 && [dict get $o l] == 0.5} {set o} else continue}]] \
        [llength [lmap o $sets {if {[dict get $o body] eq "source"} {set o} else continue}]] \
        [llength [lmap o $sets {if {[dict get $o dummies] == 2} {set o} else continue}]]
} -result {1 {n p} 1 1 1}

test sweep-ring-types {both ring types} -body {
    lsort -unique [sweep_count ring -type]
} -result {nwell ptap}

test sweep-names-unique {every cell name in the sweep is unique} -body {
    set names [oshmatch::sweep_cells]
    list [llength $names] [expr {[llength [lsort -unique $names]] == [llength $names]}]
} -result [list [expr {[llength $oshmatch::sweep] / 2}] 1]

test sweep-cells-by-generator {sweep_cells picks one generator} -body {
    set wrong {}
    foreach generator {pair mirror resarray ring} {
        foreach name [oshmatch::sweep_cells $generator] {
            if {![string match ${generator}_* $name]} {
                lappend wrong $name
            }
        }
    }
    set wrong
} -result {}

test sweep-passes-checks {every parameter set of the sweep gets as far as magic} -body {
    set wrong {}
    foreach {generator arguments} $oshmatch::sweep {
        set message [refusal [list oshmatch::$generator {*}$arguments]]
        if {![string match {invalid command name "magic::*"} $message]} {
            lappend wrong "$generator $arguments: $message"
        }
    }
    set wrong
} -result {}

# contact cuts
proc grid_steps {value} {
    return [expr {$value / 0.005}]
}

proc cut_problems {a b cut pitch} {
    set centres [oshmatch::cut_centres $a $b $cut $pitch]
    set problems {}
    foreach x $centres {
        if {abs([grid_steps $x] - round([grid_steps $x])) > 1e-6} {
            lappend problems "off grid $x"
        }
    }
    for {set k 1} {$k < [llength $centres]} {incr k} {
        if {abs([lindex $centres $k] - [lindex $centres $k-1] - $pitch) > 1e-9} {
            lappend problems "pitch [lindex $centres $k-1] [lindex $centres $k]"
        }
    }
    if {[llength $centres]} {
        if {[lindex $centres 0] - $cut / 2.0 < $a - 1e-9 || [lindex $centres end] + $cut / 2.0 > $b + 1e-9} {
            lappend problems "outside \[$a, $b\]: $centres"
        }
    }
    return $problems
}

test cut-centres-sweep {cuts on the grid, at the pitch, inside their span} -body {
    set wrong {}
    foreach pitch {0.34 0.345 0.35 0.5} {
        for {set start -20} {$start <= 20} {incr start 3} {
            for {set length 0} {$length <= 600} {incr length} {
                set a [expr {$start * 0.005}]
                set b [expr {$a + $length * 0.005}]
                foreach problem [cut_problems $a $b 0.17 $pitch] {
                    lappend wrong "$a $b $pitch: $problem"
                }
            }
        }
    }
    lrange $wrong 0 4
} -result {}

test cut-centres-fill {as many cuts as fit} -body {
    set wrong {}
    foreach pitch {0.34 0.345 0.5} {
        for {set length 34} {$length <= 600} {incr length 7} {
            set span [expr {$length * 0.005}]
            set fit [expr {int(floor(($span - 0.17) / $pitch + 1e-9)) + 1}]
            set count [llength [oshmatch::cut_centres 0 $span 0.17 $pitch]]
            if {$count != $fit} {
                lappend wrong "$span $pitch: $count of $fit"
            }
        }
    }
    set wrong
} -result {}

test cut-centres-one {a span of one cut holds it centred} -body {
    oshmatch::cut_centres 1 1.17 0.17 0.34
} -result 1.085

test cut-centres-none {a span under one cut holds none} -body {
    oshmatch::cut_centres 0 0.165 0.17 0.34
} -result {}

# half grid bounds reach cut_centres from the vertical sides of a ring of odd
# width, here ring -type ptap -w 2 -h 0.985 -width 0.415
test cut-centres-half-grid {cuts stay inside a span that starts on the half grid} -body {
    cut_problems 0.0675 0.9175 0.17 0.34
} -result {}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
