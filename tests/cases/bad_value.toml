# Diffpair entry with an odd finger count

[[cell]]
name = "pair"
kind = "diffpair"
fingers = 3
