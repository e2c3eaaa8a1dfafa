* reference
.subckt ring_ptap_6x3 VSUB
.ends ring_ptap_6x3
