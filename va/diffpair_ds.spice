* diffpair_ds as its Verilog-A model
.subckt diffpair_ds ga gb da db s b
npair ga gb da db s b va_diffpair
.ends diffpair_ds
.model va_diffpair diffpair
