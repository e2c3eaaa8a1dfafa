# tclsh check/geometry.tcl -role ROLE (-gds GDS [-work DIR] | -mag MAG -ext EXT)
#     [-stress NETLIST] [-checks LIST] CELL
# one line a check: PASS or FAIL with the reason; exit 1 on a failure, 2 when
# an input is missing or cannot be read
source [file join [file dirname [file dirname [file normalize [info script]]]] extract stress.tcl]

namespace eval geometry {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limit 0.01
    variable checks {centroid dummies guard_ring stress}
    variable ptap {mvpsubdiff mvpsubdiffcont psubdiff psubdiffcont}
    variable ntap {mvnsubdiff mvnsubdiffcont nsubdiff nsubdiffcont}

    # kind, body layers and ring layers of each model; a MOS ring is the tap
    # of its body, a passive device may sit in either
    variable models [dict create \
        sky130_fd_pr__nfet_g5v0d10v5 [list mos mvnmos $ptap] \
        sky130_fd_pr__pfet_g5v0d10v5 [list mos mvpmos $ntap] \
        sky130_fd_pr__res_high_po* [list res ppolyres [concat $ptap $ntap]] \
        sky130_fd_pr__cap_mim_m3_1 [list cap {mimcap mimcapcontact} [concat $ptap $ntap]]]
}

proc geometry::fail {message} {
    return -code error -errorcode GEOMETRY $message
}

proc geometry::um {value unit} {
    return [format %.3f [expr {$value * $unit}]]
}

proc geometry::at {x y unit} {
    return "([um $x $unit], [um $y $unit])"
}

proc geometry::offset {value} {
    return [format %.4f [expr {abs($value) < 5e-5 ? 0.0 : $value}]]
}

proc geometry::model {name where} {
    variable models
    dict for {pattern entry} $models {
        if {[string match $pattern $name]} {
            return $entry
        }
    }
    fail "$where: no body layer is known for $name"
}

# role file: three set lines, nothing else
proc geometry::roles {path} {
    set text [stress::read_text $path "role file"]
    set roles [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 3 || [lindex $line 0] ne "set"
                || [lindex $line 1] ni {matched terminal dummy}} {
            fail "$path:$number: garbled role line '$line'"
        }
        if {[dict exists $roles [lindex $line 1]]} {
            fail "$path:$number: [lindex $line 1] is set twice"
        }
        dict set roles [lindex $line 1] [lindex $line 2]
    }
    foreach key {matched terminal dummy} {
        if {![dict exists $roles $key]} {
            fail "$path sets no $key"
        }
    }
    set matched [dict get $roles matched]
    set terminal [dict get $roles terminal]
    if {$terminal ni {gate drain top pins}} {
        fail "$path: terminal $terminal, allowed gate, drain, top or pins"
    }
    if {[llength $matched] % 2 || [llength $matched] == 2} {
        fail "$path: matched holds [llength $matched] words, a group and its nets each, two groups or more"
    }
    if {[llength $matched] && [llength [dict get $roles dummy]] != 1} {
        fail "$path: a matched set needs one dummy net"
    }
    set seen {}
    foreach {group nets} $matched {
        if {[llength $nets] != ($terminal eq "pins" ? 2 : 1)} {
            fail "$path: group $group has nets {$nets}"
        }
        if {[dict exists $seen $group]} {
            fail "$path: group $group is named twice"
        }
        if {[dict get $roles dummy] in $nets} {
            fail "$path: group $group is on the dummy net [dict get $roles dummy]"
        }
        set key [lsort $nets]
        if {$key in [dict values $seen]} {
            fail "$path: group $group has the nets {$nets} of another group"
        }
        dict set seen $group $key
    }
    return $roles
}

