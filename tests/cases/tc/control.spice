* a control block whose lines start with r, and a resistor with a kit model
.subckt wiring A B
R0 A n1 100
R1 n1 B sky130_fd_pr__res_generic_m1 w=1 l=10
.ends
.control
run
rusage
.endc
