# tclsh tests/table.test: bench/pga/table.tcl on small hand-made study grids
package require tcltest
namespace import ::tcltest::*
eval configure [expr {[info exists ::env(TCLTEST_OPTIONS)] ? $::env(TCLTEST_OPTIONS) : {}}]

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases study]
set work [file join $root build test-table]
file delete -force $work
file mkdir $work

testConstraint docutils [expr {![catch {exec python3 -c "import docutils"}]}]

source [file join $root gen load.tcl]

proc read_text {path} {
    return [oshmatch::read_text $path file]
}

interp alias {} write_text {} oshmatch::write_text

proc rows {name} {
    set rows {}
    foreach line [split [read_text [file join $::cases $name]] \n] {
        if {[string trim $line] ne ""} {
            lappend rows $line
        }
    }
    return $rows
}

# points as point header, figures as bench name and a value at each point
set points [rows points.txt]
set figures [rows figures.txt]
set benches {dc gain ac loop range startup noise psrr}

# candidate a at every point, as the study leaves it after its runs;
# ngspice's own measure lines repeat in the loop log, as they do in a real one
proc grid {name} {
    set folder [file join $::work $name]
    set runs {}
    foreach entry $::points column [lsearch -all $::points *] {
        lassign $entry point header
        foreach bench $::benches {
            set run [file join $folder a $point $bench]
            file mkdir $run
            set log "\nCircuit: * pga $bench\n\n"
            if {$bench eq "loop"} {
                append log "fc                  =  3.175807e+07\nfc                  =  1.686772e+07\n"
            }
            foreach row $::figures {
                if {[lindex $row 0] eq $bench} {
                    append log "[lindex $row 1] = [lindex $row [expr {$column + 2}]]\n"
                }
            }
            write_text [file join $run run.log] $log
            write_text [file join $run status] "0\n"
            write_text [file join $run header.spice] "* $point: $header\n.temp 27\n"
            lappend runs $run
        }
    }
    write_text [file join $folder runs.txt] [join $runs \n]\n
    return $folder
}

# the line of a figure in a run's log, RUN being POINT/BENCH of candidate a
proc edit {folder run figure text} {
    set path [file join $folder a $run run.log]
    set log [read_text $path]
    if {![regexp -line -indices "^$figure = .*\$" $log range]} {
        error "no $figure in $path"
    }
    write_text $path [string replace $log {*}$range $text]
}

proc change {folder run figure value} {
    edit $folder $run $figure "$figure = $value"
}

