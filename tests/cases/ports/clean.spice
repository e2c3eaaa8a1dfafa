* extracted, clean
.subckt ring_ptap_6x3 VSUB
Cw0 VSUB 0 1e-15
.ends ring_ptap_6x3
