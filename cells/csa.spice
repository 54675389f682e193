* Despik charge-sensitive preamplifier

.subckt csa VDD VSS IN OUT VREF IB RST

* reference and bias mirrors
* Vov about 0.2 V keeps the tail out of triode at ss_cold
XMPB IB IB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1
* tail, 15x the reference
XMPT tail IB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=120 nf=15
* 10 uA into the sink bias diode
XMPN vbn IB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1
* 5 uA into the cascode bias diode
XMPC vcn IB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1

* input pair, IN on the output side
* wide lvt devices near weak inversion for gm and white noise
XM1 fa IN tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=160 nf=16
XM2 fb vfilt tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=160 nf=16

* folding sinks, 95 uA each
* long for low noise, Vov about 0.25 V to stay saturated at the fold node
XM9 fa vbn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=36 nf=2
XM10 fb vbn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=36 nf=2
* sink bias diode
XMNB vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1

* NMOS cascodes, 20 uA each
XM3 hz vcn fa VSS sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=1
XM4 db vcn fb VSS sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=1
* cascode gate bias, starved diode at about twice the cascode Vov
XMNC vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=0.5 nf=1

* PMOS mirror load
* lvt and long for output resistance, with headroom under the follower gate at ss_cold
XM5 hz db VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=80 nf=8
XM6 db db VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=80 nf=8

* compensation at the high-impedance node, 220 fF for phase margin with the shaper load at ff_hot
XCC hz VSS sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 MF=1

* output follower, 30 uA
* The shaper input is resistive above a few MHz (R3a and the R2a line), so the
* folded-cascode node cannot drive it directly without losing most of its gain.
XMF VDD hz OUT VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=60 nf=6
XMFS OUT vbn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=12 nf=1

* feedback capacitor, 50 fF
XCF OUT IN sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

* feedback resistor, 20 MOhm as eight 2.5 MOhm units
* The shaper copies this exact string for R2a, so never change the unit here alone.
XRF1 IN rf1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRF2 rf1 rf2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRF3 rf2 rf3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRF4 rf3 rf4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRF5 rf4 rf5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRF6 rf5 rf6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRF7 rf6 rf7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1
XRF8 rf7 OUT VSS sky130_fd_pr__res_xhigh_po_0p35 L=437 mult=1

* reference filter, 1.2 MOhm and 10 pF
XRV1 VREF rv1 VSS sky130_fd_pr__res_high_po_0p35 L=270 mult=1
XRV2 rv1 rv2 VSS sky130_fd_pr__res_high_po_0p35 L=270 mult=1
XRV3 rv2 rv3 VSS sky130_fd_pr__res_high_po_0p35 L=270 mult=1
XRV4 rv3 vfilt VSS sky130_fd_pr__res_high_po_0p35 L=270 mult=1
XCV vfilt VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1

* reset switches
* minimum size at IN to keep its capacitance and charge injection small
XMR1 IN RST OUT VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMR2 VREF RST vfilt VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1

* wire loads
Cw_tail tail VSS 5f
Cw_fa fa VSS 3f
Cw_fb fb VSS 3f
Cw_db db VSS 2f
Cw_hz hz VSS 3f
Cw_vbn vbn VSS 2f
Cw_vcn vcn VSS 2f
Cw_vfilt vfilt VSS 5f
Cw_in IN VSS 5f
Cw_out OUT VSS 5f
.ends csa
