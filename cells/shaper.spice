* Despik CR-RC shaper

.subckt shaper VDD VSS IN OUT VREF IB TP0 TP1 TP2

* reference and bias mirrors
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1
* tail, 50 uA
XMT tail IB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=40 nf=4
* second-stage source, 90 uA
XM8 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=72 nf=8

* input pair, inverting input on the diode side
XM1 d1 vn tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=30 nf=3
XM2 x1 VREF tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=30 nf=3
XM3 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XM4 x1 d1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1

* second stage
* 3.5x the mirror density ratio, so no systematic offset
XM7 OUT x1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=14 nf=2

* Miller compensation with nulling resistor
XRZ x1 cz VSS sky130_fd_pr__res_high_po_0p35 L=1.3 mult=1
XCC cz OUT sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3 MF=1

* R2a, four copies of the preamplifier's feedback string
XRA1 IN ra1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRA2 ra1 ra2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRA3 ra2 ra3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRA4 ra3 ra4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRA5 ra4 ra5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRA6 ra5 ra6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRA7 ra6 ra7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRA8 ra7 vn VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRB1 IN rb1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRB2 rb1 rb2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRB3 rb2 rb3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRB4 rb3 rb4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRB5 rb4 rb5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRB6 rb5 rb6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRB7 rb6 rb7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRB8 rb7 vn VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRC1 IN rc1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRC2 rc1 rc2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRC3 rc2 rc3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRC4 rc3 rc4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRC5 rc4 rc5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRC6 rc5 rc6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRC7 rc6 rc7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRC8 rc7 vn VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRD1 IN rd1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRD2 rd1 rd2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRD3 rd2 rd3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRD4 rd3 rd4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRD5 rd4 rd5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRD6 rd5 rd6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRD7 rd6 rd7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRD8 rd7 vn VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1

* pole-zero capacitor C2, C2 (R2a + R3a) = Rf Cf
XC2 IN c2b sky130_fd_pr__cap_mim_m3_1 W=9.76 L=9.76 MF=1

* R3a, 108 kOhm base and 14.3, 28.7, 57.3 kOhm trim segments
XR3 c2b r3a VSS sky130_fd_pr__res_high_po_0p35 L=96.32 mult=1
XR3S0 r3a r3b VSS sky130_fd_pr__res_high_po_0p35 L=12.16 mult=1
XR3S1 r3b r3c VSS sky130_fd_pr__res_high_po_0p35 L=25.03 mult=1
XR3S2 r3c vn VSS sky130_fd_pr__res_high_po_0p35 L=50.77 mult=1

* feedback capacitor C7
XC7 vn OUT sky130_fd_pr__cap_mim_m3_1 W=5.77 L=5.77 MF=1

* R7, 308 kOhm base and 41, 82, 164 kOhm trim segments
XR7 vn r7a VSS sky130_fd_pr__res_high_po_0p35 L=276.61 mult=1
XR7S0 r7a r7b VSS sky130_fd_pr__res_high_po_0p35 L=36.18 mult=1
XR7S1 r7b r7c VSS sky130_fd_pr__res_high_po_0p35 L=73.06 mult=1
XR7S2 r7c OUT VSS sky130_fd_pr__res_high_po_0p35 L=146.72 mult=1

* trim code complements
XMIP0 tpn0 TP0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMIN0 tpn0 TP0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XMIP1 tpn1 TP1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMIN1 tpn1 TP1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XMIP2 tpn2 TP2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMIN2 tpn2 TP2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1

* segment shorts, closed while their bit is low
* Wide enough that Ron (under 0.5 kOhm at ss_cold) is a few percent of the smallest segment.
XMS30 r3a tpn0 r3b VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2
XMS31 r3b tpn1 r3c VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2
XMS32 r3c tpn2 vn VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2
XMS70 r7a tpn0 r7b VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
XMS71 r7b tpn1 r7c VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
XMS72 r7c tpn2 OUT VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1

* wire loads
Cw_tail tail VSS 3f
Cw_d1 d1 VSS 2f
Cw_x1 x1 VSS 3f
Cw_cz cz VSS 2f
Cw_vn vn VSS 5f
Cw_c2b c2b VSS 2f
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
