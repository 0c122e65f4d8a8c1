# Diffpair entry with a misspelt key

[[cell]]
name = "pair"
kind = "diffpair"
device = "nfet_01v8"
w = 1.0
l = 0.5
finger = 4
