# Cell entry of an unknown kind

[[cell]]
name = "load"
kind = "inductor"
w = 1.0
l = 0.5
