* a wiring resistor that already has a coefficient
.subckt wiring A B
R0 A n1 100
R1 n1 B 50 tc1=1e-3
.ends
