# Three corners of the datasheet test configuration

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_1v80_27c"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_1v62_125c"
process = "ss"
vdd = 1.62
temp = 125

[[corner]]
name = "ff_1v98_m40c"
process = "ff"
vdd = 1.98
temp = -40
