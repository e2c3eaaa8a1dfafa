# unit res_high_po array: elements side by side in rows, groups centred on
# the middle of every row, dummies at both row ends, series links on metal2
# tracks above and below the rows

namespace eval oshmatch {
    variable res_widths {0.69 1.41 2.85 5.73}
    # magic reports the body and 0.08 um into each head as the kit's l
    variable res_head_extra 0.16
    variable res_gap 0.6
    variable track_width 1.6
    variable track_space 0.3
    # the shortest l draws a body of 0.35 um, the least that magic's
    # poly.1a check takes in either direction; room to the tap ring, where
    # poly.9 asks 0.48
    variable res_min_l 0.51
    variable res_clear 0.6
    # vias and contacts stand this far inside their metal, a pin or a tap
    # stub runs on past its head to hold the label, and the mcon of a head
    # fills a band this deep along its outer end
    variable res_inset 0.06
    variable res_stub 0.6
    variable res_contact 0.5
}

# 0 to count - 1
proc oshmatch::indices {count} {
    set list {}
    for {set k 0} {$k < $count} {incr k} {
        lappend list $k
    }
    return $list
}

proc oshmatch::resarray_defaults {} {
    return [dict create width "" l "" groups "" wiring separate half 0 rows 1 dummies 1]
}

# the poly contact head: the licon slot and li around it
proc oshmatch::res_head {} {
    return [expr {[rule licon.1c] + 2 * [rule li.5]}]
}

proc oshmatch::resarray_check {caller o} {
    variable res_widths
    dict with o {}
    if {![number $width] || [lsearch -exact [lmap w $res_widths {expr {abs($w - $width) < 1e-9}}] 1] < 0} {
        error "$caller: -width [shown $width], allowed [join $res_widths {, }]"
    }
    need_size $caller l $l $::oshmatch::res_min_l
    need_counts $caller groups $groups
    need_choice $caller wiring $wiring {separate chain}
    need_choice $caller half $half {0 1}
    need_count $caller rows $rows 1
    need_count $caller dummies $dummies 1
    if {$half} {
        set least [expr {2 * $::oshmatch::res_min_l}]
        if {$l < $least - 1e-9 || ![on_grid [expr {$l / 2.0}]]} {
            error "$caller: -l $l cannot be split into two half-units, allowed [fmt $least] um or more on the [fmt [expr {2000 * [rule grid]}]] nm grid"
        }
    }

    # every row holds the same count of each group, with one odd count at most
    set fits {}
    foreach r {1 2} {
        if {[resarray_fits $o $r] eq ""} {
            lappend fits $r
        }
    }
    set why [resarray_fits $o $rows]
    if {$why eq ""} {
        return
    }
    if {$rows == 1 && !$half} {
        error "$caller: -half 0 $why, allowed 1"
    }
    error "$caller: -rows $rows $why, allowed [expr {[llength $fits] ? [join $fits {, }] : "none with -half $half"}]"
}

# why a count of rows cannot hold the groups, or nothing
proc oshmatch::resarray_fits {o count} {
    set groups [dict get $o groups]
    set half [dict get $o half]
    if {$count > 2} {
        return "is more than two rows, whose links would cross"
    }
    set odd 0
    foreach units $groups {
        set elements [expr {$units * ($half ? 2 : 1)}]
        if {$elements % $count} {
            return "cannot share every group of -groups {$groups} equally"
        }
        incr odd [expr {($elements / $count) % 2}]
    }
    if {$odd > 1} {
        return "leaves $odd groups of -groups {$groups} with an odd count in a row, which cannot share its middle"
    }
    if {$odd && $count == 2 && [dict get $o wiring] eq "chain"} {
        return "leaves an odd count in a row, so a chain cannot pass between the rows"
    }
    return ""
}

proc oshmatch::resarray_name {o} {
    dict with o {}
    set name resarray_w[tag $width]_l[tag $l]_
    set group 0
    foreach count $groups {
        incr group
        append name [string tolower [group_letter $group]]$count
    }
    if {$wiring eq "chain"} {
        append name _chain
    }
    if {$half} {
        append name _half
    }
    if {$rows != 1} {
        append name _rows$rows
    }
    if {$dummies != 1} {
        append name _d$dummies
    }
    return $name
}