# device records with their bodies and the length of a layout unit in um
proc geometry::devices {mag_path ext_path} {
    set rects [stress::mag_rects [stress::read_text $mag_path layout] $mag_path]
    set text [stress::read_text $ext_path "extraction record"]
    if {![regexp -line {^scale \d+ \d+ (\d+(?:\.\d+)?)$} $text - scale]} {
        fail "$ext_path has no scale line"
    }
    # the third number is 500000 for magic's 5 nm unit
    set unit [expr {$scale * 1e-8}]
    set records [stress::ext_devices $text $ext_path]

    # every body of the layout, each to be claimed by one record
    variable models
    set bodies [dict create]
    foreach entry [dict values $models] {
        set layers [lindex $entry 1]
        set found {}
        foreach layer $layers {
            if {[dict exists $rects $layer]} {
                lappend found {*}[dict get $rects $layer]
            }
        }
        dict set bodies $layers [stress::groups $found]
    }
    set devices {}
    set claimed [dict create]
    foreach record $records {
        set model [dict get $record model]
        lassign [model $model $ext_path] kind layers ring
        set x [dict get $record x]
        set y [dict get $record y]
        set terminals [dict get $record terminals]
        if {[llength $terminals] < ($kind eq "cap" ? 3 : 4)} {
            fail "$ext_path: the $model record at [at $x $y $unit] has [llength $terminals] terminals"
        }
        set hit ""
        set index 0
        foreach body [dict get $bodies $layers] {
            foreach member [lindex $body 2] {
                if {[stress::inside $x $y $member]} {
                    set hit $index
                    break
                }
            }
            if {$hit ne ""} {
                break
            }
            incr index
        }
        if {$hit eq ""} {
            fail "$ext_path: the $model record at [at $x $y $unit] lies on no [join $layers /] of the layout"
        }
        if {[dict exists $claimed $layers,$hit]} {
            fail "$ext_path: two records lie on the [join $layers /] at [at $x $y $unit]"
        }
        dict set claimed $layers,$hit 1
        set body [lindex [dict get $bodies $layers] $hit]
        set sum_x 0.0
        set sum_y 0.0
        foreach member [lindex $body 2] {
            lassign $member x0 y0 x1 y1
            set area [expr {($x1 - $x0) * ($y1 - $y0)}]
            set sum_x [expr {$sum_x + $area * ($x0 + $x1) / 2.0}]
            set sum_y [expr {$sum_y + $area * ($y0 + $y1) / 2.0}]
        }
        set area [lindex $body 1]
        switch $kind {
            mos {set ends [lrange $terminals 2 end]}
            res {set ends [lrange $terminals 2 3]}
            cap {set ends [lrange $terminals 1 2]}
        }
        lappend devices [dict create model $model kind $kind ring $ring box [lindex $body 0] \
            area $area cx [expr {$sum_x / $area}] cy [expr {$sum_y / $area}] \
            gate [lindex $terminals 1] ends $ends]
    }
    dict for {layers found} $bodies {
        set index 0
        foreach body $found {
            if {![dict exists $claimed $layers,$index]} {
                lassign [lindex $body 0] x0 y0
                fail "$ext_path: the [join $layers /] at [at $x0 $y0 $unit] has no device record"
            }
            incr index
        }
    }
    return [list $devices $rects $unit]
}

# group letter of every device, "" for none, and the faults found on the way
proc geometry::assign {devices roles unit} {
    set matched [dict get $roles matched]
    set terminal [dict get $roles terminal]
    set dummy [dict get $roles dummy]
    set groups [lrepeat [llength $devices] ""]
    set problems {}
    if {$terminal ne "pins"} {
        set index 0
        foreach device $devices {
            switch $terminal {
                gate {set nets [expr {[dict get $device kind] eq "mos" ? [list [dict get $device gate]] : {}}]}
                drain {set nets [expr {[dict get $device kind] eq "mos" && [dict get $device gate] ne $dummy ? [dict get $device ends] : {}}]}
                top {set nets [expr {[dict get $device kind] eq "cap" ? [list [dict get $device gate]] : {}}]}
            }
            set found [lsort -unique [lmap {group net} $matched {expr {$net in $nets ? $group : [continue]}}]]
            if {[llength $found] > 1} {
                lappend problems "the device at [at [dict get $device cx] [dict get $device cy] $unit] belongs to [join $found { and }]"
            }
            lset groups $index [lindex $found 0]
            incr index
        }
        return [list $groups $problems]
    }

    # pins: the groups are the chains of devices between two pins
    set pins [concat {*}[dict values $matched] [list $dummy]]
    set parent {}
    set on {}
    set index 0
    foreach device $devices {
        lappend parent $index
        foreach net [dict get $device ends] {
            if {$net ni $pins} {
                dict lappend on $net $index
            }
        }
        incr index
    }
    dict for {net members} $on {
        foreach member [lrange $members 1 end] {
            set a [stress::root $parent [lindex $members 0]]
            set b [stress::root $parent $member]
            if {$a != $b} {
                lset parent $a $b
            }
        }
    }
    set touched [dict create]
    set index 0
    foreach device $devices {
        set root [stress::root $parent $index]
        dict lappend touched $root {*}[lmap net [dict get $device ends] {expr {$net in $pins ? $net : [continue]}}]
        incr index
    }
    set index 0
    set named [dict create]
    foreach device $devices {
        set root [stress::root $parent $index]
        set reached [lsort -unique [dict get $touched $root]]
        if {$reached ne [list $dummy]} {
            set found [lmap {group nets} $matched {expr {[lsort $nets] eq $reached ? $group : [continue]}}]
            if {[llength $found] == 1} {
                lset groups $index [lindex $found 0]
            } elseif {![dict exists $named $root]} {
                dict set named $root 1
                lappend problems "the chain at [at [dict get $device cx] [dict get $device cy] $unit] joins {$reached}, which no group names"
            }
        }
        incr index
    }
    return [list $groups $problems]
}

