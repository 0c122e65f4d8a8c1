* diffpair_ds without a .subckt line
diffpair_ds ga gb da db s b
XM0 da ga s b sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=4
.ends diffpair_ds
