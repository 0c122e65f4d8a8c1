* pnp3x3_ds as its Verilog-A model
.subckt pnp3x3_ds e1 e8 base c
npnp e1 e8 base c va_pnp3x3
.ends pnp3x3_ds
.model va_pnp3x3 pnp3x3