proc geometry::centroid {devices groups roles unit} {
    variable limit
    lassign $groups letters problems
    set sums [dict create]
    foreach device $devices letter $letters {
        if {$letter ne ""} {
            set area [dict get $device area]
            dict lappend sums $letter [list $area [expr {$area * [dict get $device cx]}] [expr {$area * [dict get $device cy]}]]
        }
    }
    set centres {}
    foreach {letter nets} [dict get $roles matched] {
        if {![dict exists $sums $letter]} {
            lappend problems "group $letter has no device"
            continue
        }
        set area 0.0
        set x 0.0
        set y 0.0
        foreach entry [dict get $sums $letter] {
            lassign $entry a sx sy
            set area [expr {$area + $a}]
            set x [expr {$x + $sx}]
            set y [expr {$y + $sy}]
        }
        lappend centres $letter [expr {$x / $area * $unit}] [expr {$y / $area * $unit}]
    }
    if {![llength [dict get $roles matched]]} {
        return [list PASS "no matched set"]
    }
    if {[llength $problems]} {
        return [list FAIL [join $problems "; "]]
    }

    # the pair of groups furthest apart in x or in y, the one further from
    # the mean of all groups named as off
    set count [expr {[llength $centres] / 3}]
    set mean_x 0.0
    set mean_y 0.0
    foreach {letter x y} $centres {
        set mean_x [expr {$mean_x + $x / $count}]
        set mean_y [expr {$mean_y + $y / $count}]
    }
    set worst -1
    set spread_x 0.0
    set spread_y 0.0
    for {set i 0} {$i < $count} {incr i} {
        lassign [lrange $centres [expr {3 * $i}] [expr {3 * $i + 2}]] a ax ay
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lrange $centres [expr {3 * $j}] [expr {3 * $j + 2}]] b bx by
            set dx [expr {$bx - $ax}]
            set dy [expr {$by - $ay}]
            set spread_x [expr {max($spread_x, abs($dx))}]
            set spread_y [expr {max($spread_y, abs($dy))}]
            if {max(abs($dx), abs($dy)) > $worst} {
                set worst [expr {max(abs($dx), abs($dy))}]
                set named [list $a $b $dx $dy $bx $by]
            }
        }
    }
    set listed [join [lmap {letter x y} $centres {format "%s (%.3f, %.3f)" $letter $x $y}] ", "]
    if {$worst > $limit + 1e-9} {
        lassign $named a b dx dy bx by
        set ax [expr {$bx - $dx}]
        set ay [expr {$by - $dy}]
        if {max(abs($ax - $mean_x), abs($ay - $mean_y)) > max(abs($bx - $mean_x), abs($by - $mean_y)) + 1e-9} {
            lassign [list $b $a [expr {-$dx}] [expr {-$dy}] $ax $ay] a b dx dy bx by
        }
        return [list FAIL [format "centroid of %s at (%.3f, %.3f) off by %s, %s um from %s; %s um" \
            $b $bx $by [offset $dx] [offset $dy] $a $listed]]
    }
    return [list PASS [format "%s um, spread %s, %s um" $listed [offset $spread_x] [offset $spread_y]]]
}

