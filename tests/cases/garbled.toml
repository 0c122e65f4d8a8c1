# Grid cut off inside a table

[[cell]]
name = "pair"
kind = "diffpair
