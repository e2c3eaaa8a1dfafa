package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join tests cases nets]
set scratch [file join build test-nets run[pid]]
file delete -force $scratch
file mkdir $scratch

proc nets {args} {
    set status 0
    if {[catch {exec tclsh tools/nets.tcl {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# exit status, line count and text of a refusal
proc refusal {args} {
    lassign [nets {*}$args] status output
    list $status [llength [split $output \n]] $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output - value]} {
        return "no $name"
    }
    return $value
}

# a copy of a case with regsub edits applied line by line; an edit that
# matches nothing is an error, so no test passes on an unchanged file
proc variant {name from args} {
    set channel [open [file join $::cases $from]]
    set text [read $channel]
    close $channel
    foreach {pattern replacement} $args {
        if {![regsub -all -line -- $pattern $text $replacement text]} {
            error "variant $name: $pattern matches nothing in $from"
        }
    }
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set reference [file join $cases reference.spice]
set mag [file join $cases cell.mag]
set hand {da_junction_um2 = 0.5
da_wiring_ff = 1.3
db_junction_um2 = 0.3
db_wiring_ff = 0.75
ga_junction_um2 = 0
ga_wiring_ff = 0.125
gb_junction_um2 = 0
gb_wiring_ff = 0.1875
gate_area_um2 = 1.5
cell_area_um2 = 9}

# known sums
test nets-magic {pieces in magic's spelling give the hand sums} -body {
    nets [file join $cases magic.spice] $reference $mag
} -result [list 0 $hand]

test nets-signoff {pieces in the spelling of signoff extract give the same sums} -body {
    nets [file join $cases signoff.spice] $reference $mag
} -result [list 0 $hand]

test nets-no-mag {without a .mag the cell area is left out} -body {
    nets [file join $cases magic.spice] $reference
} -result [list 0 [join [lrange [split $hand \n] 0 end-1] \n]]

test nets-same-net {a capacitor between two pieces of one net does not count} -body {
    set output [lindex [nets [variant same_net.spice magic.spice \
        {^C0 DA.n0 DA.t1 0.5f$} {C0 DA.n0 DA.t1 40f} {^C4 GA GA.t0 2f$} {C4 GA GA.t0 40f}] $reference] 1]
    list [figure $output da_wiring_ff] [figure $output ga_wiring_ff]
} -result {1.3 0.125}

test nets-both-nets {a capacitor from DA to DB counts for both} -body {
    set output [lindex [nets [variant both_nets.spice magic.spice \
        {^C1 DA.t0 DB.t1 0.25f$} {C1 DA.t0 DB.t1 1.25f}] $reference] 1]
    list [figure $output da_wiring_ff] [figure $output db_wiring_ff]
} -result {2.3 1.75}

test nets-prefix {a net whose name only begins with DA is another net, DA__ is a piece} -body {
    set other [lindex [nets [variant other_net.spice magic.spice {^C8 DAB_1 } {C8 DA_1 }] $reference] 1]
    set piece [lindex [nets [variant piece.spice magic.spice {^C8 DAB_1 } {C8 DA__label9xn0 }] $reference] 1]
    list [figure $other da_wiring_ff] [figure $piece da_wiring_ff]
} -result {1.3 1.28}

# refusals
test nets-missing-file {a missing netlist fails} -body {
    refusal [file join $cases nothing_here.spice] $reference
} -match glob -result {1 1 {nets: cannot read *nothing_here.spice}}

test nets-missing-mag {a missing .mag fails} -body {
    refusal [file join $cases magic.spice] $reference [file join $cases nothing_here.mag]
} -match glob -result {1 1 {nets: cannot read *nothing_here.mag}}

test nets-device-value {a device parameter that is not a number fails} -body {
    refusal [variant device_value.spice magic.spice {ad=0.2 } {ad=0.2x }] $reference
} -match glob -result {1 1 {nets: *not a number*X1 *}}

test nets-device-short {a device line with too few fields fails} -body {
    refusal [variant device_short.spice magic.spice {^(X3 VSUB.t2 VSUB.t3 DB.t1) .*$} {\1}] $reference
} -match glob -result {1 1 {nets: *too few fields*X3 *}}

test nets-capacitor-value {a capacitor value that is not a number fails} -body {
    refusal [variant capacitor_value.spice magic.spice { 0.125f$} { 0.125q}] $reference
} -match glob -result {1 1 {nets: *not a number*C3 *}}

test nets-capacitor-short {a capacitor line with too few fields fails} -body {
    refusal [variant capacitor_short.spice magic.spice {^C7 DA.n0 0 0.03f$} {C7 DA.n0 0.03f}] $reference
} -match glob -result {1 1 {nets: *C7 *}}

test nets-resistor-value {a resistor value that is not a number fails} -body {
    refusal [variant resistor_value.spice magic.spice {^R3 DB DB.t0 1k$} {R3 DB DB.t0 one}] $reference
} -match glob -result {1 1 {nets: *not a number*R3 *}}

test nets-port-missing {a port of the reference missing from the extraction fails} -body {
    refusal [variant port_missing.spice magic.spice {DA DB GA} {DA GA} {DB\.t} {a_1_2#t} {^R3 DB } {R3 a_1_2#n }] $reference
} -match glob -result {1 1 {nets: *lacks port DB*}}

test nets-net-absent {a port net that no element touches fails} -body {
    refusal [variant net_absent.spice magic.spice {DB\.t} {a_1_2#t} {^R3 DB } {R3 a_1_2#n }] $reference
} -match glob -result {1 1 {nets: *no element on net DB}}

test nets-no-subckt {a netlist without .subckt fails} -body {
    refusal [variant no_subckt.spice magic.spice {^\.subckt.*$} {}] $reference
} -match glob -result {1 1 {nets: *no .subckt}}

test nets-cut-off {a netlist without .ends fails} -body {
    refusal [variant cut_off.spice magic.spice {^\.ends$} {}] $reference
} -match glob -result {1 1 {nets: *no .ends}}

test nets-other-cell {a reference of another cell fails} -body {
    refusal [file join $cases magic.spice] [variant other_cell.spice reference.spice {pair_hand} {pair_other}]
} -match glob -result {1 1 {nets: *pair_hand*pair_other*}}

test nets-dummy-gate {a reference that puts a dummy's gate on GA disagrees with the extraction} -body {
    refusal [file join $cases magic.spice] [variant dummy_gate.spice reference.spice {^XD1 DA VSUB} {XD1 DA GA}]
} -match glob -result {1 1 {nets: gate area *1.5 um2*2 um2*}}

# a real cell, drawn and extracted here so that the test follows the drawing
set cell pair_abba_n_w1_l0p5_f2
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set magic [expr {[info exists ::env(MAGIC)] ? $::env(MAGIC) : "magic"}]

proc real_cell {} {
    global cell scratch rcfile magic
    set build [file join $scratch build]
    set extracted [file join $scratch extracted $cell.spice]
    if {[file exists $extracted]} {
        return [list $build $extracted]
    }
    exec env OSHMATCH_BUILD=$build OSHMATCH_CELLS=$cell \
        $magic -dnull -noconsole -rcfile $rcfile gen/make_cells.tcl << {} 2>@1

    # the project's own extraction settings, with this test's drawing
    set channel [open signoff/primitives.toml]
    set config [read $channel]
    close $channel
    foreach {key folder suffix} {layout gds gds schematic spice spice} {
        if {![regsub -line "^$key = .*\$" $config "$key = \"$build/$folder/{cell}.$suffix\"" config]} {
            error "signoff/primitives.toml has no $key line"
        }
    }
    set channel [open [file join $scratch signoff.toml] w]
    puts -nonewline $channel $config
    close $channel
    exec signoff extract [file join $scratch signoff.toml] $cell --to [file join $scratch extracted] 2>@1
    return [list $build $extracted]
}

# the wiring alone, driven with 1 V ac on one port at a time with every other
# port at ground. at 1 MHz the wiring resistance moves the result by far less
# than the tolerance.
proc ngspice_capacitance {extracted} {
    global cell scratch
    set channel [open $extracted]
    set lines [split [read $channel] \n]
    close $channel
    set ports [lrange [lsearch -inline -regexp $lines {^\.subckt }] 2 end]
    set wiring [lsearch -all -inline -not -regexp $lines {^[Xx]}]
    set channel [open [file join $scratch wiring.spice] w]
    puts $channel [join $wiring \n]
    close $channel

    set deck [list "* wiring capacitance of $cell by ac current" ".include [file normalize [file join $scratch wiring.spice]]"]
    foreach net {DA DB GA GB} {
        set nodes [lmap port $ports {expr {$port eq $net ? "drive_$net" : 0}}]
        lappend deck "V$net drive_$net 0 dc 0 ac 1" "X$net $nodes $cell"
    }
    lappend deck .control "set num_threads=1" "ac lin 1 1e6 1e6"
    foreach net {DA DB GA GB} {
        lappend deck "let c$net = imag(-i(v$net)) / (2 * pi * 1e6) * 1e15" "echo capacitance $net = \$&c$net"
    }
    lappend deck .endc .end
    set channel [open [file join $scratch wiring.sp] w]
    puts $channel [join $deck \n]
    close $channel

    set output [exec env OMP_NUM_THREADS=1 ngspice -b [file join $scratch wiring.sp] << {} 2>@1]
    set found {}
    foreach {- net value} [regexp -all -inline -line {^capacitance (\S+) = (\S+)$} $output] {
        dict set found $net $value
    }
    return $found
}

test nets-real-ngspice {the wiring figures of a real cell agree with an ac current in ngspice} -body {
    lassign [real_cell] build extracted
    lassign [nets $extracted [file join $build spice $cell.spice]] status output
    if {$status} {
        error $output
    }
    set simulated [ngspice_capacitance $extracted]
    set off {}
    foreach net {DA DB GA GB} {
        set table [figure $output [string tolower $net]_wiring_ff]
        if {![dict exists $simulated $net] || abs($table - [dict get $simulated $net]) > 0.02 * $table} {
            lappend off "$net $table fF, ngspice [expr {[dict exists $simulated $net] ? [dict get $simulated $net] : {none}}]"
        }
    }
    set off
} -result {}

# each drain of the island pair is one end strip a finger: two fingers of
# W 1 um and licon.5c + licon.1 + licon.11 = 0.285 um give 0.57 um2
test nets-real-junction {the drain junctions of a real cell are the hand value} -body {
    lassign [real_cell] build extracted
    set output [lindex [nets $extracted [file join $build spice $cell.spice]] 1]
    lmap net {da db} {figure $output ${net}_junction_um2}
} -result {0.57 0.57}

test nets-real-box {the cell area of a real cell is magic's own box} -body {
    lassign [real_cell] build
    set mag [file join $build mag $cell.mag]
    set script [file join $scratch box.tcl]
    set channel [open $script w]
    puts $channel [join [list "load [file rootname $mag]" "select top cell" "units microns" \
        {puts "box [box width] [box height]"} "quit -noprompt"] \n]
    close $channel
    set output [exec $magic -dnull -noconsole -rcfile $rcfile $script << {} 2>@1]
    regexp -line {^box (\S+) (\S+)$} $output - width height
    set magic_area [expr {$width * $height}]
    set table [figure [lindex [nets [file join $scratch extracted $cell.spice] [file join $build spice $cell.spice] $mag] 1] cell_area_um2]
    expr {abs($table - $magic_area) < 1e-3}
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
if {!$failed} {
    file delete -force $scratch
}
