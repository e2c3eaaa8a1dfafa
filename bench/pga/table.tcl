# tclsh bench/pga/table.tcl [-check FILE] FOLDER CHOSEN
# the study's tables in reStructuredText, and the targets of CHOSEN after them
# or in FILE; exit 1 when a target fails, 2 on a missing or garbled run

set benches {
    dc {offset_mv idd_ua}
    gain {step_0to6_err_db step_6to12_err_db step_12to18_err_db step_18to24_err_db gain_24db_db}
    ac {bw_24db_mhz gbw_mhz ugf_mhz a0_db}
    loop {pm_0db_deg pm_worst_code_deg}
    range {tail_margin_mv}
    startup {startup_degenerate_us startup_ramp_1us_us startup_ramp_1ms_us}
    noise {vn_10k_nv}
    psrr {psrr_10k_db}
}
foreach code {0 1 2 3 4} {
    dict lappend benches loop pm_code${code}_deg fc_code${code}_mhz
    dict lappend benches range range_code${code}_low_v range_code${code}_high_v
}
set steps {step_0to6_err_db step_6to12_err_db step_12to18_err_db step_18to24_err_db}
set startups {startup_degenerate_us startup_ramp_1us_us startup_ramp_1ms_us}

set caller table
source [file join [file dirname [file normalize [info script]]] files.tcl]

