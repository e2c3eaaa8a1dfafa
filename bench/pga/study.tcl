# tclsh bench/pga/study.tcl FOLDER [CANDIDATE...]
# writes FOLDER/CANDIDATE/POINT/BENCH/run.sp for the topology study and the
# list of run folders in FOLDER/runs.txt; make study runs them

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# the benches name devices of candidate a; those of b have the other polarity
set candidates {
    a {netlists {pga/pga.spice} cell pga vref 0.9 swap 0}
    b {netlists {pga/pga.spice pga/study/pga_b.spice} cell pga_b vref 1.6 swap 1}
}
set benches {dc gain ac loop range startup noise psrr op}

# the fastest point below 125 C is not a corner of the limits files
set extra_points {
    ff_36v_cold {process ff res low cap low vdd 3.6 temp -40}
}

set caller study
source [file join $root bench pga files.tcl]

# [[corner]] tables of a limits file, in order, as name {key value ...}
proc read_corners {path} {
    set corners {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq {[[corner]]}}]
            if {$inside} {
                lappend corners {}
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line - key value]} {
            fail "$path: cannot read '$line'"
        }
        set corner [lindex $corners end]
        dict set corner $key [string trim $value \"]
        lset corners end $corner
    }
    set named {}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                fail "$path: a corner has no $key"
            }
        }
        dict set named [dict get $corner name] $corner
    }
    return $named
}

proc header {point corner} {
    set kit "\$PDK_ROOT/sky130A/libs.tech/combined"
    set pdk $::env(PDK_ROOT)/sky130A/libs.tech/combined
    set process [dict get $corner process]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "nom"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nom"}]
    set names {nom typical high high low low}
    set text "* $point: $process, res $res, cap $cap, [dict get $corner vdd] V, [dict get $corner temp] C\n"
    append text ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
    foreach file [list continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
            continuous/parameters_cap_$cap.spice continuous/models_global.spice continuous/models_fet.spice \
            continuous/models_resistors.spice continuous/models_capacitors.spice corners/$process.spice \
            rescap/res_[dict get $names $res]__cap_[dict get $names $cap].spice \
            rescap/res_[dict get $names $res]__cap_[dict get $names $cap]__lin.spice] {
        if {![file exists $pdk/$file]} {
            fail "$point: the kit has no $kit/$file"
        }
        append text ".include $pdk/$file\n"
    }
    append text ".temp [dict get $corner temp]\n.param vdd=[dict get $corner vdd]\n"
    return $text
}

# devices of the op-amp and the bias core in the other polarity; the switches keep theirs
proc swap {line} {
    set result ""
    set start 0
    foreach range [regexp -all -inline -indices {\.x(?:amp|bias)\.x\w+\.msky130_fd_pr__[np]fet} $line] {
        lassign $range first last
        set token [string range $line $first $last]
        append result [string range $line $start [expr {$first - 1}]] \
            [string map {pfet nfet nfet pfet} $token]
        set start [expr {$last + 1}]
    }
    return $result[string range $line $start end]
}

# the deck with the candidate's netlists, cell name, VREF and device polarity
proc deck {bench candidate} {
    global root
    set lines [split [read_text $root/bench/pga/$bench.sp] \n]
    set text "[lindex $lines 0]\n.include header.spice\n"
    foreach netlist [dict get $candidate netlists] {
        append text ".include $root/$netlist\n"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp {^x(dut|ol) } $line]} {
            regsub {\spga$} $line " [dict get $candidate cell]" line
        }
        regsub {^(\.param vref = )\S+} $line "\\1[dict get $candidate vref]" line
        if {[dict get $candidate swap]} {
            set line [swap $line]
        }
        append text $line\n
    }
    return $text
}

if {[llength $argv] < 1} {
    puts stderr "usage: tclsh bench/pga/study.tcl FOLDER \[CANDIDATE...\]"
    exit 2
}
set folder [lindex $argv 0]
set chosen [lrange $argv 1 end]
if {$chosen eq ""} {
    set chosen [dict keys $candidates]
}
set points [dict merge [read_corners $root/signoff/pga.limits.toml] \
    [read_corners $root/signoff/pga_crossings.limits.toml] $extra_points]

file mkdir $folder
set runs [open $folder/runs.txt w]
foreach name $chosen {
    if {![dict exists $candidates $name]} {
        fail "no candidate '$name', known: [dict keys $candidates]"
    }
    foreach point [dict keys $points] {
        set text [header $point [dict get $points $point]]
        foreach bench $benches {
            set run $folder/$name/$point/$bench
            file mkdir $run
            set channel [open $run/header.spice w]
            puts -nonewline $channel $text
            close $channel
            set channel [open $run/run.sp w]
            puts -nonewline $channel [deck $bench [dict get $candidates $name]]
            close $channel
            puts $runs $run
        }
    }
}
close $runs
