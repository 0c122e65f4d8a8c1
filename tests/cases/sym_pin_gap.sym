v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=ref dir=inout sim_pinnumber=1}
B 5 57.5 -22.5 62.5 -17.5 {name=out dir=inout sim_pinnumber=3}
