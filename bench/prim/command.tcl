# one ngspice run a cell, for a bench that signoff runs as a command. the
# time of one deck of many extracted cells grew with about the 1.7th to 2nd
# power of its element count, while a deck of one cell depends on that cell

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] extract tc.tcl]

proc signoff_paths {} {
    set paths {}
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set: this runs under signoff, or with the three paths that signoff sets"
        }
        lappend paths [file normalize $::env($name)]
    }
    return $paths
}

# the cells named on the command line, or every cell of options; a name
# that options does not hold ends the command
proc chosen_cells {script kind options names} {
    if {![llength $names]} {
        return [dict keys $options]
    }
    foreach name $names {
        if {![dict exists $options $name]} {
            puts stderr "$script: $name is no $kind of the sweep"
            exit 2
        }
    }
    return $names
}

# the subcircuit of each named cell, with every line that lies outside them,
# so that a deck parses its own cell and none of the others
proc netlist_parts {path names} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set wanted [lmap name $names {string tolower $name}]
    set shared {}
    set parts [dict create]
    set cell ""
    set depth 0
    foreach line [split $text \n] {
        if {$cell eq "" && [regexp -nocase {^\s*\.subckt\s+(\S+)} $line - name]
                && [string tolower $name] in $wanted} {
            set cell [string tolower $name]
            set depth 0
        }
        if {$cell eq ""} {
            lappend shared $line
            continue
        }
        dict lappend parts $cell $line
        if {[regexp -nocase {^\s*\.subckt\M} $line]} {
            incr depth
        } elseif {[regexp -nocase {^\s*\.ends\M} $line]} {
            incr depth -1
            if {$depth == 0} {
                set cell ""
            }
        }
    }
    if {$cell ne ""} {
        error "$path ends inside the subcircuit $cell"
    }
    set result [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {[dict exists $parts $key]} {
            dict set result $name [join [concat $shared [dict get $parts $key]] \n]\n
        }
    }
    return $result
}

proc run_ngspice {folder name} {
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message options]
    cd $here
    if {!$status} {
        return 0
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [lindex $code 2]
    }
    return "ngspice did not run: $message"
}

# what one log gives: the values of each figure, its notices, and why the
# cell fails, or nothing where it passes. every figure must appear as often
# as counts says, as a number, and ngspice must end with no error
proc deck_result {log status counts refusal notice} {
    set values [dict create]
    set notices {}
    set errors {}
    set refused {}
    set garbled {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (.*)$} $line - figure value] && [dict exists $counts $figure]} {
            if {[string is double -strict $value]} {
                dict lappend values $figure $value
            } else {
                lappend garbled $line
            }
        } elseif {$refusal ne "" && [regexp $refusal $line]} {
            lappend refused $line
        } elseif {$notice ne "" && [regexp $notice $line]} {
            lappend notices $line
        } elseif {[regexp -nocase {^\s*error\M} $line]} {
            lappend errors [string trim $line]
        }
    }
    set reason ""
    if {[llength $refused]} {
        set reason [lindex $refused 0]
    } elseif {![string is integer -strict $status]} {
        set reason $status
    } elseif {[llength $errors]} {
        set reason "ngspice: [lindex $errors 0]"
    } elseif {$status != 0} {
        set reason "ngspice exited with $status"
    } elseif {[llength $garbled]} {
        set reason "no number in '[lindex $garbled 0]'"
    } else {
        dict for {figure count} $counts {
            set found [expr {[dict exists $values $figure] ? [llength [dict get $values $figure]] : 0}]
            if {$found != $count} {
                set reason "$found values of $figure, $count wanted"
                break
            }
        }
    }
    return [list $values $notices $reason]
}

# runs the deck of every cell in turn, one ngspice at a time, because signoff
# already runs a command at each corner and temperature side by side. cells
# maps each name to the count of every figure that its deck prints, and deck
# is a command prefix called with the name and the lines that include the
# models and the cell, whose wiring carries the kit's temperature
# coefficients (extract/tc.tcl). the figures come out in the order of cells, and every
# cell that fails is named on one line after them: the deck's own refusal
# where it printed one. the result is 1 if any cell failed
proc run_cells {cells deck refusal {notice ""}} {
    lassign [signoff_paths] header netlist folder
    set parts [netlist_parts $netlist [dict keys $cells]]
    lassign [tc::kit_bound] tc1 tc2
    set failures {}
    dict for {name counts} $cells {
        if {![dict exists $parts $name]} {
            lappend failures "deck failed: $name: no subcircuit $name in $netlist"
            continue
        }

        # the wiring follows the kit's interconnect over temperature
        if {[catch {tc::annotate [dict get $parts $name] $netlist $tc1 $tc2} result]} {
            lappend failures "deck failed: $name: $result"
            continue
        }
        lassign $result text
        set part [file join $folder $name.spice]
        oshmatch::write_text $part $text
        set prologue ".include \"$header\"\n.include \"$part\"\n"
        oshmatch::write_text [file join $folder $name.sp] [{*}$deck $name $prologue]
        set status [run_ngspice $folder $name]
        set channel [open [file join $folder $name.log]]
        set log [read $channel]
        close $channel
        lassign [deck_result $log $status $counts $refusal $notice] values notices reason
        foreach figure [dict keys $counts] {
            if {[dict exists $values $figure]} {
                foreach value [dict get $values $figure] {
                    puts "$figure = $value"
                }
            }
        }
        foreach line $notices {
            puts $line
        }
        flush stdout
        if {$reason ne ""} {
            if {$refusal ne "" && [regexp $refusal $reason]} {
                lappend failures $reason
            } else {
                lappend failures "deck failed: $name: $reason (see $name.log)"
            }
        }
    }
    foreach line $failures {
        puts $line
    }
    return [expr {[llength $failures] > 0}]
}

# an array bench: every group after the first prints its ratio error and
# group 1 the figure of one unit; cell_deck is the script's own
proc run_arrays {script kind generator unit names} {
    set options [oshmatch::sweep_sets $generator]
    set cells [dict create]
    foreach name [chosen_cells $script $kind $options $names] {
        set groups [llength [dict get $options $name groups]]
        dict set cells $name [list ratio_err_pct [expr {$groups - 1}] $unit 1]
    }
    return [run_cells $cells [list cell_deck $options] ""]
}
