* two subcircuits in one netlist
.subckt one A VSUB
C1 A VSUB 1f
.ends one
.subckt two B VSUB
C1 B VSUB 1f
.ends two
