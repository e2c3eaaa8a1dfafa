* cut off
.subckt ring_ptap_6x3 VSUB