proc oshmatch::res_model {o} {
    return sky130_fd_pr__res_high_po_[tag [dict get $o width]]
}

# the kit's l of one element: a unit, or half of one
proc oshmatch::res_element_l {o} {
    return [expr {[dict get $o l] / ([dict get $o half] ? 2.0 : 1.0)}]
}

# groups of every element of one row, 0 for a dummy
proc oshmatch::resarray_row {o} {
    dict with o {}
    set counts [lmap count $groups {expr {$count * ($half ? 2 : 1) / $rows}}]
    return [concat [lrepeat $dummies 0] [centred_sequence $counts 1] [lrepeat $dummies 0]]
}

# tap pins of a chain, each named by the units below it
proc oshmatch::resarray_taps {o} {
    set below [tcl::mathop::+ {*}[dict get $o groups]]
    set taps {}
    foreach count [lrange [dict get $o groups] 0 end-1] {
        set below [expr {$below - $count}]
        lappend taps T$below
    }
    return $taps
}

proc oshmatch::resarray_ports {o} {
    if {[dict get $o wiring] eq "chain"} {
        return [concat TOP [resarray_taps $o] BOT VSUB]
    }
    set ports {}
    for {set group 1} {$group <= [llength [dict get $o groups]]} {incr group} {
        lappend ports [group_letter $group]1 [group_letter $group]2
    }
    return [concat $ports VSUB]
}

# the series paths: each {pin elements pin}, elements {row index} in order.
# A group's elements are taken row by row, left to right in one row and right
# to left in the next; a chain takes its groups in the order given, each
# starting from the end where the one before it stopped
proc oshmatch::resarray_paths {o} {
    dict with o {}
    set row [resarray_row $o]
    set places [dict create]
    set index 0
    foreach group $row {
        if {$group} {
            dict lappend places $group $index
        }
        incr index
    }
    set paths {}
    set forward 1
    set row_order [indices $rows]
    for {set group 1} {$group <= [llength $groups]} {incr group} {
        set elements {}
        foreach r $row_order {
            set order [dict get $places $group]
            if {!$forward} {
                set order [lreverse $order]
            }
            foreach index $order {
                lappend elements [list $r $index]
            }
            set forward [expr {!$forward}]
        }
        if {$wiring eq "chain"} {
            set row_order [lreverse $row_order]
        } else {
            set forward 1
        }
        lappend paths $elements
    }
    if {$wiring eq "separate"} {
        return [lmap elements $paths group [indices [llength $groups]] {
            list [group_letter [expr {$group + 1}]]1 $elements [group_letter [expr {$group + 1}]]2
        }]
    }
    return [list [list TOP [concat {*}$paths] BOT]]
}

# the connections of every path: each head gets one via to a metal2 track.
# Returns links {band from to net label} with from and to {row index}, pins
# {band at name}, and the net on each side of every element in path order
proc oshmatch::resarray_wiring {o} {
    dict with o {}
    set links {}
    set pins {}
    set nets {}
    set taps [resarray_taps $o]
    set node 0
    foreach path [resarray_paths $o] {
        lassign $path first elements last
        # start on the side that reaches the band between the rows when the
        # path changes row
        set run 0
        foreach element $elements {
            if {[lindex $element 0] != [lindex $elements 0 0]} {
                break
            }
            incr run
        }
        set r [lindex $elements 0 0]
        set band [expr {$rows == 2 && $run < [llength $elements] && $run % 2 == 0 ? $r + 1 : $r}]
        lappend pins [list $band [lindex $elements 0] $first]
        set net $first
        set count 0
        set segment 0
        set sizes [lmap count_k $groups {expr {$count_k * ($half ? 2 : 1)}}]
        foreach element $elements next [lrange $elements 1 end] {
            lassign $element r index
            if {$band != $r && $band != $r + 1} {
                error "resarray_wiring: element $element cannot be reached from band $band"
            }
            set exit [expr {$band == $r ? $r + 1 : $r}]
            incr count
            if {$next eq ""} {
                lappend nets [list $element $net $last]
                lappend pins [list $exit $element $last]
                break
            }
            # a chain's tap sits on the link between two groups
            set label ""
            if {$wiring eq "chain" && $count == [lindex $sizes $segment]} {
                set label [lindex $taps $segment]
                incr segment
                set count 0
                set out $label
            } else {
                set out n[incr node]
            }
            lappend nets [list $element $net $out]
            lappend links [list $exit $element $next $out $label]
            set net $out
            set band $exit
        }
    }
    return [dict create links $links pins $pins nets $nets]
}

