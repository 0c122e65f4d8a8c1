# Guard ring entry with a misspelt key

[[cell]]
name = "ring"
kind = "guardring"
tap = "p"
widht = 1.0
