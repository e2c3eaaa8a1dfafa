# a row of g5v0d10v5 fingers along x with shared diffusion

namespace eval oshmatch {
    # li over a gate contact grows this far past the cut, clear of li.6's area
    variable pad_margin 0.04
    variable layers
    array set layers {
        n,diff    mvndiff
        n,contact mvndc
        n,tap     mvpsubdiff
        n,tapc    mvpsc
        n,model   sky130_fd_pr__nfet_g5v0d10v5
        p,diff    mvpdiff
        p,contact mvpdc
        p,tap     mvnsubdiff
        p,tapc    mvnsc
        p,model   sky130_fd_pr__pfet_g5v0d10v5
    }
}

proc oshmatch::layer {type what} {
    variable layers
    return $layers($type,$what)
}

# strip widths: ends hold a contact and its outer enclosure, inner strips a
# contact between two gates
proc oshmatch::end_strip {} {
    return [expr {[rule licon.11] + [rule licon.1] + [rule licon.5c]}]
}

proc oshmatch::inner_strip {} {
    return [expr {[rule licon.1] + 2 * [rule licon.11]}]
}

proc oshmatch::row_width {fingers l} {
    return [expr {2 * [end_strip] + $fingers * $l + ($fingers - 1) * [inner_strip]}]
}

# height above the diffusion taken by the gate contacts
proc oshmatch::gate_head {} {
    return [expr {[rule licon.9] + [rule licon.1] + [rule licon.8a]}]
}

# a flipped row has its gate contacts below the diffusion: every rectangle is
# mirrored about the middle of the diffusion
proc oshmatch::row_rect {flip y0 y1 layer xa ya xb yb} {
    if {$flip} {
        lassign [list [expr {$y0 + $y1 - $yb}] [expr {$y0 + $y1 - $ya}]] ya yb
    }
    rect $layer $xa $ya $xb $yb
}

proc oshmatch::mos_row {type w l gates x0 y0 {flip 0}} {
    variable pad_margin
    set fingers [llength $gates]
    set cut [rule licon.1]
    set half_via [expr {[via1_size] / 2.0}]
    set x1 [expr {$x0 + [row_width $fingers $l]}]
    set y1 [expr {$y0 + $w}]
    set r [list $flip $y0 $y1]

    # diffusion and gates
    row_rect {*}$r [layer $type diff] $x0 $y0 $x1 $y1
    set pc0 [expr {$y1 + [rule licon.9]}]
    set pc1 [expr {$pc0 + $cut}]
    set gate_x {}
    set gate_left {}
    for {set k 0} {$k < $fingers} {incr k} {
        set left [expr {$x0 + [end_strip] + $k * ($l + [inner_strip])}]
        set centre [snap [expr {$left + $l / 2.0}]]
        lappend gate_x $centre
        lappend gate_left $left
        row_rect {*}$r poly $left [expr {$y0 - [rule poly.8]}] [expr {$left + $l}] [expr {$pc1 + [rule licon.8a]}]
        row_rect {*}$r pc [expr {$centre - $cut / 2}] $pc0 [expr {$centre + $cut / 2}] $pc1
        set reach [expr {$cut / 2 + [rule li.5]}]
        row_rect {*}$r locali [expr {$centre - $reach}] [expr {$pc0 - $pad_margin}] [expr {$centre + $reach}] [expr {$pc1 + $pad_margin}]
        row_rect {*}$r viali [expr {$centre - $cut / 2}] $pc0 [expr {$centre + $cut / 2}] $pc1
        row_rect {*}$r metal1 [expr {$centre - $half_via}] [expr {$pc0 - [rule met1.5]}] [expr {$centre + $half_via}] [expr {$pc1 + [rule met1.5]}]
    }

    # source and drain strips
    set strip_x {}
    set c0 [expr {$y0 + [rule licon.5c]}]
    set c1 [expr {$y1 - [rule licon.5c]}]
    for {set k 0} {$k <= $fingers} {incr k} {
        if {$k == 0} {
            set left [expr {$x0 + [rule licon.5c]}]
        } else {
            set left [expr {[lindex $gate_left [expr {$k - 1}]] + $l + [rule licon.11]}]
        }
        set centre [expr {$left + $cut / 2}]
        lappend strip_x $centre
        row_rect {*}$r [layer $type contact] $left $c0 [expr {$left + $cut}] $c1
        row_rect {*}$r locali $left [expr {$c0 - [rule li.5]}] [expr {$left + $cut}] [expr {$c1 + [rule li.5]}]
        row_rect {*}$r viali $left $c0 [expr {$left + $cut}] $c1
        row_rect {*}$r metal1 [expr {$centre - $half_via}] $y0 [expr {$centre + $half_via}] $y1
    }

    set pads [list [expr {$pc0 - [rule met1.5]}] [expr {$pc1 + [rule met1.5]}]]
    set top [expr {$pc1 + [rule licon.8a]}]
    set bottom [expr {$y0 - [rule poly.8]}]
    if {$flip} {
        set pads [lreverse [lmap y $pads {expr {$y0 + $y1 - $y}}]]
        lassign [list [expr {$y0 + $y1 - $bottom}] [expr {$y0 + $y1 - $top}]] top bottom
    }
    return [dict create strips $strip_x gates $gate_x \
        box [list $x0 $y0 $x1 $y1] pads $pads top $top bottom $bottom]
}
