* resarray_w0p69_l3p5_a1b2: written by gen/netlist.tcl from the parameters of gen/resarray.tcl
.subckt resarray_w0p69_l3p5_a1b2 A1 A2 B1 B2 VSUB
XA1 A1 A2 VSUB sky130_fd_pr__res_high_po_0p69 l=3.5
XB2 B1 n1 VSUB sky130_fd_pr__res_high_po_0p69 l=3.5
XB3 n1 B2 VSUB sky130_fd_pr__res_high_po_0p69 l=3.5
XDUM4 VSUB VSUB VSUB sky130_fd_pr__res_high_po_0p69 l=3.5
XDUM5 VSUB VSUB VSUB sky130_fd_pr__res_high_po_0p69 l=3.5
.ends resarray_w0p69_l3p5_a1b2