# the figures of one run as a dict, each figure of its bench exactly once
proc read_run {run bench} {
    global benches startups
    foreach file {run.log status} {
        if {![file isfile [file join $run $file]]} {
            fail "[file join $run $file] is missing"
        }
    }
    set path [file join $run status]
    set status [string trim [read_text $path]]
    if {![string is integer -strict $status]} {
        fail "$path: cannot read '$status'"
    }
    if {$status != 0} {
        fail "$path: ngspice exited with $status"
    }

    set path [file join $run run.log]
    set expected [expr {[dict exists $benches $bench] ? [dict get $benches $bench] : {}}]
    set figures {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {\m(Error|ERROR)\M} $line]} {
            fail "$path: [string trim $line]"
        }
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line - name value] || $name ni $expected} {
            continue
        }
        if {[dict exists $figures $name]} {
            fail "$path: $name appears twice"
        }
        if {!([number $value] || ($value eq "off" && $name in $startups))} {
            fail "$path: $name = '$value' is not a number"
        }
        dict set figures $name $value
    }
    set missing {}
    foreach name $expected {
        if {![dict exists $figures $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        fail "$path: no [join $missing {, }]"
    }
    return $figures
}

# the supply of a point from the first line of its header
proc read_vdd {run point} {
    set path [file join $run header.spice]
    set first [lindex [split [read_text $path] \n] 0]
    if {![regexp {^\*\s*(\S+):.*,\s*(\S+)\s+V,\s*\S+\s+C\s*$} $first - name vdd] || ![number $vdd]} {
        fail "$path: cannot read '$first'"
    }
    if {$name ne $point} {
        fail "$path: the header names $name"
    }
    return $vdd
}

# arguments
set check ""
set positional {}
for {set i 0} {$i < $argc} {incr i} {
    set argument [lindex $argv $i]
    if {$argument eq "-check" && $i + 1 < $argc} {
        set check [lindex $argv [incr i]]
    } else {
        lappend positional $argument
    }
}
if {[llength $positional] != 2} {
    puts stderr "usage: tclsh bench/pga/table.tcl \[-check FILE\] FOLDER CHOSEN"
    exit 2
}
lassign $positional folder chosen

# runs, as candidate point bench
set list_path [file join $folder runs.txt]
set order {}
set listed {}
foreach line [split [read_text $list_path] \n] {
    set line [string trim $line]
    if {$line eq ""} {
        continue
    }
    set parts [file split $line]
    if {[llength $parts] < 3} {
        fail "$list_path: cannot read '$line'"
    }
    lassign [lrange $parts end-2 end] candidate point bench
    if {[dict exists $listed $candidate $point $bench]} {
        fail "$list_path: $candidate/$point/$bench is listed twice"
    }
    dict set listed $candidate $point $bench 1
    if {![dict exists $order $candidate] || $point ni [dict get $order $candidate]} {
        dict lappend order $candidate $point
    }
}
if {![dict exists $order $chosen]} {
    fail "$list_path: no candidate '$chosen', listed: [dict keys $order]"
}

# figures as candidate point name value
set grid {}
dict for {candidate points} $order {
    foreach point $points {
        foreach bench [dict keys $benches] {
            if {![dict exists $listed $candidate $point $bench]} {
                fail "$list_path: $candidate/$point has no $bench run"
            }
        }
        set figures {}
        foreach bench [dict keys [dict get $listed $candidate $point]] {
            set figures [dict merge $figures [read_run [file join $folder $candidate $point $bench] $bench]]
        }
        dict set grid $candidate $point $figures
    }
}
foreach point {tt ss_cold ss_hot} {
    if {$point ni [dict get $order $chosen]} {
        fail "$list_path: candidate $chosen has no point $point"
    }
}
set vdd {}
foreach point [dict get $order $chosen] {
    dict set vdd $point [read_vdd [file join $folder $chosen $point range] $point]
}

proc figure {candidate point name} {
    return [dict get $::grid $candidate $point $name]
}

# the point of the least or the largest value, the first on a tie
proc pick {sense values} {
    lassign $values best value
    foreach {point next} [lrange $values 2 end] {
        if {$sense eq "least" ? $next < $value : $next > $value} {
            set best $point
            set value $next
        }
    }
    return [list $best $value]
}

# point value pairs, each value from a script of candidate and point
proc over {candidate points script} {
    set values {}
    foreach point $points {
        lappend values $point [apply [list {candidate point} $script] $candidate $point]
    }
    return $values
}

# the longest of the three start-ups, or off
proc startup {candidate point} {
    set times {}
    foreach name $::startups {
        set value [figure $candidate $point $name]
        if {$value eq "off"} {
            return off
        }
        lappend times $name $value
    }
    return [lindex [pick largest $times] 1]
}

# the step error of the largest magnitude, with its sign
proc step {candidate point} {
    set magnitudes {}
    foreach name $::steps {
        lappend magnitudes $name [expr {abs([figure $candidate $point $name])}]
    }
    return [figure $candidate $point [lindex [pick largest $magnitudes] 0]]
}

proc shown {value digits} {
    if {![number $value]} {
        return $value
    }
    set text [format %.${digits}f $value]
    if {[regexp {^-[0.]+$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

# tables
set columns {
    "GBW (MHz)" 1 {figure $candidate $point gbw_mhz}
    "PM at 0 dB (deg)" 1 {figure $candidate $point pm_0db_deg}
    "PM worst of codes 1 to 4 (deg)" 1 {figure $candidate $point pm_worst_code_deg}
    "24 dB bandwidth (MHz)" 2 {figure $candidate $point bw_24db_mhz}
    "Systematic offset (mV)" 3 {figure $candidate $point offset_mv}
    "Supply current (uA)" 1 {figure $candidate $point idd_ua}
    "Tail margin (mV)" 0 {figure $candidate $point tail_margin_mv}
    "VIN range at 0 dB (V)" 3 {list [figure $candidate $point range_code0_low_v] [figure $candidate $point range_code0_high_v]}
    "Noise at 10 kHz (nV/rtHz)" 1 {figure $candidate $point vn_10k_nv}
    "PSRR at 10 kHz (dB)" 1 {figure $candidate $point psrr_10k_db}
    "Start-up (us)" 1 {startup $candidate $point}
    "Worst step error (dB)" 4 {step $candidate $point}
}
set blocks {}
dict for {candidate points} $order {
    set text ".. list-table:: Candidate $candidate\n   :header-rows: 1\n\n   * - Point"
    foreach {title digits script} $columns {
        append text "\n     - $title"
    }
    foreach point $points {
        append text "\n   * - $point"
        foreach {title digits script} $columns {
            set cells {}
            foreach value [eval $script] {
                lappend cells [shown $value $digits]
            }
            append text "\n     - [join $cells { to }]"
        }
    }
    lappend blocks $text

    lassign [pick least [over $candidate $points {figure $candidate $point gbw_mhz}]] slowest gbw
    lassign [pick largest [over $candidate $points {figure $candidate $point idd_ua}]] fastest idd
    lassign [pick least [over $candidate $points {
        expr {min([figure $candidate $point pm_0db_deg], [figure $candidate $point pm_worst_code_deg])}
    }]] least_pm pm
    lassign [pick least [over $candidate $points {figure $candidate $point tail_margin_mv}]] least_tail tail
    lappend blocks "The slowest point is $slowest (GBW [shown $gbw 1] MHz) and the fastest $fastest\
        ([shown $idd 1] uA). The least phase margin is at $least_pm ([shown $pm 1] deg) and the\
        least tail margin at $least_tail ([shown $tail 0] mV)."
}

# targets of the chosen candidate
set points [dict get $order $chosen]
set lines {}
set failed 0
proc judge {target passed text} {
    lappend ::lines "[expr {$passed ? "PASS" : "FAIL"}] $target: $text"
    if {!$passed} {
        set ::failed 1
    }
}

lassign [pick least [over $chosen {ss_cold ss_hot} {figure $candidate $point gbw_mhz}]] point value
judge gbw_ss [expr {$value >= 20}] "$value MHz at $point (at least 20)"
set value [figure $chosen tt gbw_mhz]
judge gbw_tt [expr {$value >= 28}] "$value MHz at tt (at least 28)"

foreach {target name} {phase_margin pm_0db_deg phase_margin_codes pm_worst_code_deg} {
    lassign [pick least [over $chosen $points "figure \$candidate \$point $name"]] point value
    judge $target [expr {$value >= 55}] "$value deg at $point (at least 55)"
}

set slowest [lindex [pick least [over $chosen $points {figure $candidate $point gbw_mhz}]] 0]
set value [figure $chosen $slowest bw_24db_mhz]
judge bw_24db [expr {$value >= 1}] "$value MHz at $slowest, the slowest point (at least 1)"

set point [lindex [pick largest [over $chosen $points {expr {abs([figure $candidate $point offset_mv])}}]] 0]
set value [figure $chosen $point offset_mv]
judge offset [expr {abs($value) <= 0.3}] "$value mV at $point (within +-0.3)"

set value [figure $chosen tt idd_ua]
judge supply_tt [expr {$value <= 190}] "$value uA at tt (at most 190)"
lassign [pick largest [over $chosen $points {figure $candidate $point idd_ua}]] point value
judge supply [expr {$value < 400}] "$value uA at $point (under 400)"

set off {}
foreach point $points {
    foreach name $startups {
        if {[figure $chosen $point $name] eq "off"} {
            lappend off "$name at $point"
        }
    }
}
if {[llength $off]} {
    judge startup 0 "off, [join $off {, }]"
} else {
    lassign [pick largest [over $chosen $points {startup $candidate $point}]] point value
    judge startup 1 "$value us at $point (every start-up settles)"
}

set low {}
foreach point $points {
    if {abs([dict get $vdd $point] - 2.7) < 1e-6} {
        lappend low $point
    }
}
if {[llength $low]} {
    lassign [pick least [over $chosen $low {figure $candidate $point tail_margin_mv}]] point value
    judge tail_margin [expr {$value >= 0}] "$value mV at $point (at least 0 at 2.7 V)"
} else {
    judge tail_margin 0 "no point at 2.7 V"
}

# output
if {$check eq ""} {
    lappend blocks [join $lines \n]
} else {
    if {[catch {open $check w} channel]} {
        fail "cannot write $check"
    }
    puts $channel [join $lines \n]
    close $channel
}
puts [join $blocks \n\n]
exit $failed
