magic
tech sky130A
magscale 1 2
timestamp 0
use sky130_fd_pr__nokit  x0 $PDKPATH/libs.ref/nokit/mag
transform 1 0 0 0 1 0
box 0 0 10 10
<< end >>
