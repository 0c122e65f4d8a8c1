* mirror_ds as its Verilog-A model
.subckt mirror_ds ref out s b
nmirror ref out s b va_mirror
.ends mirror_ds
.model va_mirror mirror
