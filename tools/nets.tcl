set pair_nets {DA DB GA GB}

proc fail {message} {
    puts "nets: $message"
    exit 1
}

set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

# an optional scale, and an optional unit after it (0.5f and 0.5fF are both
# femtofarads, as in ngspice)
proc spice_value {text} {
    array set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase "^($::number)(?:(meg|\[tgkmunpfa\])f?)?\$" $text - value suffix]} {
        return -code error "$text is not a number"
    }
    if {$suffix ne ""} {
        set value [expr {$value * $scale([string tolower $suffix])}]
    }
    return [expr {double($value)}]
}

proc plain_number {text} {
    if {![regexp "^$::number\$" $text]} {
        return -code error "$text is not a number"
    }
    return [expr {double($text)}]
}

proc read_lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # continuation lines join the line above
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# devices are {name drain gate source body parameters}, capacitors {a b farads}
proc read_netlist {path} {
    set lines [read_lines $path]
    if {![llength [lsearch -all -regexp -nocase $lines {^\.subckt\s}]]} {
        fail "$path holds no .subckt"
    }
    set netlist [dict create name {} ports {} devices {} capacitors {} nodes {}]
    set state before
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set word [string tolower [lindex $fields 0]]
        if {$word eq ".subckt"} {
            if {$state ne "before"} {
                fail "$path holds more than one subcircuit"
            }
            if {[llength $fields] < 2} {
                fail "$path has a .subckt without a name"
            }
            dict set netlist name [lindex $fields 1]
            dict set netlist ports [lrange $fields 2 end]
            set state inside
            continue
        }
        if {$word eq ".ends"} {
            set state after
            continue
        }
        if {$word eq ".end" && $state eq "after"} {
            continue
        }
        if {$state ne "inside" && [string match {[xrc]*} $word]} {
            fail "$path has an element outside its subcircuit: $line"
        }
        switch -glob -- $word {
            x* {
                if {[llength $fields] < 6} {
                    fail "$path has a device line with too few fields: $line"
                }
                set parameters {}
                foreach field [lrange $fields 6 end] {
                    if {![regexp {^([^=]+)=(.*)$} $field - key value]
                            || [catch {plain_number $value} value]} {
                        fail "$path has a device parameter that is not a number in um: $line"
                    }
                    dict set parameters [string tolower $key] $value
                }
                dict lappend netlist devices [list {*}[lrange $fields 0 4] $parameters]
                dict lappend netlist nodes {*}[lrange $fields 1 4]
            }
            r* - c* {
                if {[llength $fields] != 4} {
                    fail "$path has an element line without exactly two nodes and a value: $line"
                }
                if {[catch {spice_value [lindex $fields 3]} value]} {
                    fail "$path has an element value that is not a number: $line"
                }
                if {[string match c* $word]} {
                    dict lappend netlist capacitors [list {*}[lrange $fields 1 2] $value]
                }
                dict lappend netlist nodes {*}[lrange $fields 1 2]
            }
            default {
                fail "$path has a line that is not understood: $line"
            }
        }
    }
    if {$state ne "after"} {
        fail "$path is cut off: its subcircuit has no .ends"
    }
    return $netlist
}

# DA, DA.t3 (magic's own) and DA__label0xt2 (signoff extract) are pieces of DA
proc on_net {node net} {
    expr {$node eq $net || [string first "$net." $node] == 0 || [string first "${net}__" $node] == 0}
}

proc parameter {path device key} {
    set parameters [lindex $device 5]
    if {![dict exists $parameters $key]} {
        fail "$path has a device without $key: [lindex $device 0]"
    }
    return [dict get $parameters $key]
}

proc multiplier {device} {
    set parameters [lindex $device 5]
    expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}
}

proc gate_area {path netlist} {
    set area 0.0
    foreach device [dict get $netlist devices] {
        set gate [lindex $device 2]
        if {[on_net $gate GA] || [on_net $gate GB]} {
            set area [expr {$area + [multiplier $device] * [parameter $path $device w] * [parameter $path $device l]}]
        }
    }
    return $area
}

