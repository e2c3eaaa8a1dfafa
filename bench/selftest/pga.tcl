# tclsh bench/selftest/pga.tcl -decks FOLDER [BENCH_FOLDER] | -expected CASE
# -expected prints one line a figure: its name, tolerance and hand values,
# the arguments that bench/selftest/expect.tcl takes after the log

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cell [file join $root bench selftest pga_ideal.spice]
set pi 3.141592653589793

# bench and overrides of the cell's parameters. low_margin takes the p2 that
# puts the phase margin at the 0 dB code 5 degrees below that of two_pole, and
# zero_step a bottom unit short by rref, so every tap ratio is exact
set cases {
    offset_plus {bench dc parameters {offset 3e-3}}
    offset_minus {bench dc parameters {offset -3e-3}}
    equal_units {bench gain parameters {}}
    long_unit {bench gain parameters {long_unit 1}}
    zero_step {bench gain parameters {long_unit 1}}
    one_pole {bench ac parameters {p2 1e12}}
    two_pole {bench loop parameters {}}
    low_margin {bench loop parameters {}}
}

# absolute, in the unit of the figure. gain.sp keeps each gain to six
# digits, so a step can read some 4e-5 dB off its hand value
set tolerances {
    offset_mv 0.001
    idd_ua 0.001
    step 0.0005
    gain_24db_db 0.001
    bw_24db_mhz 0.001
    gbw_mhz 0.001
    ugf_mhz 0.001
    a0_db 0.01
    pm 0.2
    fc 0.01
}

# taps in units above VREF, codes 0 to 4
set taps {16 8 4 2 1}

set caller pga.tcl
source [file join $root bench pga files.tcl]

proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text - mantissa suffix]} {
        fail "cannot read the number '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# the values of the cell's .param line
proc cell_parameters {} {
    if {![regexp -line {^\.param (.*)$} [read_text $::cell] - line]} {
        fail "$::cell has no .param line"
    }
    set parameters {}
    foreach {- name value} [regexp -all -inline {(\w+)=(\S+)} $line] {
        dict set parameters $name [spice_number $value]
    }
    return $parameters
}

# vref, rref, cload and lol of the benches
proc deck_values {folder} {
    set values {}
    foreach bench {dc gain ac loop} {
        set text [read_text [file join $folder $bench.sp]]
        if {![regexp -line {^\.param vref = (\S+) rref = (\S+)$} $text - vref rref]
                || ![regexp -line {^cload vout 0 (\S+)$} $text - cload]} {
            fail "$bench.sp has no vref, rref or cload"
        }
        dict set values $bench [dict create vref [spice_number $vref] rref [spice_number $rref] \
            cload [spice_number $cload]]
        if {[regexp -line {^lol vout_ol vfb_ol (\S+)$} $text - lol]} {
            dict set values $bench lol [spice_number $lol]
        }
    }
    return $values
}

# complex numbers as {re im}
proc add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc magnitude {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

# ohms of the first units of the string, counted from VREF
proc below {p units} {
    set sum 0.0
    for {set i 1} {$i <= $units} {incr i} {
        set scale [expr {[dict get $p long_unit] == $i ? [dict get $p long_scale] : 1.0}]
        set sum [expr {$sum + [dict get $p runit] * $scale}]
    }
    return $sum
}

proc beta {p d code} {
    set rref [dict get $d rref]
    return [expr {([below $p [lindex $::taps $code]] + $rref) / ([below $p 16] + $rref)}]
}

# op-amp gain
proc amplifier {p f} {
    set x1 [expr {$f / [dict get $p p1]}]
    set x2 [expr {$f / [dict get $p p2]}]
    return [divide [list [dict get $p a0] 0.0] [multiply [list 1.0 $x1] [list 1.0 $x2]]]
}

# VOUT against the buffer ahead of rout, the string and cload on VOUT
proc output {p d f} {
    set w [expr {2 * $::pi * $f}]
    set rout [dict get $p rout]
    set load [list [expr {1 + $rout / ([below $p 16] + [dict get $d rref])}] [expr {$w * $rout * [dict get $d cload]}]]
    return [divide {1.0 0.0} $load]
}

proc closed {p d code f} {
    set forward [multiply [amplifier $p $f] [output $p $d $f]]
    return [divide $forward [add {1.0 0.0} [multiply $forward [list [beta $p $d $code] 0.0]]]]
}

proc loop_gain {p d code f} {
    return [multiply [multiply [amplifier $p $f] [output $p $d $f]] [list [beta $p $d $code] 0.0]]
}

# in degrees, summed pole by pole so that it runs on past -180 as cph does
proc loop_phase {p d code f} {
    set w [expr {2 * $::pi * $f}]
    set rout [dict get $p rout]
    set output [expr {atan2($w * $rout * [dict get $d cload], 1 + $rout / ([below $p 16] + [dict get $d rref]))}]
    return [expr {-(atan($f / [dict get $p p1]) + atan($f / [dict get $p p2]) + $output) * 180 / $::pi}]
}

# VOUT over VFB of the open-loop copy: VIN at ground, lol from VOUT to VFB
# and cload on VOUT
proc open_loop {p d f} {
    set w [expr {2 * $::pi * $f}]
    set rout [dict get $p rout]
    set inductor [expr {$rout / ($w * [dict get $d lol])}]
    set numerator [add [multiply {-1.0 0.0} [amplifier $p $f]] [list 0.0 [expr {-$inductor}]]]
    return [divide $numerator [list 1.0 [expr {$w * $rout * [dict get $d cload] - $inductor}]]]
}

# first frequency in the deck's sweep where the magnitude falls through
# target: a scan of 100 points a decade, then bisection on log f
proc first_fall {command target low high} {
    set previous $low
    set found 0
    for {set i 1} {$i <= 100 * log10($high / $low)} {incr i} {
        set f [expr {$low * 10 ** ($i / 100.0)}]
        if {[magnitude [{*}$command $f]] < $target} {
            set found 1
            break
        }
        set previous $f
    }
    if {!$found} {
        fail "no fall through $target between $low and $high Hz"
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {sqrt($previous * $f)}]
        if {[magnitude [{*}$command $middle]] < $target} {
            set f $middle
        } else {
            set previous $middle
        }
    }
    return [expr {sqrt($previous * $f)}]
}

proc margin {p d code} {
    set fc [first_fall [list loop_gain $p $d $code] 1.0 1e3 1e9]
    return [list [expr {180 + [loop_phase $p $d $code $fc]}] $fc]
}

# p2 that puts the 0 dB margin 5 degrees below that of p
proc low_margin_p2 {p d} {
    set target [expr {[lindex [margin $p $d 0] 0] - 5}]
    set low 1e5
    set high [dict get $p p2]
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [margin [dict replace $p p2 $middle] $d 0] 0] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [format %.6g [expr {sqrt($low * $high)}]]
}

