magic
tech sky130A
magscale 1 2
timestamp 0
use lef_unit  u0
transform 1 0 0 0 1 0
box 0 0 10 10
<< end >>
