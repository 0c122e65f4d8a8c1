* The top cell instantiates a cell that is not defined
.subckt small in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
XK in out vss small_mirror
.ends small
