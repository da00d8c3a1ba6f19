magic
tech sky130A
magscale 1 2
timestamp 0
use along_y along_y_0
transform 1 0 0 0 1 0
box 0 0 84 100
<< ndiff >>
rect 0 0 40 84
rect 70 0 100 84
<< nmos >>
rect 40 0 70 84
<< end >>
