* diffpair_ds with a .subckt line that names no ports
.subckt diffpair_ds
XM0 da ga s b sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=4
.ends diffpair_ds