# left to right by left edge, each span {left right} on the first track
# free of it; returns the track of each span and the count of tracks
proc oshmatch::assign_tracks {spans} {
    variable track_space
    set ends {}
    set tracks [lrepeat [llength $spans] 0]
    foreach k [lsort -integer -indices [lmap span $spans {units [lindex $span 0]}]] {
        lassign [lindex $spans $k] left right
        set chosen -1
        set t 0
        foreach end $ends {
            if {$end + $track_space <= $left + 1e-9} {
                set chosen $t
                break
            }
            incr t
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $right
        } else {
            lset ends $chosen $right
        }
        lset tracks $k $chosen
    }
    return [list $tracks [llength $ends]]
}

# where everything goes. Elements stand on a pitch of width plus res_gap.
# Each band of tracks holds one part, or two in the band between the rows:
# the lower part for heads of row 0, the upper for row 1. A link from row 0
# to row 1 runs on a lower track to the x of its row 1 head and rises there
# on metal3 to a stub on an upper track. Items are
# {band part left right kind data track}, kind link, stub or pin
proc oshmatch::resarray_layout {o} {
    variable res_gap
    variable track_width
    variable track_space
    dict with o {}
    set clear $::oshmatch::res_clear
    set pitch [expr {$width + $res_gap}]
    set stub $::oshmatch::res_stub
    set plan [resarray_wiring $o]

    set items {}
    foreach link [dict get $plan links] {
        lassign $link band from to net label
        set xs [list [expr {[lindex $from 1] * $pitch}] [expr {[lindex $to 1] * $pitch}]]
        set left [tcl::mathfunc::min {*}$xs]
        set right [expr {[tcl::mathfunc::max {*}$xs] + $width}]
        # a tap sits halfway between its heads, so that the link is shared
        # by the groups on either side, or past the right head when they
        # stand one above the other
        if {$label ne "" && $right - $left < $pitch + $width - 1e-9} {
            set right [expr {$right + $stub}]
        }
        set sides [lsort -unique [list [lindex $from 0] [lindex $to 0]]]
        if {$band == 1 && $rows == 2 && [llength $sides] == 2} {
            set upper [expr {[lindex $from 0] == 1 ? $from : $to}]
            set x [expr {[lindex $upper 1] * $pitch}]
            lappend items [list $band lower $left $right link $link]
            lappend items [list $band upper $x [expr {$x + $width}] stub $link]
        } else {
            set part [expr {$band == 1 && $rows == 2 && $sides == 1 ? "upper" : "lower"}]
            lappend items [list $band $part $left $right link $link]
        }
    }
    foreach pin [dict get $plan pins] {
        lassign $pin band at name
        set part [expr {$band == 1 && $rows == 2 && [lindex $at 0] == 1 ? "upper" : "lower"}]
        set x [expr {[lindex $at 1] * $pitch}]
        lappend items [list $band $part $x [expr {$x + $width + $stub}] pin $pin]
    }

    # tracks of each part of each band
    set counts [dict create]
    set placed {}
    for {set band 0} {$band <= $rows} {incr band} {
        foreach part {lower upper} {
            set mine {}
            set k 0
            foreach item $items {
                if {[lindex $item 0] == $band && [lindex $item 1] eq $part} {
                    lappend mine $k
                }
                incr k
            }
            lassign [assign_tracks [lmap k $mine {lrange [lindex $items $k] 2 3}]] tracks count
            dict set counts $band,$part $count
            foreach k $mine t $tracks {
                lappend placed [concat [lindex $items $k] $t]
            }
        }
    }

    # heights bottom to top: band 0, row 0, band 1, .., band rows. Band 0
    # counts its tracks down from row 0, the upper part of the middle band
    # down from row 1, the others up from the row below
    set head [res_head]
    set body [expr {[res_element_l $o] - $::oshmatch::res_head_extra}]
    set step [expr {$track_width + $track_space}]
    set y 0.0
    set row_y {}
    set track_y [dict create]
    for {set band 0} {$band <= $rows} {incr band} {
        set lower [dict get $counts $band,lower]
        set upper [dict get $counts $band,upper]
        set n [expr {$lower + $upper}]
        set height [expr {$n ? 2 * $clear + $n * $track_width + ($n - 1) * $track_space : $clear}]
        set top [expr {$y + $height}]
        for {set t 0} {$t < $lower} {incr t} {
            if {$band == 0} {
                dict set track_y $band,lower,$t [expr {$top - $clear - $track_width / 2.0 - $t * $step}]
            } else {
                dict set track_y $band,lower,$t [expr {$y + $clear + $track_width / 2.0 + $t * $step}]
            }
        }
        for {set t 0} {$t < $upper} {incr t} {
            dict set track_y $band,upper,$t [expr {$top - $clear - $track_width / 2.0 - $t * $step}]
        }
        set y $top
        if {$band < $rows} {
            lappend row_y $y
            set y [expr {$y + 2 * $head + $body}]
        }
    }
    set count [llength [resarray_row $o]]
    return [dict create pitch $pitch body $body head $head stub $stub row_y $row_y \
        items $placed track_y $track_y height $y span [expr {$count * $pitch - $res_gap}] \
        nets [dict get $plan nets]]
}

