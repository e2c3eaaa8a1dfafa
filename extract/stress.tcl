# sa and sb of every MOS finger, measured on the flat layout, added to
# Magic's rc netlist. Pure Tcl: magic sources it in extract/rc.tcl, and the
# tests run it in tclsh. Of the generators it needs only the number
# helpers, so a change to a generator reaches the key through the layout.
source [file join [file dirname [file dirname [file normalize [info script]]]] gen draw.tcl]

namespace eval stress {
    # gate layer of each model, and the layers that make up its diffusion
    variable models {
        sky130_fd_pr__nfet_g5v0d10v5 {mvnmos {mvnmos mvndiff mvndiffc mvpsubdiff mvpsubdiffcont}}
        sky130_fd_pr__pfet_g5v0d10v5 {mvpmos {mvpmos mvpdiff mvpdiffc mvnsubdiff mvnsubdiffcont}}
    }
}

proc stress::fail {message} {
    return -code error -errorcode STRESS "stress: $message"
}

proc stress::read_text {path what} {
    if {[catch {oshmatch::read_text $path $what} text]} {
        fail $text
    }
    return $text
}

proc stress::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# rectangles by layer of a flat .mag
proc stress::mag_rects {text path} {
    set rects [dict create]
    set layer ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^<< (\S+) >>$} $line - layer]} {
            continue
        }
        if {[string match "use *" $line]} {
            fail "$path:$number: the layout has subcells, flatten it first"
        }
        if {[string match "rect *" $line]} {
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line - x0 y0 x1 y1]
                || $x1 <= $x0 || $y1 <= $y0} {
                fail "$path:$number: garbled rectangle '$line'"
            }
            dict lappend rects $layer [list $x0 $y0 $x1 $y1]
        }
    }
    if {[lindex [split $text \n] 0] ne "magic"} {
        fail "$path is not a magic layout"
    }
    return $rects
}

# two rectangles touch when they share an edge of some length or overlap
proc stress::touch {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set x [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set y [expr {min($ay1, $by1) - max($ay0, $by0)}]
    return [expr {($x > 0 && $y >= 0) || ($x >= 0 && $y > 0)}]
}

# connected groups of rectangles, each {box area members}
proc stress::groups {rects} {
    set count [llength $rects]
    set parent {}
    for {set k 0} {$k < $count} {incr k} {
        lappend parent $k
    }
    set order [lsort -integer -indices [lmap r $rects {lindex $r 0}]]
    foreach i $order {
        set a [lindex $rects $i]
        foreach j $order {
            set b [lindex $rects $j]
            if {[lindex $b 0] > [lindex $a 2]} {
                break
            }
            if {$i != $j && [touch $a $b]} {
                set ri [root $parent $i]
                set rj [root $parent $j]
                if {$ri != $rj} {
                    lset parent $ri $rj
                }
            }
        }
    }
    set found [dict create]
    for {set k 0} {$k < $count} {incr k} {
        dict lappend found [root $parent $k] [lindex $rects $k]
    }
    set result {}
    foreach members [dict values $found] {
        set area 0
        foreach r $members {
            lassign $r x0 y0 x1 y1
            incr area [expr {($x1 - $x0) * ($y1 - $y0)}]
        }
        lappend result [list [bbox $members] $area $members]
    }
    return $result
}

proc stress::bbox {rects} {
    lassign [lindex $rects 0] X0 Y0 X1 Y1
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        set X0 [expr {min($X0, $x0)}]
        set Y0 [expr {min($Y0, $y0)}]
        set X1 [expr {max($X1, $x1)}]
        set Y1 [expr {max($Y1, $y1)}]
    }
    return [list $X0 $Y0 $X1 $Y1]
}

proc stress::root {parent k} {
    while {[lindex $parent $k] != $k} {
        set k [lindex $parent $k]
    }
    return $k
}

proc stress::is_rectangle {group} {
    lassign $group box area
    lassign $box x0 y0 x1 y1
    return [expr {$area == ($x1 - $x0) * ($y1 - $y0)}]
}

proc stress::inside {x y box} {
    lassign $box x0 y0 x1 y1
    return [expr {$x >= $x0 && $x < $x1 && $y >= $y0 && $y < $y1}]
}

