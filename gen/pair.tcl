# differential pair: abba is one row of diffusion islands, D AB BA .. AB BA D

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
    need_choice $caller pattern $pattern {abba}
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

    # ports at the middle of each bus, ring port on its bottom side
    set middle [snap [expr {($x0 + $x1) / 2.0}]]
    set index 1
    foreach net [pair_ports $o] {
        if {[dict exists $bus_y $net]} {
            set y [dict get $bus_y $net]
            port $net metal2 [expr {$middle - 0.1}] [expr {$y - 0.1}] [expr {$middle + 0.1}] [expr {$y + 0.1}] $index
        } else {
            port $net metal1 $X0 $Y0 $X1 $iy0 $index
        }
        incr index
    }

    cell_write $name
    write_text [file join $::oshmatch::build spice $name.spice] [netlist_pair $name $o]
    write_text [file join $::oshmatch::build roles $name.tcl] [roles_text $name {A GA B GB} $ring]
    return $name
}