# exit status and output of the table
proc run {args} {
    set status 0
    if {[catch {exec tclsh [file join $::root bench pga table.tcl] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# a grid with figures changed, {RUN FIGURE VALUE ...}, judged on candidate a
proc study {name changes args} {
    set folder [grid $name]
    foreach {run figure value} $changes {
        change $folder $run $figure $value
    }
    run {*}$args $folder a
}

# exit status and the line of one target
proc target {result name} {
    lassign $result status output
    return [list $status [lsearch -inline -regexp [split $output \n] "^(PASS|FAIL) $name:"]]
}

# a cell of the table by point and column, counted from 1 after the point
proc cell {result point column} {
    set lines [split [lindex $result 1] \n]
    set row [lsearch -exact $lines "   * - $point"]
    return [string range [lindex $lines [expr {$row + $column}]] 7 end]
}

proc note {result} {
    return [lsearch -inline -glob [split [lindex $result 1] \n] "The slowest point*"]
}

# the clean grid

test clean-grid {the clean grid passes every target, with its table} -body {
    study clean {}
} -result {0 {.. list-table:: Candidate a
   :header-rows: 1

   * - Point
     - GBW (MHz)
     - PM at 0 dB (deg)
     - PM worst of codes 1 to 4 (deg)
     - 24 dB bandwidth (MHz)
     - Systematic offset (mV)
     - Supply current (uA)
     - Tail margin (mV)
     - VIN range at 0 dB (V)
     - Noise at 10 kHz (nV/rtHz)
     - PSRR at 10 kHz (dB)
     - Start-up (us)
     - Worst step error (dB)
   * - tt
     - 40.9
     - 62.1
     - 58.4
     - 2.73
     - 0.031
     - 167.0
     - 990
     - 0.165 to 2.490
     - 25.8
     - 102.7
     - 973.9
     - -0.0490
   * - ss_cold
     - 24.5
     - 60.2
     - 57.3
     - 1.60
     - -0.120
     - 120.5
     - 150
     - 0.085 to 1.745
     - 25.7
     - 100.0
     - 977.1
     - 0.0300
   * - ss_hot
     - 22.1
     - 64.3
     - 56.2
     - 1.40
     - 0.250
     - 150.2
     - 81
     - 0.280 to 1.975
     - 30.3
     - 95.7
     - 969.4
     - -0.0500

The slowest point is ss_hot (GBW 22.1 MHz) and the fastest tt (167.0 uA). The least phase margin is at ss_hot (56.2 deg) and the least tail margin at ss_hot (81 mV).

PASS gbw_ss: 22.1 MHz at ss_hot (at least 20)
PASS gbw_tt: 40.85 MHz at tt (at least 28)
PASS phase_margin: 60.2 deg at ss_cold (at least 55)
PASS phase_margin_codes: 56.2 deg at ss_hot (at least 55)
PASS bw_24db: 1.4 MHz at ss_hot, the slowest point (at least 1)
PASS offset: 0.25 mV at ss_hot (within +-0.3)
PASS supply_tt: 167.017 uA at tt (at most 190)
PASS supply: 167.017 uA at tt (under 400)
PASS startup: 977.1 us at ss_cold (every start-up settles)
PASS tail_margin: 80.6 mV at ss_hot (at least 0 at 2.7 V)}}

test clean-docutils {the tables and target lines are valid reStructuredText} -constraints docutils -body {
    set path [file join $work clean.rst]
    write_text $path [lindex [run [grid clean-rst] a] 1]
    exec python3 -c "import sys, docutils.core; docutils.core.publish_string(open(sys.argv\[1\]).read(),\
        writer_name='null', settings_overrides={'report_level': 2, 'halt_level': 2})" $path
} -result {}

test clean-check-file {-check puts the target lines in a file of their own} -body {
    set path [file join $work clean.check]
    lassign [run -check $path [grid clean-check] a] status output
    list $status [llength [lsearch -all [split $output \n] PASS*]] [string index $output end] \
        [llength [split [string trim [read_text $path]] \n]] [lindex [split [read_text $path] \n] 0]
} -result {0 0 . 10 {PASS gbw_ss: 22.1 MHz at ss_hot (at least 20)}}

test clean-moved {runs.txt names the runs where the study wrote them, and FOLDER is read} -body {
    set folder [grid moved]
    set path [file join $folder runs.txt]
    write_text $path [string map [list $folder elsewhere/study] [read_text $path]]
    lindex [run $folder a] 0
} -result 0

test clean-at-limits {every target exactly at its limit passes} -body {
    set result [study limits {
        ss_hot/ac gbw_mhz 20 tt/ac gbw_mhz 28 ss_cold/loop pm_0db_deg 55 tt/loop pm_worst_code_deg 55
        ss_hot/ac bw_24db_mhz 1 ss_cold/dc offset_mv -0.3 tt/dc idd_ua 190 ss_cold/range tail_margin_mv 0
    }]
    list [lindex $result 0] [llength [lsearch -all [split [lindex $result 1] \n] PASS*]]
} -result {0 10}

# each target just past its limit

test past-gbw-ss {19.99 MHz at ss_cold fails} -body {
    target [study gbw-ss {ss_cold/ac gbw_mhz 19.99}] gbw_ss
} -result {1 {FAIL gbw_ss: 19.99 MHz at ss_cold (at least 20)}}

test past-gbw-tt {27.99 MHz at tt fails} -body {
    target [study gbw-tt {tt/ac gbw_mhz 27.99}] gbw_tt
} -result {1 {FAIL gbw_tt: 27.99 MHz at tt (at least 28)}}

test past-pm {54.99 deg at the 0 dB code fails} -body {
    target [study pm {ss_cold/loop pm_0db_deg 54.99}] phase_margin
} -result {1 {FAIL phase_margin: 54.99 deg at ss_cold (at least 55)}}

test past-pm-codes {54.99 deg at the worst code fails} -body {
    target [study pm-codes {tt/loop pm_worst_code_deg 54.99}] phase_margin_codes
} -result {1 {FAIL phase_margin_codes: 54.99 deg at tt (at least 55)}}

test past-bw {0.99 MHz at the slowest point fails} -body {
    target [study bw {ss_hot/ac bw_24db_mhz 0.99}] bw_24db
} -result {1 {FAIL bw_24db: 0.99 MHz at ss_hot, the slowest point (at least 1)}}

test past-bw-elsewhere {0.5 MHz at a point other than the slowest is not judged} -body {
    target [study bw-elsewhere {tt/ac bw_24db_mhz 0.5}] bw_24db
} -result {0 {PASS bw_24db: 1.4 MHz at ss_hot, the slowest point (at least 1)}}

test past-bw-slowest-moves {the slowest point follows GBW} -body {
    target [study bw-slowest {ss_cold/ac gbw_mhz 21 ss_cold/ac bw_24db_mhz 0.99}] bw_24db
} -result {1 {FAIL bw_24db: 0.99 MHz at ss_cold, the slowest point (at least 1)}}

test past-offset {0.3001 mV fails} -body {
    target [study offset {tt/dc offset_mv 0.3001}] offset
} -result {1 {FAIL offset: 0.3001 mV at tt (within +-0.3)}}

test past-offset-negative {-0.3001 mV fails} -body {
    target [study offset-negative {ss_cold/dc offset_mv -0.3001}] offset
} -result {1 {FAIL offset: -0.3001 mV at ss_cold (within +-0.3)}}

test past-idd-tt {190.01 uA at tt fails at tt and passes the 400 uA limit} -body {
    set result [study idd-tt {tt/dc idd_ua 190.01}]
    list [target $result supply_tt] [lindex [target $result supply] 1]
} -result {{1 {FAIL supply_tt: 190.01 uA at tt (at most 190)}} {PASS supply: 190.01 uA at tt (under 400)}}

test past-idd {400 uA fails, being not under 400} -body {
    target [study idd {ss_cold/dc idd_ua 400}] supply
} -result {1 {FAIL supply: 400 uA at ss_cold (under 400)}}

test past-idd-inside {399.99 uA passes} -body {
    target [study idd-inside {ss_cold/dc idd_ua 399.99}] supply
} -result {0 {PASS supply: 399.99 uA at ss_cold (under 400)}}

test past-tail {-0.01 mV at 2.7 V fails} -body {
    target [study tail {ss_cold/range tail_margin_mv -0.01}] tail_margin
} -result {1 {FAIL tail_margin: -0.01 mV at ss_cold (at least 0 at 2.7 V)}}

test past-tail-33v {a negative margin at 3.3 V is not judged} -body {
    target [study tail-33v {tt/range tail_margin_mv -50}] tail_margin
} -result {0 {PASS tail_margin: 80.6 mV at ss_hot (at least 0 at 2.7 V)}}

test past-tail-header {the supply comes from the header, not the point's name} -body {
    set folder [grid tail-header]
    change $folder tt/range tail_margin_mv -0.01
    write_text [file join $folder a tt range header.spice] "* tt: tt, res nom, cap nom, 2.7 V, 27 C\n"
    target [run $folder a] tail_margin
} -result {1 {FAIL tail_margin: -0.01 mV at tt (at least 0 at 2.7 V)}}

test past-startup-off {a start-up that does not settle fails and names its point} -body {
    set result [study startup-off {ss_hot/startup startup_ramp_1ms_us off}]
    list [target $result startup] [cell $result ss_hot 11] [cell $result tt 11]
} -result {{1 {FAIL startup: off, startup_ramp_1ms_us at ss_hot}} off 973.9}

test past-startup-off-twice {every start-up that does not settle is named} -body {
    target [study startup-off-twice {tt/startup startup_degenerate_us off ss_cold/startup startup_ramp_1us_us off}] startup
} -result {1 {FAIL startup: off, startup_degenerate_us at tt, startup_ramp_1us_us at ss_cold}}

# the worst of several values, the worse one first and then second

test worst-step {the step error of the largest magnitude keeps its sign} -body {
    set result [study step {
        tt/gain step_0to6_err_db -0.2 tt/gain step_6to12_err_db 0.15
        ss_cold/gain step_0to6_err_db 0.15 ss_cold/gain step_18to24_err_db -0.2
        ss_hot/gain step_6to12_err_db 0.2 ss_hot/gain step_12to18_err_db -0.15
    }]
    list [cell $result tt 12] [cell $result ss_cold 12] [cell $result ss_hot 12]
} -result {-0.2000 -0.2000 0.2000}

test worst-startup {the longest start-up is shown} -body {
    set result [study startup {
        tt/startup startup_degenerate_us 990 ss_cold/startup startup_ramp_1ms_us 0.8
        ss_cold/startup startup_ramp_1us_us 2.5
    }]
    list [cell $result tt 11] [cell $result ss_cold 11] [lindex [target $result startup] 1]
} -result {990.0 2.5 {PASS startup: 990 us at tt (every start-up settles)}}

test worst-gbw-ss {the lower GBW of ss_cold and ss_hot is judged} -body {
    list [lindex [target [study gbw-first {ss_cold/ac gbw_mhz 21}] gbw_ss] 1] \
        [lindex [target [study gbw-second {ss_cold/ac gbw_mhz 23}] gbw_ss] 1]
} -result {{PASS gbw_ss: 21 MHz at ss_cold (at least 20)} {PASS gbw_ss: 22.1 MHz at ss_hot (at least 20)}}

test worst-pm {the least phase margin names its point} -body {
    list [lindex [target [study pm-first {tt/loop pm_0db_deg 56}] phase_margin] 1] \
        [lindex [target [study pm-last {ss_hot/loop pm_0db_deg 56}] phase_margin] 1]
} -result {{PASS phase_margin: 56 deg at tt (at least 55)} {PASS phase_margin: 56 deg at ss_hot (at least 55)}}

test worst-offset {the offset of the largest magnitude is judged, with its sign} -body {
    list [lindex [target [study offset-first {tt/dc offset_mv -0.29}] offset] 1] \
        [lindex [target [study offset-last {ss_hot/dc offset_mv -0.26 ss_cold/dc offset_mv 0.28}] offset] 1]
} -result {{PASS offset: -0.29 mV at tt (within +-0.3)} {PASS offset: 0.28 mV at ss_cold (within +-0.3)}}

test worst-idd {the largest supply current is judged and named the fastest} -body {
    set result [study idd-first {tt/dc idd_ua 180 ss_hot/dc idd_ua 170}]
    list [lindex [target $result supply] 1] [note $result]
} -result {{PASS supply: 180 uA at tt (under 400)} {The slowest point is ss_hot (GBW 22.1 MHz) and the fastest tt (180.0 uA). The least phase margin is at ss_hot (56.2 deg) and the least tail margin at ss_hot (81 mV).}}

test worst-note {the note takes the least of both phase margins and the least tail margin} -body {
    list [note [study note-0db {tt/loop pm_0db_deg 55.5 ss_cold/range tail_margin_mv 10}]] \
        [note [study note-codes {ss_cold/loop pm_worst_code_deg 55.9 ss_hot/ac gbw_mhz 30 ss_cold/dc idd_ua 170}]]
} -result {{The slowest point is ss_hot (GBW 22.1 MHz) and the fastest tt (167.0 uA). The least phase margin is at tt (55.5 deg) and the least tail margin at ss_cold (10 mV).} {The slowest point is ss_cold (GBW 24.5 MHz) and the fastest ss_cold (170.0 uA). The least phase margin is at ss_cold (55.9 deg) and the least tail margin at ss_hot (81 mV).}}

test worst-tie {on a tie the first point in runs.txt is named} -body {
    lindex [target [study tie {ss_cold/ac gbw_mhz 22.1}] gbw_ss] 1
} -result {PASS gbw_ss: 22.1 MHz at ss_cold (at least 20)}

# two candidates

test candidates-two {every candidate has its table and the chosen one is judged} -body {
    set folder [grid two]
    file copy [file join $folder a] [file join $folder b]
    set path [file join $folder runs.txt]
    set runs [read_text $path]
    write_text $path $runs[string map [list /a/ /b/] $runs]
    write_text [file join $folder b tt ac run.log] \
        [string map {"gbw_mhz = 40.85" "gbw_mhz = 27"} [read_text [file join $folder b tt ac run.log]]]
    set judged_a [run $folder a]
    set judged_b [run $folder b]
    list [lindex $judged_a 0] [llength [lsearch -all [split [lindex $judged_a 1] \n] {.. list-table::*}]] \
        [target $judged_b gbw_tt]
} -result {0 2 {1 {FAIL gbw_tt: 27 MHz at tt (at least 28)}}}

# missing or garbled input

test input-no-runs {a folder without runs.txt exits 2} -body {
    file mkdir [file join $work empty]
    run [file join $work empty] a
} -match glob -result {2 {table: cannot read */empty/runs.txt}}

test input-no-log {a run without run.log exits 2} -body {
    set folder [grid no-log]
    file delete [file join $folder a ss_hot noise run.log]
    run $folder a
} -match glob -result {2 {table: */no-log/a/ss_hot/noise/run.log is missing}}

test input-no-status {a run without status exits 2} -body {
    set folder [grid no-status]
    file delete [file join $folder a tt dc status]
    run $folder a
} -match glob -result {2 {table: */no-status/a/tt/dc/status is missing}}

test input-status {a run whose ngspice exited with 1 exits 2} -body {
    set folder [grid status]
    write_text [file join $folder a ss_cold loop status] "1\n"
    run $folder a
} -match glob -result {2 {table: */status/a/ss_cold/loop/status: ngspice exited with 1}}

test input-missing-figure {a log without one of its bench's figures exits 2} -body {
    set folder [grid missing-figure]
    edit $folder tt/range range_code3_high_v ""
    run $folder a
} -match glob -result {2 {table: */missing-figure/a/tt/range/run.log: no range_code3_high_v}}

test input-twice {a figure printed twice exits 2} -body {
    set folder [grid twice]
    edit $folder ss_hot/ac gbw_mhz "gbw_mhz = 22.1\ngbw_mhz = 22.1"
    run $folder a
} -match glob -result {2 {table: */twice/a/ss_hot/ac/run.log: gbw_mhz appears twice}}

test input-nan {a value nan exits 2} -body {
    study nan {tt/loop pm_code2_deg nan}
} -match glob -result {2 {table: */nan/a/tt/loop/run.log: pm_code2_deg = 'nan' is not a number}}

test input-not-numbers {inf, an empty value, text and off outside the start-up exit 2} -body {
    list [lindex [study inf {tt/psrr psrr_10k_db inf}] 0] [lindex [study empty {tt/noise vn_10k_nv ""}] 0] \
        [lindex [study text {tt/dc idd_ua fast}] 0] [lindex [study off {tt/ac gbw_mhz off}] 0]
} -result {2 2 2 2}

test input-error {an Error line of ngspice exits 2} -body {
    set folder [grid error]
    set path [file join $folder a ss_cold loop run.log]
    write_text $path "[read_text $path]Error: measure  fc  when(WHEN) : out of interval\n"
    run $folder a
} -match glob -result {2 {table: */error/a/ss_cold/loop/run.log: Error: measure  fc  when(WHEN) : out of interval}}

test input-no-bench {a point without one of the eight benches in runs.txt exits 2} -body {
    set folder [grid no-bench]
    set path [file join $folder runs.txt]
    write_text $path [join [lsearch -all -inline -not [split [read_text $path] \n] */ss_hot/psrr] \n]
    run $folder a
} -match glob -result {2 {table: */no-bench/runs.txt: a/ss_hot has no psrr run}}

test input-no-candidate {a candidate not in runs.txt exits 2} -body {
    run [grid no-candidate] b
} -match glob -result {2 {table: */runs.txt: no candidate 'b', listed: a}}

test input-header {a header without its supply exits 2} -body {
    set folder [grid header]
    write_text [file join $folder a ss_hot range header.spice] "* ss_hot: ss, res high, cap high\n"
    run $folder a
} -match glob -result {2 {table: */header/a/ss_hot/range/header.spice: cannot read '* ss_hot: ss, res high, cap high'}}

test input-usage {a missing argument exits 2 with the usage} -body {
    run [grid usage]
} -result {2 {usage: tclsh bench/pga/table.tcl [-check FILE] FOLDER CHOSEN}}

cleanupTests
