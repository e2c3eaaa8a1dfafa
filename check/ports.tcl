# tclsh check/ports.tcl EXTRACTED REFERENCE
# stands in for lvs on a lone guard ring, which signoff refuses for holding no
# device; exit 1 on a mismatch, 2 when an input can't be read

proc subckt {path} {
    if {![file readable $path]} {
        puts "FAIL ports: cannot read $path"
        exit 2
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set header {}
    set devices {}
    set ended 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set word [string tolower [lindex [split $line] 0]]
        switch -glob -- $word {
            .subckt {
                if {[llength $header]} {
                    puts "FAIL ports: $path holds more than one subcircuit"
                    exit 2
                }
                set header [lrange $line 1 end]
            }
            .ends { set ended 1 }
            x* - m* - q* - d* { lappend devices [lindex $line 0] }
            r* - c* {
                if {![llength $header] || $ended} {
                    puts "FAIL ports: $path has an element outside its subcircuit: $line"
                    exit 2
                }
            }
            default {
                puts "FAIL ports: $path has a line that is not understood: $line"
                exit 2
            }
        }
    }
    if {![llength $header] || !$ended} {
        puts "FAIL ports: $path holds no complete subcircuit"
        exit 2
    }
    return [list $header $devices]
}

lassign $argv extracted reference
if {$argc != 2} {
    puts "usage: tclsh check/ports.tcl EXTRACTED REFERENCE"
    exit 2
}
lassign [subckt $extracted] got got_devices
lassign [subckt $reference] want want_devices
set cell [lindex $want 0]
if {[llength $want_devices]} {
    puts "FAIL ports $cell: the reference holds devices ([join $want_devices]), so this check does not apply"
    exit 1
}
if {[llength $got_devices]} {
    puts "FAIL ports $cell: the layout holds devices ([join $got_devices])"
    exit 1
}
if {[lindex $got 0] ne $cell} {
    puts "FAIL ports $cell: the extracted subcircuit is [lindex $got 0]"
    exit 1
}
if {[lsort [lrange $got 1 end]] ne [lsort [lrange $want 1 end]]} {
    puts "FAIL ports $cell: ports [join [lrange $got 1 end]] against [join [lrange $want 1 end]]"
    exit 1
}
puts "PASS ports $cell: ports [join [lrange $want 1 end]], no device"
