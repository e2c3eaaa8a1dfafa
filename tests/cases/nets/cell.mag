magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1000 -1000 3000 3000
<< metal1 >>
rect 0 0 400 200
<< metal2 >>
rect -200 100 100 500
<< labels >>
rlabel metal2 -100 560 -60 600 0 DA
port 1 nsew
<< end >>