# rows of devices, or with across x columns: taken by the middle of their
# bodies across the row, a device joins the row when it overlaps the row's
# first device by half the lower of the two, so that a tall device or a row
# drawn a little into the next does not join two rows
proc geometry::lines {devices across} {
    lassign [expr {$across eq "y" ? {1 3} : {0 2}}] low high
    set order [lsort -real -indices [lmap device $devices {
        expr {([lindex [dict get $device box] $low] + [lindex [dict get $device box] $high]) / 2.0}
    }]]
    set lines {}
    set line {}
    foreach index $order {
        set box [dict get [lindex $devices $index] box]
        set from [lindex $box $low]
        set to [lindex $box $high]
        if {[llength $line]} {
            set first [dict get [lindex $devices [lindex $line 0]] box]
            set overlap [expr {min($to, [lindex $first $high]) - max($from, [lindex $first $low])}]
            set lower [expr {min($to - $from, [lindex $first $high] - [lindex $first $low])}]
            if {2 * $overlap < $lower} {
                lappend lines $line
                set line {}
            }
        }
        lappend line $index
    }
    if {[llength $line]} {
        lappend lines $line
    }
    return $lines
}

# the two devices of a line whose bodies reach furthest to either end
proc geometry::ends {devices line across} {
    lassign [expr {$across eq "y" ? {0 2} : {1 3}}] low high
    set first [lindex $line 0]
    set last $first
    foreach index $line {
        set box [dict get [lindex $devices $index] box]
        if {[lindex $box $low] < [lindex [dict get [lindex $devices $first] box] $low]} {
            set first $index
        }
        if {[lindex $box $high] > [lindex [dict get [lindex $devices $last] box] $high]} {
            set last $index
        }
    }
    return [list $first $last]
}

# "" for a dummy, else why not
proc geometry::not_dummy {device dummy} {
    if {[dict get $device kind] eq "mos"} {
        if {[dict get $device gate] ne $dummy} {
            return "has its gate on [dict get $device gate]"
        }
        set signals [lsort -unique [lmap net [dict get $device ends] {expr {$net eq $dummy ? [continue] : $net}}]]
        if {[llength $signals] > 1} {
            return "joins [join $signals { and }] through its channel"
        }
        return ""
    }
    foreach net [dict get $device ends] {
        if {$net ne $dummy} {
            return "has a terminal on $net"
        }
    }
    return ""
}

proc geometry::dummies {devices roles unit} {
    set dummy [dict get $roles dummy]
    if {![llength $devices]} {
        return [list PASS "no device"]
    }
    if {$dummy eq ""} {
        return [list FAIL "the role file names no dummy net"]
    }
    set problems {}
    set ends 0
    set rows [lines $devices y]
    set sets [list row y $rows]
    set caps [lmap device $devices {expr {[dict get $device kind] eq "cap" ? $device : [continue]}}]
    if {[llength $caps] == [llength $devices]} {
        lappend sets column x [lines $devices x]
    }
    foreach {what across found} $sets {
        set number 0
        foreach line $found {
            incr number
            set sides [expr {$what eq "row" ? {left right} : {bottom top}}]
            foreach side $sides index [ends $devices $line $across] {
                set device [lindex $devices $index]
                set why [not_dummy $device $dummy]
                incr ends
                if {$why ne ""} {
                    lappend problems "end dummy missing at the $side of $what $number: the device at\
                        [at [dict get $device cx] [dict get $device cy] $unit] $why"
                }
            }
        }
    }
    if {[llength $problems]} {
        return [list FAIL [join $problems "; "]]
    }
    set text "[llength $rows] [expr {[llength $rows] == 1 ? "row" : "rows"}]"
    if {[llength $sets] > 3} {
        append text " and [llength [lindex $sets 5]] columns"
    }
    return [list PASS "$text, a dummy at each of $ends ends"]
}

