magic
tech sky130A
timestamp 0
<< nmos >>
rect -100 -115 100 84
<< end >>
