# drawing layer over magic: um in, 5 nm internal units out

namespace eval oshmatch {
    variable build build
}

proc oshmatch::units {value} {
    return [expr {int(round($value / [rule grid]))}]
}

proc oshmatch::snap {value} {
    return [expr {[units $value] * [rule grid]}]
}

proc oshmatch::on_grid {value} {
    return [expr {abs($value - [snap $value]) < 1e-9}]
}

proc oshmatch::fmt {value} {
    set text [format %.3f $value]
    regsub {0+$} $text {} text
    regsub {\.$} $text {} text
    return $text
}

# 1.41 -> 1p41, used in cell names
proc oshmatch::tag {value} {
    return [string map {. p} [fmt $value]]
}

proc oshmatch::rect {layer x0 y0 x1 y1} {
    magic::box values [units $x0] [units $y0] [units $x1] [units $y1]
    magic::paint $layer
}

proc oshmatch::port {name layer x0 y0 x1 y1 index} {
    magic::box values [units $x0] [units $y0] [units $x1] [units $y1]
    magic::label $name c $layer
    magic::port make $index
}

# via1 square centred on a crossing of metal1 and metal2; a centre between
# grid points would round one edge and not the other, so it is snapped first
proc oshmatch::via1 {x y} {
    set x [snap $x]
    set y [snap $y]
    set half [expr {([rule via.1a] + 2 * [rule via.4a]) / 2.0}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via2 square centred on a crossing of metal2 and metal3
proc oshmatch::via2 {x y} {
    set x [snap $x]
    set y [snap $y]
    set half [expr {[via2_size] / 2.0}]
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc oshmatch::via2_size {} {
    return [expr {[rule via2.1a] + 2 * [rule via2.4]}]
}

proc oshmatch::via1_size {} {
    return [expr {[rule via.1a] + 2 * [rule via.4a]}]
}

# metal1 vertical from y0 to yend, with a via where it meets the bus at ybus
proc oshmatch::drop {x y0 ybus yend} {
    set half [expr {[via1_size] / 2.0}]
    rect metal1 [expr {$x - $half}] [expr {min($y0, $yend)}] [expr {$x + $half}] [expr {max($y0, $yend)}]
    via1 $x $ybus
}

proc oshmatch::cell_open {name} {
    magic::units internal
    magic::snap internal
    if {[magic::cellname list exists $name] ne "0"} {
        # magic's background drc may still be reading the cell, and deleting
        # it under the checker or on show crashes magic at times
        magic::drc catchup
        magic::load oshmatch_blank -silent
        magic::cellname delete $name
    }
    magic::load $name -silent
}

proc oshmatch::cell_write {name} {
    variable build
    foreach folder {mag gds} {
        file mkdir [file join $build $folder]
    }
    magic::select top cell
    set here [pwd]
    cd [file join $build mag]
    magic::save $name
    cd $here
    magic::gds write [file join $build gds $name.gds]
}

# a file's text; the error names what the file is
proc oshmatch::read_text {path what} {
    if {![file readable $path]} {
        error "cannot read the $what $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc oshmatch::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# options and their checks: one line naming the parameter, nothing drawn

proc oshmatch::options {caller defaults arguments} {
    set values $defaults
    set known [lmap key [dict keys $defaults] {string cat - $key}]
    for {set k 0} {$k < [llength $arguments]} {incr k} {
        set option [lindex $arguments $k]
        if {$option ni $known} {
            error "$caller: unknown option $option, allowed [join $known {, }]"
        }
        # a value that is itself an option name means this one has none
        set value [lindex $arguments [expr {$k + 1}]]
        if {$k + 1 < [llength $arguments] && $value ni $known} {
            incr k
        } else {
            set value ""
        }
        dict set values [string range $option 1 end] $value
    }
    return $values
}

# a plain decimal number of sane size; nan, inf and hex are not sizes
proc oshmatch::number {text} {
    return [expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
        && abs($text) < 1e6}]
}

proc oshmatch::shown {value} {
    return [expr {$value eq "" ? "has no value" : "$value is out of range"}]
}

proc oshmatch::need_size {caller name value least} {
    set range "[fmt $least] um or more on the [fmt [expr {[rule grid] * 1000}]] nm grid"
    if {![number $value] || $value < $least - 1e-9 || ![on_grid $value]} {
        error "$caller: -$name [shown $value], allowed $range"
    }
}

proc oshmatch::need_count {caller name value least {step 1}} {
    set range "a whole number of $least or more"
    if {$step == 2} {
        set range "an even number of $least or more"
    }
    if {![regexp {^(0|[1-9][0-9]{0,5})$} $value] || $value < $least || $value % $step} {
        error "$caller: -$name [shown $value], allowed $range"
    }
}

# a list of two or more unit counts
proc oshmatch::need_counts {caller name value} {
    set range "two or more whole numbers from 1 to 9999"
    if {[catch {llength $value} size] || $size < 2} {
        error "$caller: -$name [expr {$value eq "" ? "has no value" : "{$value} is not a list of counts"}], allowed $range"
    }
    foreach count $value {
        if {![regexp {^[1-9][0-9]{0,3}$} $count]} {
            error "$caller: -$name {$value} holds the count $count, allowed $range"
        }
    }
}

proc oshmatch::need_choice {caller name value choices} {
    if {$value ni $choices} {
        set text [expr {$value eq "" ? "has no value" : "$value is unknown"}]
        error "$caller: -$name $text, allowed [join $choices {, }]"
    }
}
