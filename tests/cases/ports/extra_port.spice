* extracted, a second port
.subckt ring_ptap_6x3 VSUB VNW
.ends ring_ptap_6x3
