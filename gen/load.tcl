# sources the generators in order; works in tclsh (no drawing) and in magic
set here [file dirname [file normalize [info script]]]
foreach part {rules draw device guard pair mirror resarray reswiring caparray netlist sweep} {
    source [file join $here $part.tcl]
}
