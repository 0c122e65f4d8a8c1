* Two-device mirror cell under a top cell, for the netlist reader
.subckt small_mirror ref out s
XM0 ref ref s s sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XM1 out ref s s sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XD0 s s s s sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
.ends small_mirror

.subckt small in out vdd vss
XR0 in mid vss sky130_fd_pr__res_xhigh_po_0p69 L=1.89
XMP mid mid vdd vdd sky130_fd_pr__pfet_01v8
+ L=0.5 W=4 nf=1
* The extractor may list source before drain
XMS vss in out vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=1
XK mid out vss small_mirror
Cw0 in out 1.5e-16
.ends small
