magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect -200 -231 200 169
<< ndiff >>
rect -258 -231 -200 1G9
rect 200 -231 258 169
<< end >>
