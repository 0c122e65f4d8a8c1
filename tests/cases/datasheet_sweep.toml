# A row swept over 'at', which a page does not lay out
include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "mirror_ratio_err"
figure = "mirror_ratio.err_pct"
max = 11.8
unit = "%"
about = "mirror_ds, Iout / (4 Iref) - 1"
cell = "mirror_ds"
at = {vdd = [1.62, 1.98]}
