magic
tech sky130A
magscale 1 2
timestamp 0
<< mvnmos >>
rect 50 0 100 200
rect 200 0 260 200
<< mvndiff >>
rect 0 180 50 200
rect 0 20 10 180
rect 40 20 50 180
rect 0 0 50 20
rect 100 0 200 200
rect 260 0 300 200
<< mvndiffc >>
rect 10 20 40 180
<< mvpmos >>
rect 400 100 500 160
<< mvpdiff >>
rect 400 0 500 100
rect 400 160 500 300
<< poly >>
rect 50 -30 100 230
rect 200 -30 260 230
rect 370 100 530 160
<< end >>
