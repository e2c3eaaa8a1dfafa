magic
tech sky130A
magscale 1 2
timestamp 0
<< ppolyres >>
rect 200 200 300 1000
rect 500 200 600 1000
rect 800 200 900 1000
rect 1100 200 1200 1000
rect 1400 200 1500 1000
rect 1700 200 1800 1000
<< mvpsubdiff >>
rect 0 0 2000 100
rect 0 1100 2000 1200
rect 0 100 100 1100
rect 1900 100 2000 1100
<< end >>
