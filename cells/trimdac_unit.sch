v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 80 0 0 1 {name=p1 lab=SA}
C {devices/iopin.sym} 280 0 0 0 {name=p2 lab=SB}
C {devices/ipin.sym} 140 20 0 0 {name=p3 lab=NBIAS}
C {devices/iopin.sym} 180 220 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 1 {name=MA L=16 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 100 0 0 {name=MB L=16 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 80 0 80 70 {lab=SA}
N 280 0 280 70 {lab=SB}
N 140 20 180 20 {lab=NBIAS}
N 180 20 180 100 {lab=NBIAS}
N 120 100 180 100 {lab=NBIAS}
N 180 100 240 100 {lab=NBIAS}
N 80 130 80 200 {lab=VSS}
N 80 200 180 200 {lab=VSS}
N 180 200 280 200 {lab=VSS}
N 280 200 280 130 {lab=VSS}
N 180 200 180 220 {lab=VSS}
N 80 100 60 100 {lab=VSS}
N 60 100 60 190 {lab=VSS}
N 60 190 80 190 {lab=VSS}
N 80 190 80 200 {lab=VSS}
N 280 100 300 100 {lab=VSS}
N 300 100 300 190 {lab=VSS}
N 300 190 280 190 {lab=VSS}
N 280 190 280 200 {lab=VSS}
T {one LSB unit as two halves, a and b
long at a high overdrive, about 1.1 % sigma a half
about 0.2 uA a half at tt} 0 240 0 0 0.25 0.25 {}
