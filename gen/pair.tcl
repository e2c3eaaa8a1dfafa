# differential pair: abba is one row of diffusion islands, D AB BA .. AB BA D;
# cc2d is two such rows, the upper the lower with A and B exchanged

namespace eval oshmatch {
    variable bus_width 0.4
    variable bus_space 0.3
}

proc oshmatch::pair_defaults {} {
    variable ring_width
    return [dict create type "" w "" l "" fingers 2 pattern abba dummies 1 body ring]
}

proc oshmatch::pair_check {caller o} {
    dict with o {}
    need_choice $caller type $type {n p}
    need_size $caller w $w [rule difftap.2]
    need_size $caller l $l [rule poly.13]
    need_count $caller fingers $fingers 2 2
    need_choice $caller pattern $pattern {abba cc2d}
    need_count $caller dummies $dummies 1
    if {$type eq "n"} {
        need_choice $caller body $body {ring}
    } else {
        need_choice $caller body $body {ring source}
    }
}

proc oshmatch::pair_name {o} {
    dict with o {}
    set name pair_${pattern}_${type}_w[tag $w]_l[tag $l]_f$fingers
    if {$dummies != 1} {
        append name _d$dummies
    }
    if {$body eq "source"} {
        append name _bs
    }
    return $name
}

proc oshmatch::pair_ring_net {o} {
    if {[dict get $o type] eq "n"} {
        return VSUB
    }
    return [expr {[dict get $o body] eq "source" ? "S" : "VNW"}]
}

proc oshmatch::pair_ports {o} {
    set ports {DA DB GA GB S}
    set ring [pair_ring_net $o]
    if {$ring ne "S"} {
        lappend ports $ring
    }
    return $ports
}

# diffusion islands left to right, each {gate nets} {strip nets}: a dummy
# island at each end, and between them units of two islands, DA A S B DB and
# its mirror, so that every finger of A and B sits at the same distances from
# the ends of its diffusion
proc oshmatch::pair_plan {o} {
    dict with o {}
    set ring [pair_ring_net $o]
    set end [list [lrepeat $dummies $ring] [lrepeat [expr {$dummies + 1}] $ring]]
    set islands [list $end]
    for {set unit 0} {$unit < $fingers / 2} {incr unit} {
        lappend islands {{GA GB} {DA S DB}} {{GB GA} {DB S DA}}
    }
    lappend islands $end
    return $islands
}