# the cell box is the extent of every paint and label rectangle of the .mag;
# the checkpaint rectangle is only the area magic redraws
proc cell_area {path} {
    set lines [read_lines $path]
    if {[lindex $lines 0] ne "magic" || [lsearch -exact $lines "tech sky130A"] < 0} {
        fail "$path is not a sky130A magic cell"
    }
    # lambda of sky130A in um, divided by magscale
    set unit 0.01
    set box {}
    set section {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        switch -glob -- $line {
            "magscale *" {
                lassign $fields - numerator denominator
                set unit [expr {0.01 * $numerator / $denominator}]
            }
            "<< * >>" { set section [lindex $fields 1] }
            "use *" { fail "$path holds subcells, whose extent is not read" }
            "rect *" - "rlabel *" - "flabel *" {
                if {$section eq "checkpaint"} {
                    continue
                }
                # a label has its layer and perhaps the sticky flag s first
                set corners [lrange $fields 1 end]
                if {[lindex $fields 0] ne "rect"} {
                    set corners [lrange $corners [expr {[lindex $corners 1] eq "s" ? 2 : 1}] end]
                }
                lassign $corners x1 y1 x2 y2
                foreach value [list $x1 $y1 $x2 $y2] {
                    if {![string is integer -strict $value]} {
                        fail "$path has a rectangle that is not understood: $line"
                    }
                }
                if {![llength $box]} {
                    set box [list $x1 $y1 $x2 $y2]
                }
                lassign $box left bottom right top
                set box [list [expr {min($left, $x1)}] [expr {min($bottom, $y1)}] \
                    [expr {max($right, $x2)}] [expr {max($top, $y2)}]]
            }
        }
    }
    if {![llength $box]} {
        fail "$path holds no paint"
    }
    lassign $box left bottom right top
    return [expr {($right - $left) * ($top - $bottom) * $unit * $unit}]
}

if {$argc < 2 || $argc > 3} {
    puts "usage: tclsh tools/nets.tcl EXTRACTED REFERENCE \[MAG\]"
    exit 1
}
lassign $argv extracted_path reference_path mag_path
set extracted [read_netlist $extracted_path]
set reference [read_netlist $reference_path]
set cell [dict get $reference name]

if {[dict get $extracted name] ne $cell} {
    fail "$extracted_path holds [dict get $extracted name], the reference $cell"
}
foreach net $pair_nets {
    if {$net ni [dict get $reference ports]} {
        fail "$reference_path has no port $net, so $cell is not a pair"
    }
}
foreach port [dict get $reference ports] {
    if {$port ni [dict get $extracted ports]} {
        fail "$extracted_path lacks port $port of $cell"
    }
}
foreach net $pair_nets {
    set found 0
    foreach node [dict get $extracted nodes] {
        if {[on_net $node $net]} {
            set found 1
            break
        }
    }
    if {!$found} {
        fail "$extracted_path has no element on net $net"
    }
}

# figures
set figures {}
foreach net $pair_nets {
    set junction 0.0
    foreach device [dict get $extracted devices] {
        lassign $device - drain - source
        if {[on_net $drain $net]} {
            set junction [expr {$junction + [multiplier $device] * [parameter $extracted_path $device ad]}]
        }
        if {[on_net $source $net]} {
            set junction [expr {$junction + [multiplier $device] * [parameter $extracted_path $device as]}]
        }
    }
    set wiring 0.0
    foreach capacitor [dict get $extracted capacitors] {
        lassign $capacitor a b farads
        if {[on_net $a $net] != [on_net $b $net]} {
            set wiring [expr {$wiring + $farads * 1e15}]
        }
    }
    set name [string tolower $net]
    lappend figures ${name}_junction_um2 $junction ${name}_wiring_ff $wiring
}

# the reference says which devices are dummies, the extraction must agree
set gate [gate_area $reference_path $reference]
set extracted_gate [gate_area $extracted_path $extracted]
if {$gate <= 0} {
    fail "$reference_path has no device with its gate on GA or GB"
}
if {abs($extracted_gate - $gate) > 1e-6 * $gate} {
    fail "gate area on GA and GB is [format %.6g $extracted_gate] um2 in $extracted_path,\
        [format %.6g $gate] um2 in the reference"
}
lappend figures gate_area_um2 $gate
if {$mag_path ne ""} {
    lappend figures cell_area_um2 [cell_area $mag_path]
}

foreach {name value} $figures {
    puts "$name = [format %.6g $value]"
}
