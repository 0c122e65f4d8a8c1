magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect -200 -231 200 169
<< ndiff >>
rect -258 -231 -200 169
rect 200 -231 258 169
<< poly >>
rect -200 169 200 257
rect -200 -257 200 -231
<< metal1 >>
rect -252 -231 -206 169
rect 206 -231 252 169
<< end >>
