* extracted, other cell
.subckt ring_ptap_2x2 VSUB
.ends ring_ptap_2x2