# device records of a .ext or .res.ext: model, lower-left corner and the
# quoted terminal names (substrate, gate, then the others), sorted and in order
proc stress::ext_devices {text path} {
    set devices {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match "device *" $line]} {
            continue
        }
        if {![regexp {^device \S+ (\S+) (-?\d+) (-?\d+) -?\d+ -?\d+ } $line - model x y]} {
            fail "$path:$number: garbled device record"
        }
        set names [regexp -all -inline {"[^"]*"} $line]
        if {[llength $names] < 3} {
            fail "$path:$number: device record with [llength $names] terminals"
        }
        set terminals [lmap n $names {string trim $n \"}]
        lappend devices [dict create model $model x $x y $y \
            gate [lindex $terminals 1] names [lsort $terminals] terminals $terminals]
    }
    return $devices
}

# name=value settings of a device line as a dict; every value a number
proc stress::settings {words garbled} {
    set size [dict create]
    foreach setting $words {
        if {![regexp {^(\w+)=(.*)$} $setting - key value] || ![oshmatch::number $value]} {
            fail $garbled
        }
        dict set size $key $value
    }
    return $size
}

# netlist lines with continuations joined, each {number text}
proc stress::spice_lines {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match "+*" $line] && [llength $lines]} {
            lassign [lindex $lines end] first joined
            lset lines end [list $first "$joined [string trimleft [string range $line 1 end]]"]
        } else {
            lappend lines [list $number $line]
        }
    }
    return $lines
}

# every gate of the layout with the diffusion island it lies on, in layout units
proc stress::gates {rects model} {
    variable models
    lassign [dict get $models $model] gate_layer layers
    set gate_rects {}
    if {[dict exists $rects $gate_layer]} {
        set gate_rects [dict get $rects $gate_layer]
    }
    set diff_rects {}
    foreach layer $layers {
        if {[dict exists $rects $layer]} {
            lappend diff_rects {*}[dict get $rects $layer]
        }
    }
    set islands [groups $diff_rects]
    set gates {}
    foreach gate [groups $gate_rects] {
        lassign $gate box
        lassign $box x0 y0 x1 y1
        # the gate layer is part of the islands, so one of them holds it
        foreach candidate $islands {
            if {[lsearch -exact [lindex $candidate 2] [lindex $gate 2 0]] >= 0} {
                set island $candidate
                break
            }
        }
        lappend gates [dict create box $box island $island gate $gate]
    }
    return $gates
}

