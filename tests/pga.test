# tclsh tests/pga.test: the study's deck writer, the sizing check and the start-up bench without start-up
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set work [file normalize [file join build test-pga]]
file delete -force $work
file mkdir $work
set jobs [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 2}]

source [file join $root gen load.tcl]

proc read_text {path} {
    return [oshmatch::read_text $path file]
}

interp alias {} write_text {} oshmatch::write_text

# exit code and output of a tclsh script
proc run {args} {
    set status [catch {exec [info nameofexecutable] {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} {
            return [list crash $output]
        }
        regsub {\n?child process exited abnormally$} $output "" output
        return [list $code $output]
    }
    return [list 0 $output]
}

# a copy of the files the study reads, with edits {path {old new ...}}
proc copy_tree {name {edits {}}} {
    set folder [file join $::work $name]
    foreach path {bench/pga pga signoff/pga.limits.toml signoff/pga_crossings.limits.toml
            mismatch/size.tcl mismatch/constants.tsv gen} {
        file mkdir [file dirname [file join $folder $path]]
        file copy $path [file join $folder $path]
    }
    dict for {path pairs} $edits {
        set text [read_text [file join $folder $path]]
        set changed [string map $pairs $text]
        if {$changed eq $text} {
            error "the edit of $path changes nothing"
        }
        write_text [file join $folder $path] $changed
    }
    return $folder
}

# the deck writer

test study-decks {every candidate, point and bench gets a deck with the kit, the netlists, the candidate's VREF and its devices' polarity} -body {
    set folder [file join $work decks]
    lassign [run bench/pga/study.tcl $folder] code output
    set runs [split [string trim [read_text $folder/runs.txt]] \n]
    set deck [read_text $folder/b/ss_lowrc_cold/range/run.sp]
    set header [read_text $folder/b/ss_lowrc_cold/range/header.spice]
    list $code [llength $runs] [regexp {\.include [^\n]*/pga/study/pga_b\.spice} $deck] \
        [regexp {\nxdut [^\n]* pga_b\n} $deck] [regexp {\n\.param vref = 1\.6 } $deck] \
        [regexp {msky130_fd_pr__nfet_g5v0d10v5\[vds\]} $deck] \
        [regexp {xsw0\.xn\.msky130_fd_pr__nfet[^\n]*xsw0\.xp\.msky130_fd_pr__pfet} [read_text $folder/b/tt/op/run.sp]] \
        [regexp {parameters_fet_ss\.spice[^\n]*\n.*res_low__cap_low\.spice} $header] \
        [regexp {\n\.temp -40\n\.param vdd=2\.7\n} $header]
} -result {0 324 1 1 1 1 1 1 1}

test study-unknown-candidate {a candidate the study does not know exits 2} -body {
    run bench/pga/study.tcl [file join $work unknown] c
} -result {2 {study: no candidate 'c', known: a b}}

test study-garbled-corner {a corner line that is not key = value exits 2} -body {
    set copy [copy_tree garbled {signoff/pga.limits.toml {{temp = 125} {temp 125}}}]
    lindex [run $copy/bench/pga/study.tcl [file join $work garbled-run]] 0
} -result 2

test study-missing-limits {a missing limits file exits 2} -body {
    set copy [copy_tree missing]
    file delete $copy/signoff/pga_crossings.limits.toml
    run $copy/bench/pga/study.tcl [file join $work missing-run]
} -match glob -result {2 {study: cannot read */signoff/pga_crossings.limits.toml}}

# the sizing check

set oplog [file join $work op.log]
write_text $oplog "id_pair_ua = 19.04\ngmid_pair = 19.12\ngmid_load = 10.56\ngm_ratio = 0.5525\n"

test size-drawn {the drawn pair, load and string meet the procs' sizes} -body {
    lassign [run pga/size.tcl opamp pga/pga.spice $oplog] code output
    list $code [regexp -all -line {^PASS } $output]
} -result {0 4}

test size-short-pair {a pair 0.1 um narrower than size_offset's width fails} -body {
    set copy [copy_tree short-pair {pga/pga.spice {{w=362 l=1} {w=361.48 l=1}}}]
    lassign [run pga/size.tcl opamp $copy/pga/pga.spice $oplog] code output
    list $code [regexp -line {^FAIL pair: } $output]
} -result {1 1}

test size-short-load {a load a little narrower than size_ratio's width fails} -body {
    set copy [copy_tree short-load {pga/pga.spice {{w=42 l=3.2} {w=41.5 l=3.2}}}]
    lassign [run pga/size.tcl opamp $copy/pga/pga.spice $oplog] code output
    list $code [regexp -line {^FAIL load: } $output]
} -result {1 1}

test size-short-unit {a half-unit shorter than size_ratio -res's length fails} -body {
    set copy [copy_tree short-unit {pga/pga.spice {{res_high_po_2p85 l=7.5} {res_high_po_2p85 l=5.7}}}]
    lassign [run pga/size.tcl opamp $copy/pga/pga.spice $oplog] code output
    list $code [regexp -line {^FAIL string: } $output]
} -result {1 1}

test size-total {a load of lower gm ratio passes and one of a larger ratio fails the 1.2 mV total} -body {
    set low [file join $work op-low.log]
    set high [file join $work op-high.log]
    write_text $low "gmid_pair = 19.12\ngmid_load = 10.56\ngm_ratio = 0.80\n"
    write_text $high "gmid_pair = 19.12\ngmid_load = 10.56\ngm_ratio = 0.90\n"
    set first [run pga/size.tcl opamp pga/pga.spice $low]
    set second [run pga/size.tcl opamp pga/pga.spice $high]
    list [lindex $first 0] [regexp -line {^PASS offset: random sigma 1\.1} [lindex $first 1]] \
        [lindex $second 0] [regexp -line {^FAIL offset: random sigma 1\.2} [lindex $second 1]]
} -result {0 1 1 1}

test size-garbled-log {a gm/Id that is not a number exits 2} -body {
    set garbled [file join $work op-garbled.log]
    write_text $garbled "gmid_pair = nan\ngmid_load = 10.56\ngm_ratio = 0.55\n"
    run pga/size.tcl opamp pga/pga.spice $garbled
} -result {2 {size: gmid_pair is 'nan'}}

test size-missing-figure {an op log without the gm ratio exits 2} -body {
    set partial [file join $work op-partial.log]
    write_text $partial "gmid_pair = 19.12\ngmid_load = 10.56\n"
    run pga/size.tcl opamp pga/pga.spice $partial
} -result {2 {size: the op log holds no single gm_ratio}}

test size-missing-device {a netlist without the load device exits 2} -body {
    set copy [copy_tree no-load {pga/pga.spice {{xm3 D1 D1} {xm9 D1 D1}}}]
    run pga/size.tcl opamp $copy/pga/pga.spice $oplog
} -result {2 {size: no device xm3 in opamp}}

# the start-up bench on the core without its start-up circuit: off at every point

test startup-removed {without the start-up circuit the bench reads off at every point} -body {
    set copy [file join $work no-startup]
    copy_tree no-startup
    exec patch -s -p1 -d $copy < tests/faults/no_startup.patch
    set folder [file join $copy runs]
    exec [info nameofexecutable] $copy/bench/pga/study.tcl $folder a
    set runs {}
    foreach run [split [string trim [read_text $folder/runs.txt]] \n] {
        if {[file tail $run] eq "startup"} {
            lappend runs $run
        }
    }
    write_text $folder/startup.txt [join $runs \n]\n
    exec xargs -P $jobs -I{} sh -c {cd {} && ngspice -b run.sp > run.log 2>&1} < $folder/startup.txt
    set missed {}
    foreach run $runs {
        set log [read_text $run/run.log]
        if {![regexp {\nstartup_\w+_us = off\n} $log]} {
            lappend missed [file tail [file dirname $run]]
        }
    }
    list [llength $runs] $missed
} -result {18 {}}

cleanupTests
