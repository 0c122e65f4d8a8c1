# Cell entry without a kind

[[cell]]
name = "pair"
device = "nfet_01v8"
w = 1.0
l = 0.5
