# tclsh pga/size.tcl OPAMP NETLIST OPLOG
# sizes of the input pair, the load mirror and the string half-unit from the
# sizing procs, against the drawn ones of subcircuit OPAMP in NETLIST; OPLOG
# is the op bench's log at tt. exit 1 when a drawn size is short of its proc
# size or the random offset sigma is over its limit, 2 on a missing or
# garbled input

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root mismatch size.tcl]

# random offset sigma in mV: the limit, and its split between pair and load
set limit 1.2
set pair_sigma 0.9
set load_sigma 0.55
# random sigma of the 18 to 24 dB step, dB; a step's ln-ratio sigma is half a
# half-unit's, and the procs take the sigma of a pair's difference
set step_sigma 0.03

set caller size
source [file join $root bench pga files.tcl]

# w, l and type of instance NAME inside subcircuit CELL
proc device {text cell name} {
    if {![regexp -nocase "\\.subckt $cell .*?\\.ends" $text body]} {
        fail "no subcircuit $cell"
    }
    set pattern "\n$name \[^\n\]* sky130_fd_pr__(\[np\])fet_g5v0d10v5 w=(\[0-9.\]+) l=(\[0-9.\]+)"
    if {![regexp $pattern $body - type w l]} {
        fail "no device $name in $cell"
    }
    return [list $type $w $l]
}

proc figure {text name} {
    if {[regexp -all "\n$name = " "\n$text"] != 1} {
        fail "the op log holds no single $name"
    }
    regexp "(?:^|\n)$name = (\[^\n\]*)" $text - value
    if {![number $value] || $value <= 0} {
        fail "$name is '$value'"
    }
    return $value
}

if {[llength $argv] != 3} {
    puts "usage: tclsh pga/size.tcl OPAMP NETLIST OPLOG"
    exit 2
}
lassign $argv cell netlist oplog
set text [read_text $netlist]
set log [read_text $oplog]

lassign [device $text $cell xm1] pair_type pair_w pair_l
lassign [device $text $cell xm3] load_type load_w load_l
set gmid_pair [figure $log gmid_pair]
set gmid_load [figure $log gmid_load]
set gm_ratio [figure $log gm_ratio]

set table [oshmatch::read_constants size $oshmatch::constants_table]
set avt_pair [dict get $table "$pair_type A_VT"]
set avt_load [dict get $table "$load_type A_VT"]
set failed 0

# pair: the 3-sigma budget of the pair's share
set need [oshmatch::size_offset -type $pair_type -budget3s [expr {3 * $pair_sigma / 1000.0}] -l $pair_l]
set pair [expr {$avt_pair / sqrt($pair_w * $pair_l)}]
set verdict [expr {$pair_w >= $need - 0.005 ? "PASS" : "FAIL"}]
puts [format "%s pair: %sfet W %.2f um at L %g from size_offset (%.2f mV), drawn W %g, sigma %.3f mV" \
    $verdict $pair_type $need $pair_l $pair_sigma $pair_w $pair]
if {$verdict eq "FAIL"} {
    set failed 1
}

# load: a current ratio error of the mirror reads as offset over the pair's gm/Id
set budget [expr {3 * $load_sigma / 1000.0 * $gmid_pair}]
set need [oshmatch::size_ratio -type $load_type -budget3s $budget -l $load_l -gmid $gmid_load]
set load [expr {$gm_ratio * $avt_load / sqrt($load_w * $load_l)}]
set verdict [expr {$load_w >= $need - 0.005 ? "PASS" : "FAIL"}]
puts [format "%s load: %sfet W %.2f um at L %g from size_ratio (%.2f mV, gm/Id %.2f and %.2f), drawn W %g, sigma %.3f mV with the simulated gm ratio %.3f" \
    $verdict $load_type $need $load_l $load_sigma $gmid_pair $gmid_load $load_w $load $gm_ratio]
if {$verdict eq "FAIL"} {
    set failed 1
}

set total [expr {sqrt($pair ** 2 + $load ** 2)}]
set verdict [expr {$total <= $limit ? "PASS" : "FAIL"}]
puts [format "%s offset: random sigma %.3f mV (limit %g mV)" $verdict $total $limit]
if {$verdict eq "FAIL"} {
    set failed 1
}

# string half-unit: every half-unit of one shape
if {![regexp -nocase {\.subckt half .*?\.ends} $text body] ||
        ![regexp {sky130_fd_pr__res_high_po_(\d)p(\d+) l=([0-9.]+)} $body - whole fraction length]} {
    fail "no half-unit of res_high_po in $netlist"
}
set width $whole.$fraction
set budget [expr {3 * sqrt(2) * 2 * $step_sigma / (20 / log(10))}]
set need [oshmatch::size_ratio -res -width $width -budget3s $budget]
set sigma [oshmatch::resistor_sigma $width $length [dict get $table "r A_R_body"] \
    [dict get $table "r A_R_head"] [dict get $table "r head_sheet"] [dict get $table "r body_sheet"]]
set step [expr {20 / log(10) * $sigma / sqrt(2) / 2}]
set verdict [expr {$length >= $need - 0.005 ? "PASS" : "FAIL"}]
puts [format "%s string: res_high_po %g um wide needs L %.2f um from size_ratio -res (%.3f dB), drawn L %g, step sigma %.4f dB" \
    $verdict $width $need $step_sigma $length $step]
if {$verdict eq "FAIL"} {
    set failed 1
}
exit $failed
