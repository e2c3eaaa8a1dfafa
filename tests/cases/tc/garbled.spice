* a wiring resistor without a number
.subckt wiring A B
R0 A n1 100
R1 n1 B lots
.ends
