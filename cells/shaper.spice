* Despik CR-RC shaper

.subckt shaper VDD VSS IN OUT VREF IB TP0 TP1 TP2

* reference diode, 10 uA, L = 2 as in its mirrors
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1

* filter the mirror gate line
* 200 kOhm into 1 pF, a 0.8 MHz pole below the shaping band that still settles in 1 us
XRBF IB pg VSS sky130_fd_pr__res_high_po_0p35 L=200 mult=1
XCBF pg VDD sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

* tail, 6x the reference
XMT tail pg VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=48 nf=6
* second-stage source, 9x the reference
XM8 OUT pg VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=72 nf=9

* input pair, inverting input on the diode side
* wide, near weak inversion, for gm against the mirror's noise
XM1 d1 vn tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=160 nf=16
XM2 x1 VREF tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=160 nf=16
* long, wide mirror: its flicker noise is a quarter of an L = 1 mirror's, and its
* 0.2 V overdrive keeps the pair 70 mV above Vdsat at ff_hot
XM3 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=16 nf=2
XM4 x1 d1 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=16 nf=2

* second stage
* W/L three times the mirror's at three times its current, so the offset stays under 5 mV
XM7 OUT x1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=24 nf=4

* Miller compensation with nulling resistor
* 1.17 pF sets the loop crossover near 25 MHz, which band-limits the op-amp's noise
XRZ x1 cz VSS sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XCC cz OUT sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1

* output load
* Above the loop crossover SH carries the output stage's noise as kT/C of this node, so
* 0.8 pF band-limits it; the second pole stays beyond 3x the crossover
XCL OUT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

* R2a, eight copies of the preamplifier's feedback string, 2.5 MOhm
* Same unit and segment count as Rf, so both lines carry the same distributed lag.
XR2A1 IN ra1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2A2 ra1 ra2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2A3 ra2 ra3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2A4 ra3 ra4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2A5 ra4 ra5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2A6 ra5 ra6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2A7 ra6 ra7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2A8 ra7 vn VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2B1 IN rb1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2B2 rb1 rb2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2B3 rb2 rb3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2B4 rb3 rb4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2B5 rb4 rb5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2B6 rb5 rb6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2B7 rb6 rb7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2B8 rb7 vn VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2C1 IN rc1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2C2 rc1 rc2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2C3 rc2 rc3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2C4 rc3 rc4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2C5 rc4 rc5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2C6 rc5 rc6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2C7 rc6 rc7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2C8 rc7 vn VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2D1 IN rd1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2D2 rd1 rd2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2D3 rd2 rd3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2D4 rd3 rd4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2D5 rd4 rd5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2D6 rd5 rd6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2D7 rd6 rd7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2D8 rd7 vn VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2E1 IN re1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2E2 re1 re2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2E3 re2 re3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2E4 re3 re4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2E5 re4 re5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2E6 re5 re6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2E7 re6 re7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2E8 re7 vn VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2F1 IN rf1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2F2 rf1 rf2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2F3 rf2 rf3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2F4 rf3 rf4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2F5 rf4 rf5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2F6 rf5 rf6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2F7 rf6 rf7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2F8 rf7 vn VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2G1 IN rg1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2G2 rg1 rg2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2G3 rg2 rg3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2G4 rg3 rg4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2G5 rg4 rg5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2G6 rg5 rg6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2G7 rg6 rg7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2G8 rg7 vn VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2H1 IN rh1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2H2 rh1 rh2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2H3 rh2 rh3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2H4 rh3 rh4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2H5 rh4 rh5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2H6 rh5 rh6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2H7 rh6 rh7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1
XR2H8 rh7 vn VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 mult=1

* C2, eight copies of Cf's unit, 424 fF
XC2A IN c2b sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC2B IN c2b sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC2C IN c2b sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC2D IN c2b sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC2E IN c2b sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC2F IN c2b sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC2G IN c2b sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC2H IN c2b sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

* R3a, 37.9 kOhm base and 5.0, 10.1, 20.1 kOhm trim segments
* Sized from the kit's .op at tt: the heads make short segments longer than L suggests.
XR3 c2b r3a VSS sky130_fd_pr__res_high_po_0p35 L=37.16 mult=1
XR3S0 r3a r3b VSS sky130_fd_pr__res_high_po_0p35 L=4.093 mult=1
XR3S1 r3b r3c VSS sky130_fd_pr__res_high_po_0p35 L=9.153 mult=1
XR3S2 r3c vn VSS sky130_fd_pr__res_high_po_0p35 L=19.275 mult=1

* C7, three copies of Cf's unit, 159 fF
XC7A vn OUT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC7B vn OUT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC7C vn OUT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

* R7, 110.0 kOhm base and 14.6, 29.2, 58.4 kOhm trim segments, 2.9 R3a
XR7 vn r7a VSS sky130_fd_pr__res_high_po_0p35 L=109.59 mult=1
XR7S0 r7a r7b VSS sky130_fd_pr__res_high_po_0p35 L=13.707 mult=1
XR7S1 r7b r7c VSS sky130_fd_pr__res_high_po_0p35 L=28.381 mult=1
XR7S2 r7c OUT VSS sky130_fd_pr__res_high_po_0p35 L=57.73 mult=1

* trim code complements
XMIP0 tpn0 TP0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMIN0 tpn0 TP0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XMIP1 tpn1 TP1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMIN1 tpn1 TP1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XMIP2 tpn2 TP2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMIN2 tpn2 TP2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1

* segment shorts, closed while their bit is low
XMS30 r3a tpn0 r3b VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4
XMS31 r3b tpn1 r3c VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4
XMS32 r3c tpn2 vn VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4
XMS70 r7a tpn0 r7b VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2
XMS71 r7b tpn1 r7c VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2
XMS72 r7c tpn2 OUT VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2

* wire loads
Cw_tail tail VSS 3f
Cw_d1 d1 VSS 2f
Cw_x1 x1 VSS 3f
Cw_cz cz VSS 2f
Cw_vn vn VSS 5f
Cw_c2b c2b VSS 2f
Cw_pg pg VSS 3f
Cw_r3a r3a VSS 1f
Cw_r3b r3b VSS 1f
Cw_r3c r3c VSS 1f
Cw_r7a r7a VSS 1f
Cw_r7b r7b VSS 1f
Cw_r7c r7c VSS 1f
Cw_tpn0 tpn0 VSS 2f
Cw_tpn1 tpn1 VSS 2f
Cw_tpn2 tpn2 VSS 2f
.ends shaper
