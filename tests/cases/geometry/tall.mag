magic
tech sky130A
magscale 1 2
timestamp 0
<< mvnmos >>
rect 200 300 300 1000
rect 500 300 600 500
rect 800 300 900 500
rect 1100 300 1200 500
rect 1400 300 1500 500
rect 1700 300 1800 500
rect 500 800 600 1000
rect 800 800 900 1000
rect 1100 800 1200 1000
rect 1400 800 1500 1000
<< mvndiff >>
rect 150 300 200 500
rect 300 300 350 500
rect 450 300 500 500
rect 600 300 800 500
rect 900 300 950 500
rect 1050 300 1100 500
rect 1200 300 1400 500
rect 1500 300 1550 500
rect 1650 300 1700 500
rect 1800 300 1850 500
rect 150 800 200 1000
rect 300 800 350 1000
rect 450 800 500 1000
rect 600 800 800 1000
rect 900 800 950 1000
rect 1050 800 1100 1000
rect 1200 800 1400 1000
rect 1500 800 1550 1000
rect 1650 800 1700 1000
rect 1800 800 1850 1000
<< mvpsubdiff >>
rect 0 0 500 100
rect 500 0 600 20
rect 500 80 600 100
rect 600 0 2000 100
rect 0 1400 2000 1500
rect 0 100 100 1400
rect 1900 100 2000 1400
<< mvpsubdiffcont >>
rect 500 20 600 80
<< labels >>
flabel metal1 0 0 2000 100 0 FreeSans 80 0 0 0 VSUB
<< end >>
