* resistor_ds as its Verilog-A model, one instance a resistor
.subckt resistor_ds p1 n1 p2 n2 b
nra p1 n1 b va_resistor
nrb p2 n2 b va_resistor
.ends resistor_ds
.model va_resistor segmented_resistor
