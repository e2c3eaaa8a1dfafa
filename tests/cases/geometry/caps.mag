magic
tech sky130A
magscale 1 2
timestamp 0
<< mimcap >>
rect 200 200 400 400
rect 500 200 700 400
rect 800 200 1000 400
rect 1100 200 1300 400
rect 200 500 400 700
rect 500 500 700 700
rect 800 500 1000 700
rect 1100 500 1300 700
rect 200 800 400 1000
rect 500 800 600 1000
rect 600 800 700 900
rect 600 950 700 1000
rect 800 800 1000 1000
rect 1100 800 1300 1000
rect 200 1100 400 1300
rect 500 1100 700 1300
rect 800 1100 1000 1300
rect 1100 1100 1300 1300
<< mimcapcontact >>
rect 600 900 700 950
<< mvpsubdiff >>
rect 0 0 1500 100
rect 0 1400 1500 1500
rect 0 100 100 1400
rect 1400 100 1500 1400
<< end >>
