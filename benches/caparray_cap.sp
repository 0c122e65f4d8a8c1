Group capacitance of caparray_ds

* Hold every plate at ground, each through its own current probe
vcip_top cip_top 0 dc 0 ac 0
vcip_bot cip_bot 0 0
vcin_top cin_top 0 dc 0 ac 0
vcin_bot cin_bot 0 0
vccp_top ccp_top 0 dc 0 ac 0
vccp_bot ccp_bot 0 0
vccn_top ccn_top 0 dc 0 ac 0
vccn_bot ccn_bot 0 0
vb b 0 0

xdut cip_top cip_bot cin_top cin_bot ccp_top ccp_bot ccn_top ccn_bot b caparray_ds

.control
set num_threads=1

* Drive one top plate at a time and read the current into its own bottom plate
alter @vcip_top[acmag] = 1
ac lin 1 1meg 1meg
let cip_ff = 1e15 * abs(i(vcip_bot)) / (2 * pi * 1e6)
print cip_ff
set cip_plot = $curplot

alter @vcip_top[acmag] = 0
alter @vcin_top[acmag] = 1
ac lin 1 1meg 1meg
let cin_ff = 1e15 * abs(i(vcin_bot)) / (2 * pi * 1e6)
print cin_ff
set cin_plot = $curplot

alter @vcin_top[acmag] = 0
alter @vccp_top[acmag] = 1
ac lin 1 1meg 1meg
let ccp_ff = 1e15 * abs(i(vccp_bot)) / (2 * pi * 1e6)
print ccp_ff
set ccp_plot = $curplot

alter @vccp_top[acmag] = 0
alter @vccn_top[acmag] = 1
ac lin 1 1meg 1meg
let ccn_ff = 1e15 * abs(i(vccn_bot)) / (2 * pi * 1e6)
print ccn_ff

* Report the ratios of the matched groups
let ci_ratio_err_pct = 100 * ({$cip_plot}.cip_ff / {$cin_plot}.cin_ff - 1)
let ccmfb_ratio_err_pct = 100 * ({$ccp_plot}.ccp_ff / ccn_ff - 1)
print ci_ratio_err_pct
print ccmfb_ratio_err_pct
.endc

.end
