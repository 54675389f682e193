v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 -20 -50 -20 -30 {}
L 4 20 -50 20 -30 {}
L 4 -60 0 -40 0 {}
L 4 0 30 0 50 {}
B 5 -22.5 -52.5 -17.5 -47.5 {name=SA dir=inout}
B 5 17.5 -52.5 22.5 -47.5 {name=SB dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=NBIAS dir=in}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {@symname} -35 -10 0 0 0.2 0.2 {}
T {@name} -35 -45 0 0 0.2 0.2 {}
T {a} -28 -28 0 0 0.15 0.15 {}
T {b} 12 -28 0 0 0.15 0.15 {}