proc oshmatch::pair {args} {
    variable ring_width
    variable ring_pitch
    variable bus_width
    variable bus_space
    set o [options pair [pair_defaults] $args]
    pair_check pair $o
    if {[dict get $o pattern] eq "cc2d"} {
        return [pair_cc2d $o]
    }
    dict with o {}
    set name [pair_name $o]
    set ring [pair_ring_net $o]

    cell_open $name
    set x 0
    set strip_x {}
    set strip_nets {}
    set gate_x {}
    set gate_nets {}
    foreach island [pair_plan $o] {
        lassign $island gates strips
        set row [mos_row $type $w $l $gates $x 0]
        lappend strip_x {*}[dict get $row strips]
        lappend strip_nets {*}$strips
        lappend gate_x {*}[dict get $row gates]
        lappend gate_nets {*}$gates
        set x [expr {[lindex [dict get $row box] 2] + [rule difftap.15a]}]
    }
    set x0 0
    set x1 [expr {$x - [rule difftap.15a]}]
    lassign [dict get $row box] - y0 - y1

    # buses: drains and source below the row with S between DA and DB, gates above
    set pitch [expr {$bus_width + $bus_space}]
    set low [expr {$y0 - $bus_space - $bus_width / 2.0}]
    set high [expr {[dict get $row top] + $bus_space + $bus_width / 2.0}]
    set bus_y [dict create DA $low S [expr {$low - $pitch}] DB [expr {$low - 2 * $pitch}] \
        GA $high GB [expr {$high + $pitch}]]

    # ring around the row and its buses
    set clear [rule difftap.15b]
    set inner [list [expr {$x0 - $clear}] [expr {$low - 2 * $pitch - $pitch}] \
        [expr {$x1 + $clear}] [expr {$high + $pitch + $pitch}]]
    lassign [guard [expr {$type eq "n" ? "ptap" : "nwell"}] $inner $ring_width $ring_pitch] X0 Y0 X1 Y1
    lassign $inner ix0 iy0 ix1 iy1

    dict for {net y} $bus_y {
        rect metal2 $X0 [expr {$y - $bus_width / 2.0}] $X1 [expr {$y + $bus_width / 2.0}]
    }

    # every drop runs to the far edge of the outer bus of its side, so that DA
    # and DB (and GA and GB) have drops of one length and the same crossings
    set bottom [expr {[dict get $bus_y DB] - $bus_width / 2.0}]
    set top [expr {[dict get $bus_y GB] + $bus_width / 2.0}]

    # strips down to their bus, dummy strips to the ring
    foreach x $strip_x net $strip_nets {
        if {$net eq $ring && $net ne "S"} {
            rect metal1 [expr {$x - [via1_size] / 2.0}] $iy0 [expr {$x + [via1_size] / 2.0}] $y0
        } else {
            drop $x $y1 [dict get $bus_y $net] $bottom
        }
    }

    # gates up to their bus, dummy gates to the ring
    set pad [lindex [dict get $row pads] 0]
    foreach x $gate_x net $gate_nets {
        if {$net eq $ring} {
            rect metal1 [expr {$x - [via1_size] / 2.0}] $pad [expr {$x + [via1_size] / 2.0}] $iy1
        } else {
            drop $x $pad [dict get $bus_y $net] $top
        }
    }

    if {$ring eq "S"} {
        foreach x [list [expr {$X0 + $ring_width / 2.0}] [expr {$X1 - $ring_width / 2.0}]] {
            via1 $x [dict get $bus_y S]
        }
    }

    pair_finish $name $o $bus_y [snap [expr {($x0 + $x1) / 2.0}]] [list $X0 $Y0 $X1 $iy0]
    return $name
}

# ports at the middle of the buses in bus_y, the ring port on the ring's
# bottom side {X0 Y0 X1 iy0}; then the layout, netlist and roles are written
proc oshmatch::pair_finish {name o bus_y middle ring_side} {
    set index 1
    foreach net [pair_ports $o] {
        if {[dict exists $bus_y $net]} {
            set y [dict get $bus_y $net]
            port $net metal2 [expr {$middle - 0.1}] [expr {$y - 0.1}] [expr {$middle + 0.1}] [expr {$y + 0.1}] $index
        } else {
            port $net metal1 {*}$ring_side $index
        }
        incr index
    }
    cell_write $name
    write_text [file join $::oshmatch::build spice $name.spice] [netlist_pair $name $o]
    write_text [file join $::oshmatch::build roles $name.tcl] [roles_text $name {A GA B GB} [pair_ring_net $o]]
}

# rows of islands, lowest first
proc oshmatch::pair_rows {o} {
    if {[dict get $o pattern] eq "abba"} {
        return [list [pair_plan $o]]
    }
    dict with o {}
    set ring [pair_ring_net $o]
    set end [list [lrepeat $dummies $ring] [lrepeat [expr {$dummies + 1}] $ring]]
    set ab {{GA GB} {DA S DB}}
    set ba {{GB GA} {DB S DA}}
    set rows {}
    foreach first [list $ab $ba] second [list $ba $ab] {
        set islands [list $end]
        for {set k 0} {$k < $fingers / 2} {incr k} {
            lappend islands [expr {$k % 2 ? $second : $first}]
        }
        lappend islands $end
        lappend rows $islands
    }
    return $rows
}

