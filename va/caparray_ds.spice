* caparray_ds as its Verilog-A model, one instance a group
.subckt caparray_ds cip_top cip_bot cin_top cin_bot ccp_top ccp_bot ccn_top ccn_bot b
ncip cip_top cip_bot b va_caparray_8
ncin cin_top cin_bot b va_caparray_8
nccp ccp_top ccp_bot b va_caparray_6
nccn ccn_top ccn_bot b va_caparray_6
.ends caparray_ds
.model va_caparray_8 caparray count=8
.model va_caparray_6 caparray count=6
