* Tie of guardring_ds as its Verilog-A model
.subckt tie ring body
nring ring body va_guardring
.ends tie
.model va_guardring guardring
