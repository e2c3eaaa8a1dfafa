# tclsh extract/tc.tcl NETLIST OUT: the kit's interconnect temperature
# coefficients on every wiring resistor of a magic rc netlist. Pure Tcl, so
# the benches source it as well.
#
# Magic writes each wiring resistor at its 27 C value, with no coefficient
# and no layer. Every one gets the same tc1 and tc2 about 27 C (ngspice's
# tnom), chosen so that it reads as high as the highest layer at -40 C and
# at 125 C (doc/design.rst, "Wiring over temperature", says where that
# bounds a row). A temper expression would give each layer its own curve,
# but ngspice evaluates it again at every time point.

source [file join [file dirname [file dirname [file normalize [info script]]]] gen draw.tcl]

namespace eval tc {
    # magic's resistive layers and contacts, each with the kit's model
    variable layers {
        mvndiff rndiff_v5 mvpdiff rpdiff_v5 li sky130_fd_pr__res_generic_l1
        metal1 sky130_fd_pr__res_generic_m1 metal2 sky130_fd_pr__res_generic_m2
        metal3 sky130_fd_pr__res_generic_m3 metal4 sky130_fd_pr__res_generic_m4
        metal5 sky130_fd_pr__res_generic_m5 licon_ndiff mrcn licon_pdiff mrcp
        licon_poly mrcp1 mcon mrcl1 via1 mrcvia via2 mrcvia2 via3 mrcvia3 via4 mrcvia4
    }
    variable nominal 27.0
    variable ends {-40.0 125.0}
}

proc tc::fail {message} {
    return -code error -errorcode TC "tc: $message"
}

proc tc::kit_file {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_resistors.spice]
}

proc tc::read_file {path what} {
    if {[catch {oshmatch::read_text $path $what} text]} {
        fail $text
    }
    return $text
}

# tc1, tc2 and tref of every layer, from the kit's resistor models
proc tc::kit_layers {text path} {
    variable layers
    set params [dict create]
    set models [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line - name value]} {
            dict set params $name $value
        } elseif {[regexp {^\.model\s+(\w+)\s+r\s+(.*)$} $line - name settings]} {
            dict set models $name $settings
        }
    }
    set found [dict create]
    foreach {layer model} $layers {
        if {![dict exists $models $model]} {
            fail "$path has no model $model for $layer"
        }
        set settings [dict get $models $model]
        set values {}
        foreach key {tc1 tc2 tref} {
            if {![regexp "(?:^|\\s)$key\\s*=\\s*\\{?(\\w+|\[-+.0-9eE\]+)\\}?" $settings - value]} {
                fail "$path: the model $model has no $key"
            }
            if {[dict exists $params $value]} {
                set value [dict get $params $value]
            }
            if {![string is double -strict $value]} {
                fail "$path: $key of $model is '$value', not a number"
            }
            lappend values $value
        }
        dict set found $layer $values
    }
    return $found
}

# a layer's resistance at temp over its value at 27 C
proc tc::ratio {coefficients temp} {
    variable nominal
    lassign $coefficients tc1 tc2 tref
    set at [expr {1 + $tc1 * ($temp - $tref) + $tc2 * ($temp - $tref) ** 2}]
    set base [expr {1 + $tc1 * ($nominal - $tref) + $tc2 * ($nominal - $tref) ** 2}]
    return [expr {$at / $base}]
}

# the pair about 27 C through the highest ratio of any layer at each end:
# {tc1 tc2 {layer ratio} at -40 C {layer ratio} at 125 C}
proc tc::bound {layers} {
    variable nominal
    variable ends
    set highest {}
    foreach temp $ends {
        set best {}
        dict for {layer coefficients} $layers {
            set value [ratio $coefficients $temp]
            if {![llength $best] || $value > [lindex $best 1]} {
                set best [list $layer $value]
            }
        }
        lappend highest $best
    }
    lassign $ends cold hot
    set a1 [expr {$cold - $nominal}]
    set b1 [expr {$hot - $nominal}]
    set ya [expr {[lindex $highest 0 1] - 1}]
    set yb [expr {[lindex $highest 1 1] - 1}]
    # ya = tc1 a1 + tc2 a1^2 and yb = tc1 b1 + tc2 b1^2
    set det [expr {$a1 * $b1 * $b1 - $b1 * $a1 * $a1}]
    set tc1 [expr {($ya * $b1 * $b1 - $yb * $a1 * $a1) / $det}]
    set tc2 [expr {($a1 * $yb - $b1 * $ya) / $det}]
    return [list $tc1 $tc2 {*}$highest]
}

# the pair of the installed kit
proc tc::kit_bound {} {
    set path [kit_file]
    return [lrange [bound [kit_layers [read_file $path "kit's resistor models"] $path]] 0 1]
}

# every wiring resistor of a netlist with tc1 and tc2: {text count}. A line
# whose value is a kit model keeps the model's own coefficients
proc tc::annotate {text path tc1 tc2} {
    set out {}
    set count 0
    set number 0
    set pending {}
    set control 0
    foreach line [concat [split $text \n] [list ""]] {
        incr number
        if {[string match "+*" $line] && [llength $pending]} {
            lset pending 1 "[lindex $pending 1] [string trimleft [string range $line 1 end]]"
            continue
        }
        if {[llength $pending]} {
            lassign $pending at joined
            set fields [regexp -all -inline {\S+} $joined]
            set where "$path:$at"
            if {[llength $fields] < 4} {
                fail "$where: garbled resistor line '$joined'"
            }
            set value [lindex $fields 3]
            if {[string match -nocase "sky130_fd_pr__*" $value]} {
                lappend out $joined
            } elseif {[llength $fields] != 4} {
                fail "$where: resistor line with more than a value '$joined'"
            } elseif {![string is double -strict $value] || $value <= 0} {
                fail "$where: garbled resistor value in '$joined'"
            } else {
                lappend out "$joined tc1=[format %.6g $tc1] tc2=[format %.6g $tc2]"
                incr count
            }
            set pending {}
        }
        if {[regexp -nocase {^\s*\.control\M} $line]} {
            set control 1
        } elseif {[regexp -nocase {^\s*\.endc\M} $line]} {
            set control 0
        }
        if {!$control && [regexp -nocase {^r\S*\s} $line]} {
            set pending [list $number $line]
        } else {
            lappend out $line
        }
    }
    return [list [join [lrange $out 0 end-1] \n] $count]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh extract/tc.tcl NETLIST OUT"
        exit 2
    }
    lassign $::argv source target
    if {[catch {
        lassign [tc::kit_bound] tc1 tc2
        lassign [tc::annotate [tc::read_file $source netlist] $source $tc1 $tc2] text count
        set channel [open $target w]
        puts -nonewline $channel $text
        close $channel
    } message]} {
        puts stderr $message
        exit 2
    }
    puts "tc: $target, $count wiring resistors at tc1=[format %.6g $tc1] tc2=[format %.6g $tc2]"
}