# disjoint rectangles covering the union: bands in y with one list of x
# intervals each, equal neighbours joined
proc geometry::merge {rects} {
    set ys [lsort -integer -unique [concat {*}[lmap r $rects {list [lindex $r 1] [lindex $r 3]}]]]
    set starting [dict create]
    foreach r $rects {
        dict lappend starting [lindex $r 1] $r
    }
    set active {}
    set result {}
    set open {}
    set open_y0 ""
    foreach y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        set active [lmap r $active {expr {[lindex $r 3] > $y0 ? $r : [continue]}}]
        if {[dict exists $starting $y0]} {
            lappend active {*}[dict get $starting $y0]
        }
        set intervals {}
        foreach r [lsort -integer -index 0 $active] {
            lassign $r x0 - x1
            if {[llength $intervals] && $x0 <= [lindex $intervals end 1]} {
                lset intervals end 1 [expr {max($x1, [lindex $intervals end 1])}]
            } else {
                lappend intervals [list $x0 $x1]
            }
        }
        if {$intervals ne $open} {
            foreach interval $open {
                lappend result [list [lindex $interval 0] $open_y0 [lindex $interval 1] $y0]
            }
            set open $intervals
            set open_y0 $y0
        }
    }
    foreach interval $open {
        lappend result [list [lindex $interval 0] $open_y0 [lindex $interval 1] [lindex $ys end]]
    }
    return $result
}

# free cells of the grid that are tap on two separate sides, so that tap
# there would join two pieces of the ring: an edge neighbour on tap starts a
# run of tap around the cell, and a corner neighbour does only when an edge
# neighbour beside it is tap too
proc geometry::bridge {wall i j} {
    upvar 1 $wall tap
    set around {0 1 1 1 1 0 1 -1 0 -1 -1 -1 -1 0 -1 1}
    set ring {}
    foreach {di dj} $around {
        lappend ring [info exists tap([expr {$i + $di}],[expr {$j + $dj}])]
    }
    for {set k 1} {$k < 8} {incr k 2} {
        if {[lindex $ring $k] && ![lindex $ring [expr {$k - 1}]] && ![lindex $ring [expr {($k + 1) % 8}]]} {
            lset ring $k 0
        }
    }
    set runs 0
    for {set k 0} {$k < 8} {incr k} {
        if {[lindex $ring $k] && ![lindex $ring [expr {($k + 7) % 8}]]} {
            incr runs
        }
    }
    return [expr {$runs >= 2}]
}

# the extent between from and to of the free cells in line with cell a b,
# along x or y
proc geometry::free_run {wall edges a b along from to} {
    upvar 1 $wall tap
    set x [expr {$along eq "x"}]
    set k [expr {$x ? $a : $b}]
    set low $k
    set high $k
    while {$low > 0 && [lindex $edges [expr {$low - 1}]] >= $from
            && ![info exists tap([expr {$x ? $low - 1 : $a}],[expr {$x ? $b : $low - 1}])]} {
        incr low -1
    }
    while {$high < [llength $edges] - 2 && [lindex $edges [expr {$high + 2}]] <= $to
            && ![info exists tap([expr {$x ? $high + 1 : $a}],[expr {$x ? $b : $high + 1}])]} {
        incr high
    }
    return [list [lindex $edges $low] [lindex $edges [expr {$high + 1}]]]
}

