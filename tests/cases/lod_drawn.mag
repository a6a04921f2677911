magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -100 200 600 700
<< pdiff >>
rect 0 300 53 500
rect 83 300 136 500
rect 200 300 253 500
rect 283 300 339 500
rect 369 300 422 500
<< pmoshvt >>
rect 53 300 83 500
rect 253 300 283 500
rect 339 300 369 500
<< poly >>
rect 53 260 83 300
rect 53 500 83 540
rect 253 260 283 300
rect 253 500 283 540
rect 339 260 369 300
rect 339 500 369 540
<< ndiff >>
rect 500 -200 600 -140
rect 560 -140 600 -70
rect 630 -200 683 -70
rect 800 -200 930 -140
rect 800 -110 930 -57
rect 1000 -200 1053 -70
rect 1083 -200 1136 -70
<< nmos >>
rect 600 -200 630 -70
rect 800 -140 930 -110
rect 1053 -200 1083 -70
<< poly >>
rect 600 -240 630 -200
rect 600 -70 630 -30
rect 760 -140 800 -110
rect 930 -140 970 -110
rect 1053 -240 1083 -200
rect 1053 -70 1083 -30
<< end >>