# sa and sb of one gate, with its channel length and width, in units
proc stress::distances {entry where} {
    set gate [dict get $entry gate]
    set island [dict get $entry island]
    if {![is_rectangle $gate]} {
        fail "$where: the gate is not a rectangle"
    }
    if {![is_rectangle $island]} {
        fail "$where: the diffusion of the gate is not a rectangle"
    }
    lassign [dict get $entry box] x0 y0 x1 y1
    lassign [lindex $island 0] X0 Y0 X1 Y1
    if {$y0 == $Y0 && $y1 == $Y1 && $x0 > $X0 && $x1 < $X1} {
        return [list [expr {$x0 - $X0}] [expr {$X1 - $x1}] [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    }
    if {$x0 == $X0 && $x1 == $X1 && $y0 > $Y0 && $y1 < $Y1} {
        return [list [expr {$y0 - $Y0}] [expr {$Y1 - $y1}] [expr {$y1 - $y0}] [expr {$x1 - $x0}]]
    }
    fail "$where: the gate does not cross its diffusion"
}

# the annotated netlist text; scale is um per layout unit
proc stress::annotate {spice_path ext_path mag_path scale {reference ""}} {
    variable models
    set spice [read_text $spice_path netlist]
    set records [ext_devices [read_text $ext_path "extraction record"] $ext_path]
    set rects [mag_rects [read_text $mag_path layout] $mag_path]
    set gates [dict create]
    dict for {model -} $models {
        dict set gates $model [stress::gates $rects $model]
    }

    set ports ""
    if {$reference ne ""} {
        foreach entry [spice_lines [read_text $reference "reference netlist"]] {
            set line [lindex $entry 1]
            if {[string match -nocase ".subckt *" $line]} {
                set ports [lrange $line 2 end]
                break
            }
        }
    }

    set out {}
    set devices 0
    set used {}
    set subckt 0
    foreach entry [spice_lines $spice] {
        lassign $entry number line
        set where "$spice_path:$number"
        if {[string match -nocase ".subckt *" $line]} {
            set subckt 1
            if {$ports ne "" && [lrange $line 2 end] ne $ports} {
                fail "$where: ports [lrange $line 2 end], the reference has $ports"
            }
        }
        if {![string match -nocase "x*" $line]} {
            lappend out $line
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set field [lsearch -regexp $fields {^sky130_fd_pr__\w*fet\w*$}]
        if {$field < 0} {
            lappend out $line
            continue
        }
        set model [lindex $fields $field]
        if {$field != 5} {
            fail "$where: garbled device line '$line'"
        }
        if {![dict exists $models $model]} {
            fail "$where: no diffusion layers are known for $model"
        }
        set name [lindex $fields 0]
        set nodes [lrange $fields 1 4]
        set size [settings [lrange $fields 6 end] "$where: garbled device line '$line'"]
        if {![dict exists $size w] || ![dict exists $size l]} {
            fail "$where: device $name has no w or l"
        }
        if {[dict exists $size sa] || [dict exists $size sb]} {
            fail "$where: device $name already has sa or sb"
        }

        # the record of this device, then its gate
        set found {}
        foreach record $records {
            if {[dict get $record model] eq $model && [dict get $record gate] eq [lindex $nodes 1]
                && [dict get $record names] eq [lsort $nodes]} {
                lappend found $record
            }
        }
        if {[llength $found] != 1} {
            fail "$where: device $name ([join $nodes]) matches [llength $found] extraction records, one expected"
        }
        set record [lindex $found 0]
        set x [dict get $record x]
        set y [dict get $record y]
        set at "device $name at ([oshmatch::fmt [expr {$x * $scale}]], [oshmatch::fmt [expr {$y * $scale}]])"
        set hit {}
        foreach gate [dict get $gates $model] {
            if {[inside $x $y [dict get $gate box]]} {
                lappend hit $gate
            }
        }
        if {[llength $hit] != 1} {
            fail "$where: $at lies on no gate of the layout"
        }
        set key [dict get [lindex $hit 0] box]
        if {$key in $used} {
            fail "$where: $at shares its gate with another device"
        }
        lappend used $key
        lassign [distances [lindex $hit 0] "$where: $at"] sa sb l w
        foreach {drawn given what} [list $w [dict get $size w] w $l [dict get $size l] l] {
            if {abs($drawn * $scale - $given) > $scale / 2} {
                fail "$where: $at has $what=$given in the netlist and [oshmatch::fmt [expr {$drawn * $scale}]] in the layout"
            }
        }
        lappend out "$line sa=[oshmatch::fmt [expr {$sa * $scale}]] sb=[oshmatch::fmt [expr {$sb * $scale}]]"
        incr devices
    }
    if {!$subckt} {
        fail "$spice_path holds no .subckt"
    }
    set known [llength [lmap r $records {expr {[dict exists $models [dict get $r model]] ? 1 : [continue]}}]]
    if {$devices != $known} {
        fail "$spice_path has $devices MOS device lines, the extraction records $known"
    }
    return [list [join $out \n] $devices]
}

# a GDS stream with the dates of BGNLIB and BGNSTR cleared, so that two
# drawings of the same layout compare equal
proc stress::gds_undated {path} {
    if {![file readable $path]} {
        fail "cannot read the layout $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    set out {}
    set at 0
    set type -1
    while {$at < $size} {
        if {$at + 4 > $size || ![binary scan $data @${at}Sucu length type] || $length < 4
            || $at + $length > $size} {
            fail "$path: garbled GDS record at byte $at"
        }
        set record [string range $data $at [expr {$at + $length - 1}]]
        # BGNLIB and BGNSTR hold two dates of six 2-byte words
        if {($type == 0x01 || $type == 0x05) && $length == 28} {
            set record [string range $record 0 3][string repeat \0 24]
        }
        append out $record
        incr at $length
        # ENDLIB, then padding
        if {$type == 0x04} {
            break
        }
    }
    if {$type != 0x04} {
        fail "$path: no ENDLIB record"
    }
    return $out
}

# md5 of what a cell's extraction reads: its layout without dates, its
# reference netlist, the scripts, and the kit and magic (tools_key)
proc stress::input_key {gds netlist sources {tools ""}} {
    package require md5
    set text "gds [md5::md5 -hex [gds_undated $gds]]\n"
    foreach path [list $netlist {*}$sources] {
        append text "[file tail $path] [md5::md5 -hex [read_text $path input]]\n"
    }
    append text $tools
    return [md5::md5 -hex $text]
}

# the kit's folder with every symbolic link resolved, the magic files that
# the rcfile loads, and magic's version
proc stress::tools_key {{pdk_root ""} {version ""}} {
    package require md5
    if {$pdk_root eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            fail "PDK_ROOT is not set"
        }
        set pdk_root $::env(PDK_ROOT)
    }
    if {$version eq ""} {
        set version [magic_version]
    }
    set resolved [file dirname [file normalize [file join $pdk_root sky130A]]]
    set text "pdk_root $resolved\nmagic $version\n"
    foreach name {sky130A.tech sky130A.magicrc sky130A.tcl} {
        set path [file join $resolved sky130A libs.tech magic $name]
        append text "$name [md5::md5 -hex [read_text $path "kit's magic file"]]\n"
    }
    return $text
}

proc stress::magic_version {} {
    if {[auto_execok magic] eq ""} {
        fail "magic is not on PATH"
    }
    if {[catch {exec magic --version 2>@1} version] || ![regexp {^\d+\.\d+\.\d+$} [string trim $version]]} {
        fail "magic --version gave no version: [string trim $version]"
    }
    return [string trim $version]
}

namespace eval stress {
    variable folder [file dirname [file normalize [info script]]]
}

# the extraction scripts and the generator file they source
proc stress::sources {} {
    variable folder
    return [concat [lsort [glob -directory $folder *.tcl]] [list [file join [file dirname $folder] gen draw.tcl]]]
}
