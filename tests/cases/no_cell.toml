# Grid without cells

[[cells]]
name = "pair"
kind = "diffpair"
