* extracted, port label lost
.subckt ring_ptap_6x3
.ends ring_ptap_6x3