# ring check of one tap kind over the cell box; starts holds {name box} in
# units, a box of no area being a point. Returns {name gap} for every start
# that reaches the outside, gap "" where no gap lies on the way, or {name tap}
# for a start that lies wholly on tap
proc geometry::enclosed {ring cell starts} {
    lassign $cell X0 Y0 X1 Y1
    set xs [list [expr {$X0 - 1}] [expr {$X1 + 1}]]
    set ys [list [expr {$Y0 - 1}] [expr {$Y1 + 1}]]
    foreach r [concat $ring [lmap {name box} $starts {set box}]] {
        lassign $r x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    array set wall {}
    foreach r $ring {
        lassign $r x0 y0 x1 y1
        set i1 [lsearch -sorted -real -exact $xs $x1]
        set j1 [lsearch -sorted -real -exact $ys $y1]
        for {set i [lsearch -sorted -real -exact $xs $x0]} {$i < $i1} {incr i} {
            for {set j [lsearch -sorted -real -exact $ys $y0]} {$j < $j1} {incr j} {
                set wall($i,$j) 1
            }
        }
    }

    # fill from the border, eight ways, so that two sides touching at a
    # corner leave a way through
    array set from {}
    array set steps {}
    set queue {}
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} {
                lappend queue [list $i $j]
                set from($i,$j) ""
                set steps($i,$j) 0
            }
        }
    }
    for {set k 0} {$k < [llength $queue]} {incr k} {
        lassign [lindex $queue $k] i j
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny || [info exists from($a,$b)] || [info exists wall($a,$b)]} {
                continue
            }
            set from($a,$b) [list $i $j]
            set steps($a,$b) [expr {$steps($i,$j) + 1}]
            lappend queue [list $a $b]
        }
    }

    lassign [stress::bbox $ring] RX0 RY0 RX1 RY1
    set open {}
    foreach {name box} $starts {
        lassign $box x0 y0 x1 y1
        set i0 [lsearch -sorted -real -bisect $xs $x0]
        set j0 [lsearch -sorted -real -bisect $ys $y0]
        set i1 [expr {$x1 > $x0 ? [lsearch -sorted -real -exact $xs $x1] - 1 : $i0}]
        set j1 [expr {$y1 > $y0 ? [lsearch -sorted -real -exact $ys $y1] - 1 : $j0}]
        set free 0
        set start ""
        for {set i $i0} {$i <= $i1} {incr i} {
            for {set j $j0} {$j <= $j1} {incr j} {
                if {[info exists wall($i,$j)]} {
                    continue
                }
                incr free
                if {[info exists from($i,$j)] && ($start eq "" || $steps($i,$j) < $steps([join $start ,]))} {
                    set start [list $i $j]
                }
            }
        }
        if {!$free} {
            lappend open [list $name tap]
            continue
        }
        if {$start eq ""} {
            continue
        }
        set path {}
        set cell $start
        while {$cell ne ""} {
            lappend path $cell
            set cell $from([join $cell ,])
        }

        # the gap: the outermost cell of the way, short of the border, that
        # bridges two pieces of tap, at its side that the way leaves by
        set gap ""
        for {set k [expr {[llength $path] - 2}]} {$k >= 0} {incr k -1} {
            lassign [lindex $path $k] a b
            if {[info exists wall($a,$b)] || ![bridge wall $a $b]} {
                continue
            }
            lassign [lindex $path [expr {$k + 1}]] na nb
            lassign [list [lindex $xs $a] [lindex $ys $b] [lindex $xs [expr {$a + 1}]] [lindex $ys [expr {$b + 1}]]] x0 y0 x1 y1
            set x [expr {($x0 + $x1) / 2.0}]
            set y [expr {($y0 + $y1) / 2.0}]
            set across [expr {[info exists wall([expr {$a - 1}],$b)] || [info exists wall([expr {$a + 1}],$b)]}]
            set along [expr {[info exists wall($a,[expr {$b - 1}])] || [info exists wall($a,[expr {$b + 1}])]}]
            if {$nb != $b && ($across || !$along || $na == $a)} {
                set y [expr {$nb < $b ? $y0 : $y1}]
            } elseif {$na != $a} {
                set x [expr {$na < $a ? $x0 : $x1}]
            }
            set gap [list $x $y]
            break
        }

        # no such cell, as where a whole side is gone: the middle of the free
        # cells along the side of the ring's box where the way enters it
        if {$gap eq ""} {
            set before ""
            foreach cell [lreverse $path] {
                lassign $cell a b
                if {[lindex $xs $a] >= $RX0 && [lindex $xs [expr {$a + 1}]] <= $RX1
                        && [lindex $ys $b] >= $RY0 && [lindex $ys [expr {$b + 1}]] <= $RY1} {
                    lassign $before pa pb
                    if {$pb != $b} {
                        lassign [free_run wall $xs $a $b x $RX0 $RX1] low high
                        set gap [list [expr {($low + $high) / 2.0}] [expr {$pb < $b ? $RY0 : $RY1}]]
                    } else {
                        lassign [free_run wall $ys $a $b y $RY0 $RY1] low high
                        set gap [list [expr {$pa < $a ? $RX0 : $RX1}] [expr {($low + $high) / 2.0}]]
                    }
                    break
                }
                set before $cell
            }
        }
        lappend open [list $name $gap]
    }
    return $open
}

