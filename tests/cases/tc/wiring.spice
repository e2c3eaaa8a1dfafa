* three wiring resistors between A and B, one of them on two lines, and a
* kit resistor between C and B, as magic writes them
.subckt wiring A B C VSUB
R0 A A.n1 100
R1 A.n1 B.t0 50
R2 B.t0
+ B 25
X0 C B VSUB sky130_fd_pr__res_high_po_0p69 l=3.5
.ends
