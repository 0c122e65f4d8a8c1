* two subcircuits of one name
.subckt diffpair_ds ga gb da db s b
.ends diffpair_ds
.subckt diffpair_ds ga gb da db s b
.ends diffpair_ds