# every element as {group x y}, at the middle of its body
proc oshmatch::resarray_centres {o} {
    set layout [resarray_layout $o]
    set centres {}
    foreach y [dict get $layout row_y] {
        set index 0
        foreach group [resarray_row $o] {
            lappend centres [list $group \
                [expr {$index * [dict get $layout pitch] + [dict get $o width] / 2.0}] \
                [expr {$y + [dict get $layout head] + [dict get $layout body] / 2.0}]]
            incr index
        }
    }
    return $centres
}

# a metal1 column of the full head width from a head to a track, with the
# via over the track
proc oshmatch::res_column {x0 x1 face y} {
    variable track_width
    set half [expr {$track_width / 2.0}]
    set inset $::oshmatch::res_inset
    if {$y < $face} {
        rect metal1 $x0 [expr {$y - $half}] $x1 $face
    } else {
        rect metal1 $x0 $face $x1 [expr {$y + $half}]
    }
    rect via1 [expr {$x0 + $inset}] [expr {$y - $half + $inset}] [expr {$x1 - $inset}] [expr {$y + $half - $inset}]
}

proc oshmatch::resarray {args} {
    variable ring_width
    variable ring_pitch
    variable track_width
    set o [options resarray [resarray_defaults] $args]
    resarray_check resarray $o
    set name [resarray_name $o]
    set layout [resarray_layout $o]
    set w [dict get $o width]
    set rows [dict get $o rows]
    set pitch [dict get $layout pitch]
    set head [dict get $layout head]
    set body [dict get $layout body]
    set row_y [dict get $layout row_y]
    set track_y [dict get $layout track_y]
    set inset $::oshmatch::res_inset
    set contact $::oshmatch::res_contact
    set half [expr {$track_width / 2.0}]

    cell_open $name
    set row [resarray_row $o]
    foreach y $row_y {
        set index 0
        foreach group $row {
            set x0 [expr {$index * $pitch}]
            set x1 [expr {$x0 + $w}]
            set top [expr {$y + $head + $body}]
            rect xhrpoly $x0 [expr {$y + $head}] $x1 $top
            # mcon only along the outer end of each head: magic's resistance
            # extraction then gives both heads of an element one value
            set cuts [list [list [expr {$y + $inset}] [expr {$y + $contact}]] \
                [list [expr {$top + $head - $contact}] [expr {$top + $head - $inset}]]]
            foreach ya [list $y $top] cut $cuts {
                set yb [expr {$ya + $head}]
                rect xpc $x0 $ya $x1 $yb
                rect locali $x0 $ya $x1 $yb
                rect viali [expr {$x0 + $inset}] [lindex $cut 0] [expr {$x1 - $inset}] [lindex $cut 1]
                rect metal1 $x0 $ya $x1 $yb
            }
            incr index
        }
    }

    # one ring around the rows and bands
    set clear $::oshmatch::res_clear
    set span [dict get $layout span]
    set inner [list [expr {-$clear}] 0.0 [expr {$span + $clear}] [dict get $layout height]]
    lassign $inner ix0 iy0 ix1 iy1
    lassign [guard ptap $inner $ring_width $ring_pitch] X0 Y0 X1 Y1

    # tracks, the columns of their heads, and the metal3 jumps between rows
    set labels {}
    foreach item [dict get $layout items] {
        lassign $item band part left right kind data t
        set y [dict get $track_y $band,$part,$t]
        rect metal2 $left [expr {$y - $half}] $right [expr {$y + $half}]
        switch -- $kind {
            link {
                lassign $data - from to net label
                set heads [list $from $to]
                if {$label ne ""} {
                    set x [expr {($left + $right) / 2.0}]
                    if {[lindex $from 1] == [lindex $to 1]} {
                        set x [expr {$right - [dict get $layout stub] / 2.0}]
                    }
                    lappend labels $label [snap $x] $y
                }
            }
            stub {
                set heads [list [expr {[lindex $data 1 0] == 1 ? [lindex $data 1] : [lindex $data 2]}]]
            }
            pin {
                lassign $data - at label
                set heads [list $at]
                lappend labels $label [expr {$right - [dict get $layout stub] / 2.0}] $y
            }
        }
        foreach at $heads {
            lassign $at r index
            # a row 1 head on a lower track is the far end of a link between rows
            if {$kind eq "link" && $band == 1 && $rows == 2 && $part eq "lower" && $r == 1} {
                set x0 [expr {$index * $pitch}]
                set upper [lsearch -inline -index 4 -all [dict get $layout items] stub]
                set upper [lsearch -inline -index 5 -exact $upper $data]
                set yu [dict get $track_y 1,upper,[lindex $upper 6]]
                set middle [expr {$x0 + $w / 2.0}]
                set jump [expr {min($w, $track_width)}]
                rect metal3 [expr {$middle - $jump / 2.0}] [expr {$y - $half}] [expr {$middle + $jump / 2.0}] [expr {$yu + $half}]
                foreach yj [list $y $yu] {
                    rect via2 [expr {$middle - $jump / 2.0 + $inset}] [expr {$yj - $half + $inset}] \
                        [expr {$middle + $jump / 2.0 - $inset}] [expr {$yj + $half - $inset}]
                }
                continue
            }
            set x0 [expr {$index * $pitch}]
            set ry [lindex $row_y $r]
            set face [expr {$band == $r ? $ry : $ry + 2 * $head + $body}]
            res_column $x0 [expr {$x0 + $w}] $face $y
        }
    }

    # dummies join the near side of the ring over both heads
    set dummies [dict get $o dummies]
    set inner_left [expr {($dummies - 1) * $pitch + $w}]
    set inner_right [expr {($dummies + [llength $row] - 2 * $dummies) * $pitch}]
    foreach y $row_y {
        foreach ya [list $y [expr {$y + $head + $body}]] {
            rect metal1 $ix0 $ya $inner_left [expr {$ya + $head}]
            rect metal1 $inner_right $ya $ix1 [expr {$ya + $head}]
        }
    }

    set index 1
    foreach port [resarray_ports $o] {
        if {$port eq "VSUB"} {
            port VSUB metal1 $X0 $Y0 $X1 $iy0 $index
        } else {
            set at [lsearch -exact $labels $port]
            lassign [lrange $labels $at+1 $at+2] x y
            port $port metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $index
        }
        incr index
    }
    cell_write $name
    write_text [file join $::oshmatch::build spice $name.spice] [netlist_resarray $name $o]
    set matched {}
    set ports [lrange [resarray_ports $o] 0 end-1]
    for {set group 1} {$group <= [llength [dict get $o groups]]} {incr group} {
        if {[dict get $o wiring] eq "chain"} {
            lappend matched [group_letter $group] [lrange $ports $group-1 $group]
        } else {
            lappend matched [group_letter $group] [lrange $ports [expr {2 * $group - 2}] [expr {2 * $group - 1}]]
        }
    }
    write_text [file join $::oshmatch::build roles $name.tcl] [roles_text $name $matched VSUB pins]
    return $name
}
