magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 84 40
rect 0 70 84 100
<< nmos >>
rect 0 40 84 70
<< end >>