# y of the two rows and the ten buses of a cc2d pair, bottom to top: gate
# buses GB GA, the lower row with its gate contacts below it, drain and source
# buses DA S DB for the lower row and DA S DB for the upper row, the upper row
# with its contacts above it, gate buses GB GA. The rows cannot share one set
# of drain buses, because the drops of the two rows stand at the same x
proc oshmatch::pair_cc2d_frame {o} {
    variable bus_width
    variable bus_space
    set w [dict get $o w]
    set pitch [expr {$bus_width + $bus_space}]
    set half [expr {$bus_width / 2.0}]
    set lower 0.0
    set ga_low [expr {$lower - [gate_head] - $bus_space - $half}]
    set da_low [expr {$lower + $w + $bus_space + $half}]
    set da_high [expr {$da_low + 3 * $pitch}]
    set upper [expr {$da_high + 2 * $pitch + $half + $bus_space}]
    set gb_high [expr {$upper + $w + [gate_head] + $bus_space + $half}]
    return [dict create rows [list $lower $upper] \
        gates_low [dict create GA $ga_low GB [expr {$ga_low - $pitch}]] \
        drains_low [dict create DA $da_low S [expr {$da_low + $pitch}] DB [expr {$da_low + 2 * $pitch}]] \
        drains_high [dict create DA $da_high S [expr {$da_high + $pitch}] DB [expr {$da_high + 2 * $pitch}]] \
        gates_high [dict create GB $gb_high GA [expr {$gb_high + $pitch}]] \
        inner [list [expr {$ga_low - 2 * $pitch}] [expr {$gb_high + 2 * $pitch}]]]
}

# x of the left edge of every island of one row
proc oshmatch::island_edges {islands l} {
    set x 0.0
    set edges {}
    foreach island $islands {
        lappend edges $x
        set x [expr {$x + [row_width [llength [lindex $island 0]] $l] + [rule difftap.15a]}]
    }
    return $edges
}

# every gate of a pair as {net x y sa sb}: x at the gate's middle, y at the
# middle of its diffusion, sa and sb from the gate edges to the island ends
proc oshmatch::pair_gates {o} {
    set l [dict get $o l]
    set w [dict get $o w]
    if {[dict get $o pattern] eq "cc2d"} {
        set row_y [dict get [pair_cc2d_frame $o] rows]
    } else {
        set row_y {0.0}
    }
    set gates {}
    foreach islands [pair_rows $o] y $row_y {
        foreach island $islands x0 [island_edges $islands $l] {
            set nets [lindex $island 0]
            set width [row_width [llength $nets] $l]
            set k 0
            foreach net $nets {
                set left [expr {$x0 + [end_strip] + $k * ($l + [inner_strip])}]
                set sa [expr {$left - $x0}]
                set sb [expr {$x0 + $width - $left - $l}]
                lappend gates [list $net [expr {$left + $l / 2.0}] [expr {$y + $w / 2.0}] $sa $sb]
                incr k
            }
        }
    }
    return $gates
}

# metal3 straps join the lower and upper bus of each net in columns outside
# the ring, DA S DB and GA on the left and their mirror DB S DA and GB on the
# right, so that DA and DB (and GA and GB) have straps and buses of one length
proc oshmatch::pair_cc2d_straps {X0 X1} {
    variable bus_width
    variable bus_space
    set step [expr {$bus_width + $bus_space}]
    set first [expr {$bus_space + $bus_width / 2.0}]
    set columns {}
    foreach net {DA S DB GA} k {0 1 2 3} {
        dict lappend columns $net [expr {$X0 - $first - $k * $step}]
    }
    foreach net {DB S DA GB} k {0 1 2 3} {
        dict lappend columns $net [expr {$X1 + $first + $k * $step}]
    }
    return $columns
}

