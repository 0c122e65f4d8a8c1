# A row on a cell that the cell file does not list
include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "mirror_ratio_err"
figure = "mirror_ratio.err_pct"
max = 11.8
unit = "%"
about = "mirror_big, Iout / (4 Iref) - 1"
cell = "mirror_big"
