* A parameter without its value
.subckt small in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 L= W=4 nf=1
.ends small
