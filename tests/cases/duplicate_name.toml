# Two cells of one name

[[cell]]
name = "pair"
kind = "diffpair"
fingers = 2

[[cell]]
name = "pair"
kind = "mirror"
ratio = 2