# the overrides of a case, as written into its deck
proc overrides {name d} {
    set changes [dict get $::cases $name parameters]
    if {$name eq "low_margin"} {
        dict set changes p2 [low_margin_p2 [cell_parameters] [dict get $d loop]]
    }
    if {$name eq "zero_step"} {
        dict set changes long_scale [expr {1 - [dict get $d gain rref] / [dict get [cell_parameters] runit]}]
    }
    return $changes
}

# a line of -expected
proc figure {name values} {
    set key [expr {[regexp {^(step|pm|fc)_} $name - prefix] ? $prefix : $name}]
    return "$name [dict get $::tolerances $key] [join [lmap value $values {format %.7g $value}]]"
}

proc expected {name folder} {
    set decks [deck_values $folder]
    set bench [dict get $::cases $name bench]
    set d [dict get $decks $bench]
    set p [dict merge [cell_parameters] [overrides $name $decks]]
    set lines {}
    switch $bench {
        dc {
            # VOUT - VREF with the finite gain and the drop across rout kept
            set string [expr {[below $p 16] + [dict get $d rref]}]
            set rise [expr {([dict get $p a0] * [dict get $p offset] - [dict get $d vref])
                / (1 + [dict get $p a0] + [dict get $p rout] / $string)}]
            lappend lines [figure offset_mv [expr {1000 * $rise}]] [figure idd_ua [expr {1e6 * [dict get $p iload]}]]
        }
        gain {
            set gains [lmap code {0 1 2 3 4} {magnitude [closed $p $d $code 1e3]}]
            foreach label {0to6 6to12 12to18 18to24} low [lrange $gains 0 3] high [lrange $gains 1 4] {
                lappend lines [figure step_${label}_err_db [expr {20 * log10($high / $low) - 20 * log10(2)}]]
            }
            lappend lines [figure gain_24db_db [expr {20 * log10([lindex $gains 4])}]]
        }
        ac {
            set target [expr {[magnitude [closed $p $d 4 1e3]] / sqrt(2)}]
            set bw [first_fall [list closed $p $d 4] $target 1e3 1e9]
            set ugf [first_fall [list open_loop $p $d] 1.0 1e3 1e9]
            lappend lines [figure bw_24db_mhz [expr {$bw / 1e6}]] \
                [figure gbw_mhz [magnitude [open_loop $p $d 1e6]]] \
                [figure ugf_mhz [expr {$ugf / 1e6}]] [figure a0_db [expr {20 * log10([dict get $p a0])}]]
        }
        loop {
            set margins {}
            foreach code {0 1 2 3 4} {
                lassign [margin $p $d $code] pm fc
                lappend margins $pm
                lappend lines [figure pm_code${code}_deg $pm] [figure fc_code${code}_mhz [expr {$fc / 1e6}]]
            }
            lappend lines [figure pm_0db_deg [lindex $margins 0]] \
                [figure pm_worst_code_deg [tcl::mathfunc::min {*}[lrange $margins 1 end]]]
        }
    }
    return [join $lines \n]
}

# the bench deck as the runner writes it, the ideal cell and the case's
# overrides after the header
proc deck {name folder} {
    set bench [dict get $::cases $name bench]
    set lines [split [read_text [file join $folder $bench.sp]] \n]
    set text "[lindex $lines 0]\n.param vdd=3.3\n.temp 27\n.include pga_ideal.spice\n"
    set changes [overrides $name [deck_values $folder]]
    if {[dict size $changes]} {
        append text ".param [join [lmap {key value} $changes {string cat $key = $value}]]\n"
    }
    append text [join [lrange $lines 1 end] \n]
    return $text
}

set benches [file join $root bench pga]
if {[lindex $argv 0] eq "-expected" && $argc == 2} {
    set name [lindex $argv 1]
    if {![dict exists $cases $name]} {
        fail "no case '$name', known: [dict keys $cases]"
    }
    puts [expected $name $benches]
} elseif {[lindex $argv 0] eq "-decks" && $argc in {2 3}} {
    lassign $argv - folder chosen
    if {$chosen ne ""} {
        set benches $chosen
    }
    file mkdir $folder
    file copy -force $cell $folder
    foreach name [dict keys $cases] {
        set channel [open [file join $folder $name.sp] w]
        puts -nonewline $channel [deck $name $benches]
        close $channel
    }
    set channel [open [file join $folder cases.txt] w]
    puts $channel [join [dict keys $cases] \n]
    close $channel
} else {
    puts stderr "usage: tclsh bench/selftest/pga.tcl -decks FOLDER \[BENCH_FOLDER\] | -expected CASE"
    exit 2
}
