* garbled
.subckt ring_ptap_6x3 VSUB
this is not spice
.ends ring_ptap_6x3
