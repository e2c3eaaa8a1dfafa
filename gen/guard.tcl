# guard rings: p-tap ring, or n-well with an n-tap ring, outside a box

namespace eval oshmatch {
    variable ring_width [expr {[rule licon.1] + 2 * [rule licon.7]}]
    variable ring_pitch [expr {[rule licon.1] + [rule licon.2]}]
}

# centres of cuts of size cut at pitch or more, centred between a and b
proc oshmatch::cut_centres {a b cut pitch} {
    set a [expr {int(ceil($a / [rule grid] - 1e-6))}]
    set b [expr {int(floor($b / [rule grid] + 1e-6))}]
    set half [expr {[units $cut] / 2}]
    set step [units $pitch]
    set count [expr {($b - $a - 2 * $half) / $step + 1}]
    if {$b - $a < 2 * $half} {
        return {}
    }
    set first [expr {$a + $half + ($b - $a - 2 * $half - ($count - 1) * $step) / 2}]
    set centres {}
    for {set k 0} {$k < $count} {incr k} {
        lappend centres [expr {($first + $k * $step) * [rule grid]}]
    }
    return $centres
}

proc oshmatch::check_guard {caller type width pitch} {
    variable ring_width
    variable ring_pitch
    need_choice $caller type $type {ptap nwell}
    need_size $caller width $width $ring_width
    need_size $caller pitch $pitch $ring_pitch
}

# draws the ring around inner box {x0 y0 x1 y1}; returns the outer box of the tap
proc oshmatch::guard {type box width pitch} {
    lassign $box x0 y0 x1 y1
    set X0 [expr {$x0 - $width}]
    set Y0 [expr {$y0 - $width}]
    set X1 [expr {$x1 + $width}]
    set Y1 [expr {$y1 + $width}]
    set cut [rule licon.1]
    set mid [snap [expr {$width / 2.0}]]
    if {$type eq "ptap"} {
        set tap mvpsubdiff
        set tapc mvpsc
    } else {
        set tap mvnsubdiff
        set tapc mvnsc
        set grow [rule difftap.19]
        rect nwell [expr {$X0 - $grow}] [expr {$Y0 - $grow}] [expr {$X1 + $grow}] [expr {$Y1 + $grow}]
    }

    # tap, li and metal1 loops
    foreach layer [list $tap locali metal1] {
        rect $layer $X0 $Y0 $X1 $y0
        rect $layer $X0 $y1 $X1 $Y1
        rect $layer $X0 $y0 $x0 $y1
        rect $layer $x1 $y0 $X1 $y1
    }

    # contacts: horizontal sides run corner to corner, vertical sides stop short
    set edge [rule licon.7]
    set gap [expr {$mid + $cut / 2 + [rule ct.2]}]
    foreach yc [list [expr {$Y0 + $mid}] [expr {$Y1 - $mid}]] {
        foreach xc [cut_centres [expr {$X0 + $edge}] [expr {$X1 - $edge}] $cut $pitch] {
            rect $tapc [expr {$xc - $cut / 2}] [expr {$yc - $cut / 2}] [expr {$xc + $cut / 2}] [expr {$yc + $cut / 2}]
        }
        rect viali [expr {$X0 + $edge}] [expr {$yc - $cut / 2}] [expr {$X1 - $edge}] [expr {$yc + $cut / 2}]
    }
    foreach xc [list [expr {$X0 + $mid}] [expr {$X1 - $mid}]] {
        foreach yc [cut_centres [expr {$Y0 + $gap}] [expr {$Y1 - $gap}] $cut $pitch] {
            rect $tapc [expr {$xc - $cut / 2}] [expr {$yc - $cut / 2}] [expr {$xc + $cut / 2}] [expr {$yc + $cut / 2}]
        }
        rect viali [expr {$xc - $cut / 2}] [expr {$Y0 + $gap}] [expr {$xc + $cut / 2}] [expr {$Y1 - $gap}]
    }
    return [list $X0 $Y0 $X1 $Y1]
}

proc oshmatch::ring_name {type w h width pitch} {
    variable ring_width
    variable ring_pitch
    set name ring_${type}_[tag $w]x[tag $h]
    if {abs($width - $ring_width) > 1e-9} {
        append name _t[tag $width]
    }
    if {abs($pitch - $ring_pitch) > 1e-9} {
        append name _c[tag $pitch]
    }
    return $name
}

proc oshmatch::ring_net {type} {
    return [expr {$type eq "ptap" ? "VSUB" : "VNW"}]
}

# a lone ring cell around a w by h box
proc oshmatch::ring {args} {
    variable ring_width
    variable ring_pitch
    set o [options ring [dict create type "" w "" h "" width $ring_width pitch $ring_pitch] $args]
    dict with o {}
    check_guard ring $type $width $pitch
    need_size ring w $w [rule nwell.1]
    need_size ring h $h [rule nwell.1]

    set name [ring_name $type $w $h $width $pitch]
    set net [ring_net $type]
    cell_open $name
    lassign [guard $type [list 0 0 $w $h] $width $pitch] X0 Y0 X1 Y1
    port $net metal1 $X0 $Y0 $X1 0 1
    cell_write $name
    write_text [file join $::oshmatch::build spice $name.spice] [netlist_ring $name $net]
    write_text [file join $::oshmatch::build roles $name.tcl] [roles_text $name {} {}]
    return $name
}