proc geometry::guard_ring {devices rects unit} {
    variable ptap
    variable ntap
    set all [concat {*}[dict values $rects]]
    if {![llength $all]} {
        fail "the layout holds no rectangle"
    }

    # devices by the layers of their ring; a lone ring starts at its middle
    set starts [dict create]
    foreach device $devices {
        dict lappend starts [dict get $device ring] \
            "the device at [at [dict get $device cx] [dict get $device cy] $unit]" [dict get $device box]
    }
    set lone [expr {![llength $devices]}]
    if {$lone} {
        dict set starts [concat $ptap $ntap] {}
    }
    set count 0
    set problems {}
    dict for {layers found} $starts {
        set ring {}
        foreach layer $layers {
            if {[dict exists $rects $layer]} {
                lappend ring {*}[dict get $rects $layer]
            }
        }
        if {![llength $ring]} {
            lappend problems "no tap of [join $layers /] around [expr {$lone ? "the cell" : [lindex $found 0]}]"
            continue
        }
        set ring [merge $ring]
        if {$lone} {
            lassign [stress::bbox $ring] x0 y0 x1 y1
            set x [expr {($x0 + $x1) / 2.0}]
            set y [expr {($y0 + $y1) / 2.0}]
            set found [list "the middle of the ring at [at $x $y $unit]" [list $x $y $x $y]]
        }
        set open [enclosed $ring [stress::bbox $all] $found]
        set starting [expr {[llength $found] / 2}]
        incr count $starting
        set on [lmap entry $open {expr {[lindex $entry 1] eq "tap" ? [lindex $entry 0] : [continue]}}]
        set open [lmap entry $open {expr {[lindex $entry 1] eq "tap" ? [continue] : $entry}}]
        if {[llength $on]} {
            lappend problems "[lindex $on 0] lies on tap[expr {$lone ? ", so the ring encloses nothing" : " inside no ring"}]"
        }
        if {[llength $open]} {
            lassign [lindex $open 0] name gap
            set what [expr {$lone ? "the middle reaches" : "[llength $open] of $starting devices reach"}]
            if {$gap eq ""} {
                lappend problems "$name lies outside the guard ring"
            } else {
                lappend problems "guard ring open at [at {*}$gap $unit]: $what the outside, first $name"
            }
        }
    }
    if {[llength $problems]} {
        return [list FAIL [join $problems "; "]]
    }
    return [list PASS [expr {$lone ? "the lone ring is closed" : "closed around $count devices"}]]
}

# {sa, sb} of every matched finger of the annotated netlist
# {sa, sb} of every matched finger of the annotated netlist; drawn holds the
# count of each group's fingers in the layout
proc geometry::stress_rule {path roles drawn} {
    set matched [dict get $roles matched]
    set terminal [dict get $roles terminal]
    set dummy [string tolower [dict get $roles dummy]]
    if {![llength $matched]} {
        return [list PASS "no matched set"]
    }
    if {$terminal ni {gate drain}} {
        fail "$path: the stress rule needs a gate or drain role, the role file has $terminal"
    }
    set fingers {}
    foreach entry [stress::spice_lines [stress::read_text $path "annotated netlist"]] {
        lassign $entry number line
        set fields [regexp -all -inline {\S+} $line]
        set field [lsearch -nocase -regexp $fields {^sky130_fd_pr__\w*fet\w*$}]
        if {![string match -nocase "x*" $line] || $field < 0} {
            continue
        }
        if {$field != 5} {
            fail "$path:$number: garbled device line '$line'"
        }

        # spice names are not case sensitive, and magic's rc nodes end in .tN
        set nodes [lmap node [lrange $fields 1 4] {string tolower [regsub {\.[a-z]*\d+$} $node {}]}]
        set size [stress::settings [lrange $fields 6 end] "$path:$number: garbled device line '$line'"]
        if {![dict exists $size sa] || ![dict exists $size sb]} {
            fail "$path:$number: device [lindex $fields 0] has no sa or sb"
        }
        if {[lindex $nodes 1] eq $dummy} {
            continue
        }
        set nets [expr {$terminal eq "gate" ? [list [lindex $nodes 1]] : [list [lindex $nodes 0] [lindex $nodes 2]]}]
        foreach {group net} $matched {
            if {[string tolower $net] in $nets} {
                lappend fingers [list $group [lindex $fields 0] \
                    [join [lsort -real [list [format %.4f [dict get $size sa]] [format %.4f [dict get $size sb]]]] ", "]]
                break
            }
        }
    }
    foreach {group net} $matched {
        set count [llength [lsearch -all -index 0 -exact $fingers $group]]
        set expected [expr {[dict exists $drawn $group] ? [dict get $drawn $group] : 0}]
        if {$count != $expected} {
            fail "$path holds $count fingers of group $group, the layout $expected"
        }
    }
    set counts [dict create]
    foreach finger $fingers {
        dict incr counts [lindex $finger 2]
    }

    # the value most fingers share, the first of them on a tie
    set common ""
    dict for {value count} $counts {
        if {$common eq "" || $count > [dict get $counts $common]} {
            set common $value
        }
    }
    foreach finger $fingers {
        lassign $finger group name value
        if {$value ne $common} {
            return [list FAIL "finger $name of $group has sa, sb $value um against $common um of\
                [dict get $counts $common] of [llength $fingers] matched fingers"]
        }
    }
    return [list PASS "[llength $fingers] fingers of [join [dict keys [lsort -stride 2 $matched]] {, }] share sa, sb $common um"]
}

