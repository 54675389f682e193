v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schematic.tcl from cells/shaper.spice; edit that file, not this one.} 0 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -60 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} 120 -60 0 0 {name=p_VSS lab=VSS}
C {devices/iopin.sym} 240 -60 0 0 {name=p_IN lab=IN}
C {devices/iopin.sym} 360 -60 0 0 {name=p_OUT lab=OUT}
C {devices/iopin.sym} 480 -60 0 0 {name=p_VREF lab=VREF}
C {devices/iopin.sym} 600 -60 0 0 {name=p_IB lab=IB}
C {devices/iopin.sym} 720 -60 0 0 {name=p_TP0 lab=TP0}
C {devices/iopin.sym} 840 -60 0 0 {name=p_TP1 lab=TP1}
C {devices/iopin.sym} 960 -60 0 0 {name=p_TP2 lab=TP2}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MB L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 170 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {reference diode, 10 uA, L = 2 as in its mirrors} -60 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 200 0 0 {name=RBF L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 170 0 1 {name=l5 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 420 230 0 1 {name=l6 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 400 200 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {filter the mirror gate line
200 kOhm into 1 pF, a 0.8 MHz pole below the shaping band that still settles in 1 us} 360 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 200 0 0 {name=CBF model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 170 0 1 {name=l8 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 840 230 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 200 0 0 {name=MT L=2 W=48 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l11 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {tail, 6x the reference} 1200 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 200 0 0 {name=M8 L=2 W=72 nf=9 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l14 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l15 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {second-stage source, 9x the reference} 1620 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 200 0 0 {name=M1 L=0.5 W=160 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l18 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l19 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l20 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l21 sig_type=std_logic lab=tail}
T {input pair, inverting input on the diode side
wide, near weak inversion, for gm against the mirror's noise} 2040 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=M2 L=0.5 W=160 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l22 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -20 520 0 0 {name=l23 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 20 490 0 1 {name=l24 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 520 0 1 {name=l25 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=M3 L=2 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 490 0 1 {name=l26 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 400 520 0 0 {name=l27 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 440 550 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 520 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {long, wide mirror: its flicker noise is a quarter of an L = 1 mirror's, and its
0.2 V overdrive keeps the pair 70 mV above Vdsat at ff_hot} 360 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=M4 L=2 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 490 0 1 {name=l30 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 820 520 0 0 {name=l31 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 860 550 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 520 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 520 0 0 {name=M7 L=1 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l34 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l35 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 520 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {second stage
W/L three times the mirror's at three times its current, so the offset stays under 5 mV} 1200 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 520 0 0 {name=RZ L=0.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 490 0 1 {name=l38 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1680 550 0 1 {name=l39 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {Miller compensation with nulling resistor
1.17 pF sets the loop crossover near 25 MHz, which band-limits the op-amp's noise} 1620 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 520 0 0 {name=CC model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 490 0 1 {name=l41 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 2100 550 0 1 {name=l42 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 840 0 0 {name=CL model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 810 0 1 {name=l43 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 0 870 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {output load
Above the loop crossover SH carries the output stage's noise as kT/C of this node, so
0.8 pF band-limits it; the second pole stays beyond 3x the crossover} -60 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 840 0 0 {name=R2A1 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 810 0 1 {name=l45 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 420 870 0 1 {name=l46 sig_type=std_logic lab=ra1}
C {devices/lab_pin.sym} 400 840 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {R2a, eight copies of the preamplifier's feedback string, 2.5 MOhm
Same unit and segment count as Rf, so both lines carry the same distributed lag.} 360 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 840 0 0 {name=R2A2 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 810 0 1 {name=l48 sig_type=std_logic lab=ra1}
C {devices/lab_pin.sym} 840 870 0 1 {name=l49 sig_type=std_logic lab=ra2}
C {devices/lab_pin.sym} 820 840 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 840 0 0 {name=R2A3 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 810 0 1 {name=l51 sig_type=std_logic lab=ra2}
C {devices/lab_pin.sym} 1260 870 0 1 {name=l52 sig_type=std_logic lab=ra3}
C {devices/lab_pin.sym} 1240 840 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 840 0 0 {name=R2A4 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 810 0 1 {name=l54 sig_type=std_logic lab=ra3}
C {devices/lab_pin.sym} 1680 870 0 1 {name=l55 sig_type=std_logic lab=ra4}
C {devices/lab_pin.sym} 1660 840 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 840 0 0 {name=R2A5 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 810 0 1 {name=l57 sig_type=std_logic lab=ra4}
C {devices/lab_pin.sym} 2100 870 0 1 {name=l58 sig_type=std_logic lab=ra5}
C {devices/lab_pin.sym} 2080 840 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1160 0 0 {name=R2A6 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l60 sig_type=std_logic lab=ra5}
C {devices/lab_pin.sym} 0 1190 0 1 {name=l61 sig_type=std_logic lab=ra6}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 1160 0 0 {name=R2A7 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l63 sig_type=std_logic lab=ra6}
C {devices/lab_pin.sym} 420 1190 0 1 {name=l64 sig_type=std_logic lab=ra7}
C {devices/lab_pin.sym} 400 1160 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 1160 0 0 {name=R2A8 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1130 0 1 {name=l66 sig_type=std_logic lab=ra7}
C {devices/lab_pin.sym} 840 1190 0 1 {name=l67 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 820 1160 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 1160 0 0 {name=R2B1 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 1130 0 1 {name=l69 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1260 1190 0 1 {name=l70 sig_type=std_logic lab=rb1}
C {devices/lab_pin.sym} 1240 1160 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 1160 0 0 {name=R2B2 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1130 0 1 {name=l72 sig_type=std_logic lab=rb1}
C {devices/lab_pin.sym} 1680 1190 0 1 {name=l73 sig_type=std_logic lab=rb2}
C {devices/lab_pin.sym} 1660 1160 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 1160 0 0 {name=R2B3 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1130 0 1 {name=l75 sig_type=std_logic lab=rb2}
C {devices/lab_pin.sym} 2100 1190 0 1 {name=l76 sig_type=std_logic lab=rb3}
C {devices/lab_pin.sym} 2080 1160 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1480 0 0 {name=R2B4 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1450 0 1 {name=l78 sig_type=std_logic lab=rb3}
C {devices/lab_pin.sym} 0 1510 0 1 {name=l79 sig_type=std_logic lab=rb4}
C {devices/lab_pin.sym} -20 1480 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 1480 0 0 {name=R2B5 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1450 0 1 {name=l81 sig_type=std_logic lab=rb4}
C {devices/lab_pin.sym} 420 1510 0 1 {name=l82 sig_type=std_logic lab=rb5}
C {devices/lab_pin.sym} 400 1480 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 1480 0 0 {name=R2B6 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1450 0 1 {name=l84 sig_type=std_logic lab=rb5}
C {devices/lab_pin.sym} 840 1510 0 1 {name=l85 sig_type=std_logic lab=rb6}
C {devices/lab_pin.sym} 820 1480 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 1480 0 0 {name=R2B7 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 1450 0 1 {name=l87 sig_type=std_logic lab=rb6}
C {devices/lab_pin.sym} 1260 1510 0 1 {name=l88 sig_type=std_logic lab=rb7}
C {devices/lab_pin.sym} 1240 1480 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 1480 0 0 {name=R2B8 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1450 0 1 {name=l90 sig_type=std_logic lab=rb7}
C {devices/lab_pin.sym} 1680 1510 0 1 {name=l91 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1660 1480 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 1480 0 0 {name=R2C1 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1450 0 1 {name=l93 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 2100 1510 0 1 {name=l94 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 2080 1480 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1800 0 0 {name=R2C2 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l96 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l97 sig_type=std_logic lab=rc2}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 1800 0 0 {name=R2C3 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l99 sig_type=std_logic lab=rc2}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l100 sig_type=std_logic lab=rc3}
C {devices/lab_pin.sym} 400 1800 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 1800 0 0 {name=R2C4 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1770 0 1 {name=l102 sig_type=std_logic lab=rc3}
C {devices/lab_pin.sym} 840 1830 0 1 {name=l103 sig_type=std_logic lab=rc4}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 1800 0 0 {name=R2C5 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 1770 0 1 {name=l105 sig_type=std_logic lab=rc4}
C {devices/lab_pin.sym} 1260 1830 0 1 {name=l106 sig_type=std_logic lab=rc5}
C {devices/lab_pin.sym} 1240 1800 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 1800 0 0 {name=R2C6 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1770 0 1 {name=l108 sig_type=std_logic lab=rc5}
C {devices/lab_pin.sym} 1680 1830 0 1 {name=l109 sig_type=std_logic lab=rc6}
C {devices/lab_pin.sym} 1660 1800 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 1800 0 0 {name=R2C7 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1770 0 1 {name=l111 sig_type=std_logic lab=rc6}
C {devices/lab_pin.sym} 2100 1830 0 1 {name=l112 sig_type=std_logic lab=rc7}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 2120 0 0 {name=R2C8 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2090 0 1 {name=l114 sig_type=std_logic lab=rc7}
C {devices/lab_pin.sym} 0 2150 0 1 {name=l115 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} -20 2120 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 2120 0 0 {name=R2D1 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 2090 0 1 {name=l117 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 420 2150 0 1 {name=l118 sig_type=std_logic lab=rd1}
C {devices/lab_pin.sym} 400 2120 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 2120 0 0 {name=R2D2 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 2090 0 1 {name=l120 sig_type=std_logic lab=rd1}
C {devices/lab_pin.sym} 840 2150 0 1 {name=l121 sig_type=std_logic lab=rd2}
C {devices/lab_pin.sym} 820 2120 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 2120 0 0 {name=R2D3 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 2090 0 1 {name=l123 sig_type=std_logic lab=rd2}
C {devices/lab_pin.sym} 1260 2150 0 1 {name=l124 sig_type=std_logic lab=rd3}
C {devices/lab_pin.sym} 1240 2120 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 2120 0 0 {name=R2D4 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 2090 0 1 {name=l126 sig_type=std_logic lab=rd3}
C {devices/lab_pin.sym} 1680 2150 0 1 {name=l127 sig_type=std_logic lab=rd4}
C {devices/lab_pin.sym} 1660 2120 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 2120 0 0 {name=R2D5 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 2090 0 1 {name=l129 sig_type=std_logic lab=rd4}
C {devices/lab_pin.sym} 2100 2150 0 1 {name=l130 sig_type=std_logic lab=rd5}
C {devices/lab_pin.sym} 2080 2120 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 2440 0 0 {name=R2D6 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2410 0 1 {name=l132 sig_type=std_logic lab=rd5}
C {devices/lab_pin.sym} 0 2470 0 1 {name=l133 sig_type=std_logic lab=rd6}
C {devices/lab_pin.sym} -20 2440 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 2440 0 0 {name=R2D7 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 2410 0 1 {name=l135 sig_type=std_logic lab=rd6}
C {devices/lab_pin.sym} 420 2470 0 1 {name=l136 sig_type=std_logic lab=rd7}
C {devices/lab_pin.sym} 400 2440 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 2440 0 0 {name=R2D8 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 2410 0 1 {name=l138 sig_type=std_logic lab=rd7}
C {devices/lab_pin.sym} 840 2470 0 1 {name=l139 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 820 2440 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 2440 0 0 {name=R2E1 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 2410 0 1 {name=l141 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1260 2470 0 1 {name=l142 sig_type=std_logic lab=re1}
C {devices/lab_pin.sym} 1240 2440 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 2440 0 0 {name=R2E2 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 2410 0 1 {name=l144 sig_type=std_logic lab=re1}
C {devices/lab_pin.sym} 1680 2470 0 1 {name=l145 sig_type=std_logic lab=re2}
C {devices/lab_pin.sym} 1660 2440 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 2440 0 0 {name=R2E3 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 2410 0 1 {name=l147 sig_type=std_logic lab=re2}
C {devices/lab_pin.sym} 2100 2470 0 1 {name=l148 sig_type=std_logic lab=re3}
C {devices/lab_pin.sym} 2080 2440 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 2760 0 0 {name=R2E4 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2730 0 1 {name=l150 sig_type=std_logic lab=re3}
C {devices/lab_pin.sym} 0 2790 0 1 {name=l151 sig_type=std_logic lab=re4}
C {devices/lab_pin.sym} -20 2760 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 2760 0 0 {name=R2E5 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 2730 0 1 {name=l153 sig_type=std_logic lab=re4}
C {devices/lab_pin.sym} 420 2790 0 1 {name=l154 sig_type=std_logic lab=re5}
C {devices/lab_pin.sym} 400 2760 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 2760 0 0 {name=R2E6 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 2730 0 1 {name=l156 sig_type=std_logic lab=re5}
C {devices/lab_pin.sym} 840 2790 0 1 {name=l157 sig_type=std_logic lab=re6}
C {devices/lab_pin.sym} 820 2760 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 2760 0 0 {name=R2E7 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 2730 0 1 {name=l159 sig_type=std_logic lab=re6}
C {devices/lab_pin.sym} 1260 2790 0 1 {name=l160 sig_type=std_logic lab=re7}
C {devices/lab_pin.sym} 1240 2760 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 2760 0 0 {name=R2E8 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 2730 0 1 {name=l162 sig_type=std_logic lab=re7}
C {devices/lab_pin.sym} 1680 2790 0 1 {name=l163 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1660 2760 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 2760 0 0 {name=R2F1 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 2730 0 1 {name=l165 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 2100 2790 0 1 {name=l166 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 2080 2760 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 3080 0 0 {name=R2F2 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3050 0 1 {name=l168 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 0 3110 0 1 {name=l169 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} -20 3080 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 3080 0 0 {name=R2F3 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 3050 0 1 {name=l171 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 420 3110 0 1 {name=l172 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 400 3080 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 3080 0 0 {name=R2F4 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 3050 0 1 {name=l174 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 840 3110 0 1 {name=l175 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} 820 3080 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 3080 0 0 {name=R2F5 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 3050 0 1 {name=l177 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} 1260 3110 0 1 {name=l178 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} 1240 3080 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 3080 0 0 {name=R2F6 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 3050 0 1 {name=l180 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} 1680 3110 0 1 {name=l181 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} 1660 3080 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 3080 0 0 {name=R2F7 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 3050 0 1 {name=l183 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} 2100 3110 0 1 {name=l184 sig_type=std_logic lab=rf7}
C {devices/lab_pin.sym} 2080 3080 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 3400 0 0 {name=R2F8 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3370 0 1 {name=l186 sig_type=std_logic lab=rf7}
C {devices/lab_pin.sym} 0 3430 0 1 {name=l187 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 3400 0 0 {name=R2G1 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 3370 0 1 {name=l189 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 420 3430 0 1 {name=l190 sig_type=std_logic lab=rg1}
C {devices/lab_pin.sym} 400 3400 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 3400 0 0 {name=R2G2 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 3370 0 1 {name=l192 sig_type=std_logic lab=rg1}
C {devices/lab_pin.sym} 840 3430 0 1 {name=l193 sig_type=std_logic lab=rg2}
C {devices/lab_pin.sym} 820 3400 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 3400 0 0 {name=R2G3 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 3370 0 1 {name=l195 sig_type=std_logic lab=rg2}
C {devices/lab_pin.sym} 1260 3430 0 1 {name=l196 sig_type=std_logic lab=rg3}
C {devices/lab_pin.sym} 1240 3400 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 3400 0 0 {name=R2G4 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 3370 0 1 {name=l198 sig_type=std_logic lab=rg3}
C {devices/lab_pin.sym} 1680 3430 0 1 {name=l199 sig_type=std_logic lab=rg4}
C {devices/lab_pin.sym} 1660 3400 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 3400 0 0 {name=R2G5 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 3370 0 1 {name=l201 sig_type=std_logic lab=rg4}
C {devices/lab_pin.sym} 2100 3430 0 1 {name=l202 sig_type=std_logic lab=rg5}
C {devices/lab_pin.sym} 2080 3400 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 3720 0 0 {name=R2G6 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3690 0 1 {name=l204 sig_type=std_logic lab=rg5}
C {devices/lab_pin.sym} 0 3750 0 1 {name=l205 sig_type=std_logic lab=rg6}
C {devices/lab_pin.sym} -20 3720 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 3720 0 0 {name=R2G7 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 3690 0 1 {name=l207 sig_type=std_logic lab=rg6}
C {devices/lab_pin.sym} 420 3750 0 1 {name=l208 sig_type=std_logic lab=rg7}
C {devices/lab_pin.sym} 400 3720 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 3720 0 0 {name=R2G8 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 3690 0 1 {name=l210 sig_type=std_logic lab=rg7}
C {devices/lab_pin.sym} 840 3750 0 1 {name=l211 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 820 3720 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 3720 0 0 {name=R2H1 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 3690 0 1 {name=l213 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1260 3750 0 1 {name=l214 sig_type=std_logic lab=rh1}
C {devices/lab_pin.sym} 1240 3720 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 3720 0 0 {name=R2H2 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 3690 0 1 {name=l216 sig_type=std_logic lab=rh1}
C {devices/lab_pin.sym} 1680 3750 0 1 {name=l217 sig_type=std_logic lab=rh2}
C {devices/lab_pin.sym} 1660 3720 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 3720 0 0 {name=R2H3 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 3690 0 1 {name=l219 sig_type=std_logic lab=rh2}
C {devices/lab_pin.sym} 2100 3750 0 1 {name=l220 sig_type=std_logic lab=rh3}
C {devices/lab_pin.sym} 2080 3720 0 0 {name=l221 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 4040 0 0 {name=R2H4 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 4010 0 1 {name=l222 sig_type=std_logic lab=rh3}
C {devices/lab_pin.sym} 0 4070 0 1 {name=l223 sig_type=std_logic lab=rh4}
C {devices/lab_pin.sym} -20 4040 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 4040 0 0 {name=R2H5 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 4010 0 1 {name=l225 sig_type=std_logic lab=rh4}
C {devices/lab_pin.sym} 420 4070 0 1 {name=l226 sig_type=std_logic lab=rh5}
C {devices/lab_pin.sym} 400 4040 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 4040 0 0 {name=R2H6 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 4010 0 1 {name=l228 sig_type=std_logic lab=rh5}
C {devices/lab_pin.sym} 840 4070 0 1 {name=l229 sig_type=std_logic lab=rh6}
C {devices/lab_pin.sym} 820 4040 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 4040 0 0 {name=R2H7 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 4010 0 1 {name=l231 sig_type=std_logic lab=rh6}
C {devices/lab_pin.sym} 1260 4070 0 1 {name=l232 sig_type=std_logic lab=rh7}
C {devices/lab_pin.sym} 1240 4040 0 0 {name=l233 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 4040 0 0 {name=R2H8 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 4010 0 1 {name=l234 sig_type=std_logic lab=rh7}
C {devices/lab_pin.sym} 1680 4070 0 1 {name=l235 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1660 4040 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 4040 0 0 {name=C2A model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 4010 0 1 {name=l237 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 2100 4070 0 1 {name=l238 sig_type=std_logic lab=c2b}
T {C2, eight copies of Cf's unit, 424 fF} 2040 3930 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4360 0 0 {name=C2B model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 4330 0 1 {name=l239 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 0 4390 0 1 {name=l240 sig_type=std_logic lab=c2b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 4360 0 0 {name=C2C model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 4330 0 1 {name=l241 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 420 4390 0 1 {name=l242 sig_type=std_logic lab=c2b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 4360 0 0 {name=C2D model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 4330 0 1 {name=l243 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 840 4390 0 1 {name=l244 sig_type=std_logic lab=c2b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 4360 0 0 {name=C2E model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 4330 0 1 {name=l245 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1260 4390 0 1 {name=l246 sig_type=std_logic lab=c2b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 4360 0 0 {name=C2F model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 4330 0 1 {name=l247 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1680 4390 0 1 {name=l248 sig_type=std_logic lab=c2b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 4360 0 0 {name=C2G model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 4330 0 1 {name=l249 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 2100 4390 0 1 {name=l250 sig_type=std_logic lab=c2b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4680 0 0 {name=C2H model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 4650 0 1 {name=l251 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 0 4710 0 1 {name=l252 sig_type=std_logic lab=c2b}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 4680 0 0 {name=R3 L=37.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 4650 0 1 {name=l253 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 420 4710 0 1 {name=l254 sig_type=std_logic lab=r3a}
C {devices/lab_pin.sym} 400 4680 0 0 {name=l255 sig_type=std_logic lab=VSS}
T {R3a, 37.9 kOhm base and 5.0, 10.1, 20.1 kOhm trim segments
Sized from the kit's .op at tt: the heads make short segments longer than L suggests.} 360 4570 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 4680 0 0 {name=R3S0 L=4.093 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 4650 0 1 {name=l256 sig_type=std_logic lab=r3a}
C {devices/lab_pin.sym} 840 4710 0 1 {name=l257 sig_type=std_logic lab=r3b}
C {devices/lab_pin.sym} 820 4680 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 4680 0 0 {name=R3S1 L=9.153 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 4650 0 1 {name=l259 sig_type=std_logic lab=r3b}
C {devices/lab_pin.sym} 1260 4710 0 1 {name=l260 sig_type=std_logic lab=r3c}
C {devices/lab_pin.sym} 1240 4680 0 0 {name=l261 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 4680 0 0 {name=R3S2 L=19.275 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 4650 0 1 {name=l262 sig_type=std_logic lab=r3c}
C {devices/lab_pin.sym} 1680 4710 0 1 {name=l263 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1660 4680 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 4680 0 0 {name=C7A model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 4650 0 1 {name=l265 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 2100 4710 0 1 {name=l266 sig_type=std_logic lab=OUT}
T {C7, three copies of Cf's unit, 159 fF} 2040 4570 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 5000 0 0 {name=C7B model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 4970 0 1 {name=l267 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 0 5030 0 1 {name=l268 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 5000 0 0 {name=C7C model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 4970 0 1 {name=l269 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 420 5030 0 1 {name=l270 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 5000 0 0 {name=R7 L=109.59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 4970 0 1 {name=l271 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 840 5030 0 1 {name=l272 sig_type=std_logic lab=r7a}
C {devices/lab_pin.sym} 820 5000 0 0 {name=l273 sig_type=std_logic lab=VSS}
T {R7, 110.0 kOhm base and 14.6, 29.2, 58.4 kOhm trim segments, 2.9 R3a} 780 4890 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 5000 0 0 {name=R7S0 L=13.707 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 4970 0 1 {name=l274 sig_type=std_logic lab=r7a}
C {devices/lab_pin.sym} 1260 5030 0 1 {name=l275 sig_type=std_logic lab=r7b}
C {devices/lab_pin.sym} 1240 5000 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 5000 0 0 {name=R7S1 L=28.381 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 4970 0 1 {name=l277 sig_type=std_logic lab=r7b}
C {devices/lab_pin.sym} 1680 5030 0 1 {name=l278 sig_type=std_logic lab=r7c}
C {devices/lab_pin.sym} 1660 5000 0 0 {name=l279 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 5000 0 0 {name=R7S2 L=57.73 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 4970 0 1 {name=l280 sig_type=std_logic lab=r7c}
C {devices/lab_pin.sym} 2100 5030 0 1 {name=l281 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2080 5000 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 5320 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5350 0 1 {name=l283 sig_type=std_logic lab=tpn0}
C {devices/lab_pin.sym} -20 5320 0 0 {name=l284 sig_type=std_logic lab=TP0}
C {devices/lab_pin.sym} 20 5290 0 1 {name=l285 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 5320 0 1 {name=l286 sig_type=std_logic lab=VDD}
T {trim code complements} -60 5210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 5320 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 5290 0 1 {name=l287 sig_type=std_logic lab=tpn0}
C {devices/lab_pin.sym} 400 5320 0 0 {name=l288 sig_type=std_logic lab=TP0}
C {devices/lab_pin.sym} 440 5350 0 1 {name=l289 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 5320 0 1 {name=l290 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 5320 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 5350 0 1 {name=l291 sig_type=std_logic lab=tpn1}
C {devices/lab_pin.sym} 820 5320 0 0 {name=l292 sig_type=std_logic lab=TP1}
C {devices/lab_pin.sym} 860 5290 0 1 {name=l293 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 5320 0 1 {name=l294 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 5320 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 5290 0 1 {name=l295 sig_type=std_logic lab=tpn1}
C {devices/lab_pin.sym} 1240 5320 0 0 {name=l296 sig_type=std_logic lab=TP1}
C {devices/lab_pin.sym} 1280 5350 0 1 {name=l297 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 5320 0 1 {name=l298 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 5320 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 5350 0 1 {name=l299 sig_type=std_logic lab=tpn2}
C {devices/lab_pin.sym} 1660 5320 0 0 {name=l300 sig_type=std_logic lab=TP2}
C {devices/lab_pin.sym} 1700 5290 0 1 {name=l301 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 5320 0 1 {name=l302 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 5320 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 5290 0 1 {name=l303 sig_type=std_logic lab=tpn2}
C {devices/lab_pin.sym} 2080 5320 0 0 {name=l304 sig_type=std_logic lab=TP2}
C {devices/lab_pin.sym} 2120 5350 0 1 {name=l305 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 5320 0 1 {name=l306 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 5640 0 0 {name=MS30 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5610 0 1 {name=l307 sig_type=std_logic lab=r3a}
C {devices/lab_pin.sym} -20 5640 0 0 {name=l308 sig_type=std_logic lab=tpn0}
C {devices/lab_pin.sym} 20 5670 0 1 {name=l309 sig_type=std_logic lab=r3b}
C {devices/lab_pin.sym} 20 5640 0 1 {name=l310 sig_type=std_logic lab=VSS}
T {segment shorts, closed while their bit is low} -60 5530 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 5640 0 0 {name=MS31 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 5610 0 1 {name=l311 sig_type=std_logic lab=r3b}
C {devices/lab_pin.sym} 400 5640 0 0 {name=l312 sig_type=std_logic lab=tpn1}
C {devices/lab_pin.sym} 440 5670 0 1 {name=l313 sig_type=std_logic lab=r3c}
C {devices/lab_pin.sym} 440 5640 0 1 {name=l314 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 5640 0 0 {name=MS32 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 5610 0 1 {name=l315 sig_type=std_logic lab=r3c}
C {devices/lab_pin.sym} 820 5640 0 0 {name=l316 sig_type=std_logic lab=tpn2}
C {devices/lab_pin.sym} 860 5670 0 1 {name=l317 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 860 5640 0 1 {name=l318 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 5640 0 0 {name=MS70 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 5610 0 1 {name=l319 sig_type=std_logic lab=r7a}
C {devices/lab_pin.sym} 1240 5640 0 0 {name=l320 sig_type=std_logic lab=tpn0}
C {devices/lab_pin.sym} 1280 5670 0 1 {name=l321 sig_type=std_logic lab=r7b}
C {devices/lab_pin.sym} 1280 5640 0 1 {name=l322 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 5640 0 0 {name=MS71 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 5610 0 1 {name=l323 sig_type=std_logic lab=r7b}
C {devices/lab_pin.sym} 1660 5640 0 0 {name=l324 sig_type=std_logic lab=tpn1}
C {devices/lab_pin.sym} 1700 5670 0 1 {name=l325 sig_type=std_logic lab=r7c}
C {devices/lab_pin.sym} 1700 5640 0 1 {name=l326 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 5640 0 0 {name=MS72 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 5610 0 1 {name=l327 sig_type=std_logic lab=r7c}
C {devices/lab_pin.sym} 2080 5640 0 0 {name=l328 sig_type=std_logic lab=tpn2}
C {devices/lab_pin.sym} 2120 5670 0 1 {name=l329 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2120 5640 0 1 {name=l330 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 5960 0 0 {name=Cw_tail value=3f m=1}
C {devices/lab_pin.sym} 0 5930 0 1 {name=l331 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 0 5990 0 1 {name=l332 sig_type=std_logic lab=VSS}
T {wire loads} -60 5850 0 0 0.25 0.25 {}
C {devices/capa.sym} 420 5960 0 0 {name=Cw_d1 value=2f m=1}
C {devices/lab_pin.sym} 420 5930 0 1 {name=l333 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 420 5990 0 1 {name=l334 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 840 5960 0 0 {name=Cw_x1 value=3f m=1}
C {devices/lab_pin.sym} 840 5930 0 1 {name=l335 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 840 5990 0 1 {name=l336 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1260 5960 0 0 {name=Cw_cz value=2f m=1}
C {devices/lab_pin.sym} 1260 5930 0 1 {name=l337 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 1260 5990 0 1 {name=l338 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1680 5960 0 0 {name=Cw_vn value=5f m=1}
C {devices/lab_pin.sym} 1680 5930 0 1 {name=l339 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1680 5990 0 1 {name=l340 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2100 5960 0 0 {name=Cw_c2b value=2f m=1}
C {devices/lab_pin.sym} 2100 5930 0 1 {name=l341 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 2100 5990 0 1 {name=l342 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 6280 0 0 {name=Cw_pg value=3f m=1}
C {devices/lab_pin.sym} 0 6250 0 1 {name=l343 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 0 6310 0 1 {name=l344 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 420 6280 0 0 {name=Cw_r3a value=1f m=1}
C {devices/lab_pin.sym} 420 6250 0 1 {name=l345 sig_type=std_logic lab=r3a}
C {devices/lab_pin.sym} 420 6310 0 1 {name=l346 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 840 6280 0 0 {name=Cw_r3b value=1f m=1}
C {devices/lab_pin.sym} 840 6250 0 1 {name=l347 sig_type=std_logic lab=r3b}
C {devices/lab_pin.sym} 840 6310 0 1 {name=l348 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1260 6280 0 0 {name=Cw_r3c value=1f m=1}
C {devices/lab_pin.sym} 1260 6250 0 1 {name=l349 sig_type=std_logic lab=r3c}
C {devices/lab_pin.sym} 1260 6310 0 1 {name=l350 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1680 6280 0 0 {name=Cw_r7a value=1f m=1}
C {devices/lab_pin.sym} 1680 6250 0 1 {name=l351 sig_type=std_logic lab=r7a}
C {devices/lab_pin.sym} 1680 6310 0 1 {name=l352 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2100 6280 0 0 {name=Cw_r7b value=1f m=1}
C {devices/lab_pin.sym} 2100 6250 0 1 {name=l353 sig_type=std_logic lab=r7b}
C {devices/lab_pin.sym} 2100 6310 0 1 {name=l354 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 6600 0 0 {name=Cw_r7c value=1f m=1}
C {devices/lab_pin.sym} 0 6570 0 1 {name=l355 sig_type=std_logic lab=r7c}
C {devices/lab_pin.sym} 0 6630 0 1 {name=l356 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 420 6600 0 0 {name=Cw_tpn0 value=2f m=1}
C {devices/lab_pin.sym} 420 6570 0 1 {name=l357 sig_type=std_logic lab=tpn0}
C {devices/lab_pin.sym} 420 6630 0 1 {name=l358 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 840 6600 0 0 {name=Cw_tpn1 value=2f m=1}
C {devices/lab_pin.sym} 840 6570 0 1 {name=l359 sig_type=std_logic lab=tpn1}
C {devices/lab_pin.sym} 840 6630 0 1 {name=l360 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1260 6600 0 0 {name=Cw_tpn2 value=2f m=1}
C {devices/lab_pin.sym} 1260 6570 0 1 {name=l361 sig_type=std_logic lab=tpn2}
C {devices/lab_pin.sym} 1260 6630 0 1 {name=l362 sig_type=std_logic lab=VSS}
