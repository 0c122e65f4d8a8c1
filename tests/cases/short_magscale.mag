magic
tech sky130A
magscale 1
timestamp 0
<< nmos >>
rect -200 -231 200 169
<< end >>
