magic
tech sky130A
magscale 1 2
timestamp 1797930989
<< nmos >>
rect 28 0 58 200
rect 114 0 144 200
<< ndiff >>
rect -29 188 28 200
rect -29 12 -17 188
rect 17 12 28 188
rect -29 0 28 12
rect 58 188 114 200
rect 58 12 69 188
rect 103 12 114 188
rect 58 0 114 12
rect 144 188 201 200
rect 144 12 155 188
rect 189 12 201 188
rect 144 0 201 12
