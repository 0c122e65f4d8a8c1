# Datasheet instances of the datasheet test, one of each kind

[[cell]]
name = "diffpair_ds"
kind = "diffpair"
device = "pfet_01v8_lvt"
w = 5.0
l = 1.0
fingers = 4

[[cell]]
name = "mirror_ds"
kind = "mirror"
device = "nfet_01v8"
w = 2.0
l = 2.0
fingers = 2
ratio = 4

[[cell]]
name = "caparray_ds"
kind = "caparray"
unit_w = 6.92
unit_l = 6.92
groups = {cip = 8, cin = 8, ccp = 6, ccn = 6}
columns = 7

[[cell]]
name = "resistor_ds"
kind = "resistor"
width = 0.69
length = 1.59
segments = 8
resistors = 2

[[cell]]
name = "pnp3x3_ds"
kind = "pnp3x3"
device = "pnp_05v5_W3p40L3p40"

[[cell]]
name = "guardring_ds"
kind = "guardring"
tap = "p"
width = 0.5
clearance = 1.0
