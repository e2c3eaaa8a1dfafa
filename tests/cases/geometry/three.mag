magic
tech sky130A
magscale 1 2
timestamp 0
<< mvpmos >>
rect 200 300 300 500
rect 500 300 600 500
rect 800 300 900 500
rect 1100 300 1200 500
rect 1400 300 1500 500
rect 1700 300 1800 500
rect 2000 300 2100 500
rect 2300 300 2400 500
<< mvnsubdiff >>
rect 0 0 2600 100
rect 0 700 2600 800
rect 0 100 100 700
rect 2500 100 2600 700
<< end >>
