+ ga gb da db s b
.subckt diffpair_ds ga gb da db s b
.ends diffpair_ds