proc geometry::run {arguments} {
    variable root
    variable checks
    set options [dict create -role "" -gds "" -work "" -mag "" -ext "" -stress "" -checks $checks]
    if {[llength $arguments] % 2 != 1} {
        fail "usage: geometry.tcl -role ROLE (-gds GDS \[-work DIR\] | -mag MAG -ext EXT) \[-stress NETLIST\] \[-checks LIST\] CELL"
    }
    foreach {key value} [lrange $arguments 0 end-1] {
        if {![dict exists $options $key]} {
            fail "unknown option $key"
        }
        dict set options $key $value
    }
    set cell [lindex $arguments end]
    dict with options {}
    if {![llength ${-checks}]} {
        fail "no check named, allowed [join $checks {, }]"
    }
    foreach check ${-checks} {
        if {$check ni $checks} {
            fail "unknown check $check, allowed [join $checks {, }]"
        }
    }
    if {${-role} eq ""} {
        fail "no role file given"
    }
    set roles [roles ${-role}]

    # inputs made by magic from the GDS
    if {${-gds} ne ""} {
        if {![file isfile ${-gds}]} {
            fail "no GDS at ${-gds}"
        }
        if {![info exists ::env(PDK_ROOT)]} {
            fail "PDK_ROOT is not set"
        }
        set work [expr {${-work} eq "" ? [file join $root build geometry flat $cell] : ${-work}}]
        file mkdir $work
        file delete [file join $work ${cell}_flat.mag] [file join $work ${cell}_flat.ext]
        set ::env(GEOMETRY_GDS) [file normalize ${-gds}]
        set ::env(GEOMETRY_CELL) $cell
        set ::env(GEOMETRY_WORK) [file normalize $work]
        set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
        if {[catch {exec magic -dnull -noconsole -rcfile $rcfile [file join $root check inputs.tcl] << {} 2>@1} output]} {
            set said [lsearch -inline -glob [split $output \n] "geometry: *"]
            fail [expr {$said ne "" ? [string range $said 10 end] : "magic could not read ${-gds}"}]
        }
        set -mag [file join $work ${cell}_flat.mag]
        set -ext [file join $work ${cell}_flat.ext]
    } elseif {${-mag} eq "" || ${-ext} eq ""} {
        fail "give -gds, or -mag and -ext"
    }

    lassign [devices ${-mag} ${-ext}] devices rects unit
    set groups [assign $devices $roles $unit]
    set lines {}
    foreach check ${-checks} {
        switch $check {
            centroid {
                set result [centroid $devices $groups $roles $unit]
            }
            dummies {
                set result [dummies $devices $roles $unit]
            }
            guard_ring {
                set result [guard_ring $devices $rects $unit]
            }
            stress {
                if {![llength [lmap d $devices {expr {[dict get $d kind] eq "mos" ? 1 : [continue]}}]]} {
                    continue
                }
                if {${-stress} eq ""} {
                    fail "a MOS cell needs its annotated netlist (-stress)"
                }
                set drawn [dict create]
                foreach device $devices letter [lindex $groups 0] {
                    if {$letter ne "" && [dict get $device kind] eq "mos"} {
                        dict incr drawn $letter
                    }
                }
                set result [stress_rule ${-stress} $roles $drawn]
            }
        }
        lappend lines "[lindex $result 0] $check $cell: [lindex $result 1]"
    }
    if {![llength $lines]} {
        fail "the cell holds no MOS device, so no check of {${-checks}} applies"
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {geometry::run $argv} lines]} {
        regsub {^stress: } $lines {} lines
        puts "geometry: [lindex $argv end]: [lindex [split $lines \n] 0]"
        exit 2
    }
    puts [join $lines \n]
    exit [expr {[llength [lsearch -all -glob $lines "FAIL *"]] ? 1 : 0}]
}
