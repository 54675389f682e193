v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 0 -80 0 -60 {}
L 4 -60 60 -60 80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 20 60 20 80 {}
L 4 60 60 60 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -62.5 77.5 -57.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=D dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=EN_B dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=TRIMP dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=TRIMN dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=SA dir=inout}
B 5 57.5 77.5 62.5 82.5 {name=SB dir=inout}
T {@symname} -70 -20 0 0 0.25 0.25 {}
T {@name} -70 -55 0 0 0.2 0.2 {}
T {D} -75 -47 0 0 0.15 0.15 {}
T {EN} -75 -7 0 0 0.15 0.15 {}
T {EN_B} -75 33 0 0 0.15 0.15 {}
T {TRIMP} 40 -47 0 0 0.15 0.15 {}
T {TRIMN} 40 -7 0 0 0.15 0.15 {}
T {SA} 12 40 0 0 0.15 0.15 {}
T {SB} 52 40 0 0 0.15 0.15 {}