proc oshmatch::pair_cc2d {o} {
    variable ring_width
    variable ring_pitch
    variable bus_width
    dict with o {}
    set name [pair_name $o]
    set ring [pair_ring_net $o]
    set frame [pair_cc2d_frame $o]
    set half [expr {$bus_width / 2.0}]
    set half_via [expr {[via1_size] / 2.0}]

    cell_open $name
    set drawn {}
    foreach islands [pair_rows $o] y [dict get $frame rows] flip {1 0} {
        set placed {}
        foreach island $islands x [island_edges $islands $l] {
            lappend placed [list $island [mos_row $type $w $l [lindex $island 0] $x $y $flip]]
        }
        lappend drawn $placed
    }
    set x0 0.0
    set x1 [lindex [dict get [lindex $drawn 0 end 1] box] 2]

    # one ring around both rows and every bus
    set clear [rule difftap.15b]
    lassign [dict get $frame inner] iy0 iy1
    set inner [list [expr {$x0 - $clear}] $iy0 [expr {$x1 + $clear}] $iy1]
    lassign [guard [expr {$type eq "n" ? "ptap" : "nwell"}] $inner $ring_width $ring_pitch] X0 Y0 X1 Y1
    set ix0 [lindex $inner 0]
    set ix1 [lindex $inner 2]

    # buses reach the strap columns of their net, GA and GB also the far side of the ring
    set straps [pair_cc2d_straps $X0 $X1]
    foreach side {gates_low drains_low drains_high gates_high} {
        dict for {net y} [dict get $frame $side] {
            set ends [dict get $straps $net]
            set left [expr {min($X0, [tcl::mathfunc::min {*}$ends]) - $half}]
            set right [expr {max($X1, [tcl::mathfunc::max {*}$ends]) + $half}]
            if {$net eq "GA"} {
                set right $X1
            } elseif {$net eq "GB"} {
                set left $X0
            }
            rect metal2 $left [expr {$y - $half}] $right [expr {$y + $half}]
        }
    }
    dict for {net columns} $straps {
        set side [expr {[string index $net 0] eq "G" ? "gates" : "drains"}]
        set ya [dict get $frame ${side}_low $net]
        set yb [dict get $frame ${side}_high $net]
        foreach x $columns {
            rect metal3 [expr {$x - $half}] [expr {min($ya, $yb) - $half}] [expr {$x + $half}] [expr {max($ya, $yb) + $half}]
            via2 $x $ya
            via2 $x $yb
        }
    }

    # drops run to the far edge of the outer bus of their own set
    foreach placed $drawn flip {1 0} which {low high} {
        set drains [dict get $frame drains_$which]
        set gate_buses [dict get $frame gates_$which]
        if {$flip} {
            set strip_end [expr {[dict get $drains DB] + $half}]
            set gate_end [expr {[dict get $gate_buses GB] - $half}]
            set ring_edge $iy0
        } else {
            set strip_end [expr {[dict get $drains DA] - $half}]
            set gate_end [expr {[dict get $gate_buses GA] + $half}]
            set ring_edge $iy1
        }
        foreach item $placed {
            lassign $item island row
            lassign $island gates strips
            lassign [dict get $row box] - ry0 - ry1
            set near [expr {$flip ? $ry0 : $ry1}]
            foreach x [dict get $row strips] net $strips {
                if {$net eq $ring && $net ne "S"} continue
                drop $x $near [dict get $drains $net] $strip_end
            }
            lassign [dict get $row pads] pad_low pad_high
            set pad [expr {$flip ? $pad_high : $pad_low}]
            foreach x [dict get $row gates] net $gates {
                if {$net eq $ring} {
                    rect metal1 [expr {$x - $half_via}] [expr {min($pad, $ring_edge)}] \
                        [expr {$x + $half_via}] [expr {max($pad, $ring_edge)}]
                } else {
                    drop $x $pad [dict get $gate_buses $net] $gate_end
                }
            }

            # dummy strips join the side of the ring along the edge of the
            # diffusion away from the gate contacts
            if {[lsort -unique $strips] eq $ring} {
                set xs [dict get $row strips]
                set edge [expr {$flip ? $ry1 - [via1_size] : $ry0}]
                if {[lindex $xs 0] < ($x0 + $x1) / 2.0} {
                    rect metal1 $ix0 $edge [expr {[lindex $xs end] + $half_via}] [expr {$edge + [via1_size]}]
                } else {
                    rect metal1 [expr {[lindex $xs 0] - $half_via}] $edge $ix1 [expr {$edge + [via1_size]}]
                }
            }
        }
    }

    if {$ring eq "S"} {
        foreach which {low high} {
            foreach x [list [expr {$X0 + $ring_width / 2.0}] [expr {$X1 - $ring_width / 2.0}]] {
                via1 $x [dict get $frame drains_$which S]
            }
        }
    }

    # ports at the middle of the lower drain and gate buses
    set ports [dict merge [dict get $frame drains_low] [dict get $frame gates_low]]
    pair_finish $name $o $ports [snap [expr {($x0 + $x1) / 2.0}]] [list $X0 $Y0 $X1 $iy0]
    return $name
}
