# Rows of the datasheet test: two on every corner, one sampled, one on the nominal corner alone
include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "mirror_ratio_err"
figure = "mirror_ratio.err_pct"
min = 0
max = 11.8
unit = "%"
about = "mirror_ds, Iout / (4 Iref) - 1"
cell = "mirror_ds"

[[spec]]
name = "diffpair_gm"
figure = "diffpair_gm.gm_us"
min = 42.8
unit = "uS"
about = "diffpair_ds, gm1 at 3 uA a side"
cell = "diffpair_ds"

[[spec]]
name = "diffpair_offset_3sigma"
figure = "diffpair_offset.vos_mv"
max = 7.5
unit = "mV"
about = "diffpair_ds, input-referred offset, 3 sigma about the mean of 40 mismatch samples"
cell = "diffpair_ds"
samples = 40
statistic = "3sigma"
corners = ["tt_1v80_27c"]
reason = "mismatch runs at the nominal corner in CI"

[[spec]]
name = "caparray_cip_ff"
figure = "caparray_cap.cip_ff"
min = 720
max = 880
unit = "fF"
about = "caparray_ds, Ci+ top to bottom plate at 1 MHz"
cell = "caparray_ds"
corners = ["tt_1v80_27c"]
reason = "the capacitance does not move with the supply"
