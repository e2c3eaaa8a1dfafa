magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -100 -100 1100 700
<< mvnsubdiff >>
rect 0 0 1000 100
rect 0 500 1000 600
rect 0 100 100 500
rect 900 100 1000 500
<< end >>
