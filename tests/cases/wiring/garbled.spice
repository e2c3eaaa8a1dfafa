* resarray_w0p69_l3p5_a1b4 with wiring resistors of known values, garbled for tests/wiring.test
.subckt resarray_w0p69_l3p5_a1b4 A1 A2 B1 B2 VSUB
R1 A1 wa1 2.5
XA1 wa1 wa2 VSUB sky130_fd_pr__res_high_po_0p69 l=3.5
R2 wa2 A2 1.5
R3 B1 wb1 1
XB2 wb1 n1 VSUB sky130_fd_pr__res_high_po_0p69 l=3.5
R4 n1 m1 half
XB3 m1 n2 VSUB sky130_fd_pr__res_high_po_0p69 l=3.5
XB4 n2 n3 VSUB sky130_fd_pr__res_high_po_0p69 l=3.5
XB5 n3 wb5 VSUB sky130_fd_pr__res_high_po_0p69 l=3.5
R5 wb5 B2 1
XDUM6 VSUB VSUB VSUB sky130_fd_pr__res_high_po_0p69 l=3.5
XDUM7 VSUB VSUB VSUB sky130_fd_pr__res_high_po_0p69 l=3.5
.ends resarray_w0p69_l3p5_a1b4
