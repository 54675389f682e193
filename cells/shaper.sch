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
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MB L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 170 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {reference and bias mirrors} -60 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 200 0 0 {name=MT L=1 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 400 200 0 0 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 440 170 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 200 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {tail, 50 uA} 360 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=M8 L=1 W=72 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 820 200 0 0 {name=l10 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 860 170 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 200 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {second-stage source, 90 uA} 780 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 200 0 0 {name=M1 L=0.5 W=30 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l13 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l14 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l16 sig_type=std_logic lab=tail}
T {input pair, inverting input on the diode side} 1200 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 200 0 0 {name=M2 L=0.5 W=30 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l17 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l18 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l20 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=M3 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l21 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l22 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M4 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l25 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -20 520 0 0 {name=l26 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 520 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=M7 L=1 W=14 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 490 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 400 520 0 0 {name=l30 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 440 550 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 520 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {second stage
3.5x the mirror density ratio, so no systematic offset} 360 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 520 0 0 {name=RZ L=1.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 490 0 1 {name=l33 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 840 550 0 1 {name=l34 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 820 520 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {Miller compensation with nulling resistor} 780 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 520 0 0 {name=CC model=cap_mim_m3_1 W=17.3 L=17.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 490 0 1 {name=l36 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 1260 550 0 1 {name=l37 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 520 0 0 {name=RA1 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 490 0 1 {name=l38 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1680 550 0 1 {name=l39 sig_type=std_logic lab=ra1}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {R2a, four copies of the preamplifier's feedback string} 1620 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 520 0 0 {name=RA2 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 490 0 1 {name=l41 sig_type=std_logic lab=ra1}
C {devices/lab_pin.sym} 2100 550 0 1 {name=l42 sig_type=std_logic lab=ra2}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 840 0 0 {name=RA3 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 810 0 1 {name=l44 sig_type=std_logic lab=ra2}
C {devices/lab_pin.sym} 0 870 0 1 {name=l45 sig_type=std_logic lab=ra3}
C {devices/lab_pin.sym} -20 840 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 840 0 0 {name=RA4 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 810 0 1 {name=l47 sig_type=std_logic lab=ra3}
C {devices/lab_pin.sym} 420 870 0 1 {name=l48 sig_type=std_logic lab=ra4}
C {devices/lab_pin.sym} 400 840 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 840 0 0 {name=RA5 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 810 0 1 {name=l50 sig_type=std_logic lab=ra4}
C {devices/lab_pin.sym} 840 870 0 1 {name=l51 sig_type=std_logic lab=ra5}
C {devices/lab_pin.sym} 820 840 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 840 0 0 {name=RA6 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 810 0 1 {name=l53 sig_type=std_logic lab=ra5}
C {devices/lab_pin.sym} 1260 870 0 1 {name=l54 sig_type=std_logic lab=ra6}
C {devices/lab_pin.sym} 1240 840 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 840 0 0 {name=RA7 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 810 0 1 {name=l56 sig_type=std_logic lab=ra6}
C {devices/lab_pin.sym} 1680 870 0 1 {name=l57 sig_type=std_logic lab=ra7}
C {devices/lab_pin.sym} 1660 840 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 840 0 0 {name=RA8 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 810 0 1 {name=l59 sig_type=std_logic lab=ra7}
C {devices/lab_pin.sym} 2100 870 0 1 {name=l60 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 2080 840 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1160 0 0 {name=RB1 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l62 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 0 1190 0 1 {name=l63 sig_type=std_logic lab=rb1}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 1160 0 0 {name=RB2 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l65 sig_type=std_logic lab=rb1}
C {devices/lab_pin.sym} 420 1190 0 1 {name=l66 sig_type=std_logic lab=rb2}
C {devices/lab_pin.sym} 400 1160 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 1160 0 0 {name=RB3 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1130 0 1 {name=l68 sig_type=std_logic lab=rb2}
C {devices/lab_pin.sym} 840 1190 0 1 {name=l69 sig_type=std_logic lab=rb3}
C {devices/lab_pin.sym} 820 1160 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 1160 0 0 {name=RB4 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 1130 0 1 {name=l71 sig_type=std_logic lab=rb3}
C {devices/lab_pin.sym} 1260 1190 0 1 {name=l72 sig_type=std_logic lab=rb4}
C {devices/lab_pin.sym} 1240 1160 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 1160 0 0 {name=RB5 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1130 0 1 {name=l74 sig_type=std_logic lab=rb4}
C {devices/lab_pin.sym} 1680 1190 0 1 {name=l75 sig_type=std_logic lab=rb5}
C {devices/lab_pin.sym} 1660 1160 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 1160 0 0 {name=RB6 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1130 0 1 {name=l77 sig_type=std_logic lab=rb5}
C {devices/lab_pin.sym} 2100 1190 0 1 {name=l78 sig_type=std_logic lab=rb6}
C {devices/lab_pin.sym} 2080 1160 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1480 0 0 {name=RB7 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1450 0 1 {name=l80 sig_type=std_logic lab=rb6}
C {devices/lab_pin.sym} 0 1510 0 1 {name=l81 sig_type=std_logic lab=rb7}
C {devices/lab_pin.sym} -20 1480 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 1480 0 0 {name=RB8 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1450 0 1 {name=l83 sig_type=std_logic lab=rb7}
C {devices/lab_pin.sym} 420 1510 0 1 {name=l84 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 400 1480 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 1480 0 0 {name=RC1 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1450 0 1 {name=l86 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 840 1510 0 1 {name=l87 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 820 1480 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 1480 0 0 {name=RC2 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 1450 0 1 {name=l89 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 1260 1510 0 1 {name=l90 sig_type=std_logic lab=rc2}
C {devices/lab_pin.sym} 1240 1480 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 1480 0 0 {name=RC3 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1450 0 1 {name=l92 sig_type=std_logic lab=rc2}
C {devices/lab_pin.sym} 1680 1510 0 1 {name=l93 sig_type=std_logic lab=rc3}
C {devices/lab_pin.sym} 1660 1480 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 1480 0 0 {name=RC4 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1450 0 1 {name=l95 sig_type=std_logic lab=rc3}
C {devices/lab_pin.sym} 2100 1510 0 1 {name=l96 sig_type=std_logic lab=rc4}
C {devices/lab_pin.sym} 2080 1480 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1800 0 0 {name=RC5 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l98 sig_type=std_logic lab=rc4}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l99 sig_type=std_logic lab=rc5}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 1800 0 0 {name=RC6 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l101 sig_type=std_logic lab=rc5}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l102 sig_type=std_logic lab=rc6}
C {devices/lab_pin.sym} 400 1800 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 1800 0 0 {name=RC7 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1770 0 1 {name=l104 sig_type=std_logic lab=rc6}
C {devices/lab_pin.sym} 840 1830 0 1 {name=l105 sig_type=std_logic lab=rc7}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 1800 0 0 {name=RC8 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 1770 0 1 {name=l107 sig_type=std_logic lab=rc7}
C {devices/lab_pin.sym} 1260 1830 0 1 {name=l108 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1240 1800 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 1800 0 0 {name=RD1 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1770 0 1 {name=l110 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1680 1830 0 1 {name=l111 sig_type=std_logic lab=rd1}
C {devices/lab_pin.sym} 1660 1800 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 1800 0 0 {name=RD2 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1770 0 1 {name=l113 sig_type=std_logic lab=rd1}
C {devices/lab_pin.sym} 2100 1830 0 1 {name=l114 sig_type=std_logic lab=rd2}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 2120 0 0 {name=RD3 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2090 0 1 {name=l116 sig_type=std_logic lab=rd2}
C {devices/lab_pin.sym} 0 2150 0 1 {name=l117 sig_type=std_logic lab=rd3}
C {devices/lab_pin.sym} -20 2120 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 2120 0 0 {name=RD4 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 2090 0 1 {name=l119 sig_type=std_logic lab=rd3}
C {devices/lab_pin.sym} 420 2150 0 1 {name=l120 sig_type=std_logic lab=rd4}
C {devices/lab_pin.sym} 400 2120 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 2120 0 0 {name=RD5 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 2090 0 1 {name=l122 sig_type=std_logic lab=rd4}
C {devices/lab_pin.sym} 840 2150 0 1 {name=l123 sig_type=std_logic lab=rd5}
C {devices/lab_pin.sym} 820 2120 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 2120 0 0 {name=RD6 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 2090 0 1 {name=l125 sig_type=std_logic lab=rd5}
C {devices/lab_pin.sym} 1260 2150 0 1 {name=l126 sig_type=std_logic lab=rd6}
C {devices/lab_pin.sym} 1240 2120 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 2120 0 0 {name=RD7 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 2090 0 1 {name=l128 sig_type=std_logic lab=rd6}
C {devices/lab_pin.sym} 1680 2150 0 1 {name=l129 sig_type=std_logic lab=rd7}
C {devices/lab_pin.sym} 1660 2120 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 2120 0 0 {name=RD8 L=437 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 2090 0 1 {name=l131 sig_type=std_logic lab=rd7}
C {devices/lab_pin.sym} 2100 2150 0 1 {name=l132 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 2080 2120 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2440 0 0 {name=C2 model=cap_mim_m3_1 W=9.76 L=9.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2410 0 1 {name=l134 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 0 2470 0 1 {name=l135 sig_type=std_logic lab=c2b}
T {pole-zero capacitor C2, C2 (R2a + R3a) = Rf Cf} -60 2330 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 2440 0 0 {name=R3 L=96.32 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 2410 0 1 {name=l136 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 420 2470 0 1 {name=l137 sig_type=std_logic lab=r3a}
C {devices/lab_pin.sym} 400 2440 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {R3a, 108 kOhm base and 14.3, 28.7, 57.3 kOhm trim segments} 360 2330 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 2440 0 0 {name=R3S0 L=12.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 2410 0 1 {name=l139 sig_type=std_logic lab=r3a}
C {devices/lab_pin.sym} 840 2470 0 1 {name=l140 sig_type=std_logic lab=r3b}
C {devices/lab_pin.sym} 820 2440 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 2440 0 0 {name=R3S1 L=25.03 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 2410 0 1 {name=l142 sig_type=std_logic lab=r3b}
C {devices/lab_pin.sym} 1260 2470 0 1 {name=l143 sig_type=std_logic lab=r3c}
C {devices/lab_pin.sym} 1240 2440 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 2440 0 0 {name=R3S2 L=50.77 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 2410 0 1 {name=l145 sig_type=std_logic lab=r3c}
C {devices/lab_pin.sym} 1680 2470 0 1 {name=l146 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1660 2440 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2440 0 0 {name=C7 model=cap_mim_m3_1 W=5.77 L=5.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2410 0 1 {name=l148 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 2100 2470 0 1 {name=l149 sig_type=std_logic lab=OUT}
T {feedback capacitor C7} 2040 2330 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2760 0 0 {name=R7 L=276.61 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2730 0 1 {name=l150 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 0 2790 0 1 {name=l151 sig_type=std_logic lab=r7a}
C {devices/lab_pin.sym} -20 2760 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {R7, 308 kOhm base and 41, 82, 164 kOhm trim segments} -60 2650 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 2760 0 0 {name=R7S0 L=36.18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 2730 0 1 {name=l153 sig_type=std_logic lab=r7a}
C {devices/lab_pin.sym} 420 2790 0 1 {name=l154 sig_type=std_logic lab=r7b}
C {devices/lab_pin.sym} 400 2760 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 2760 0 0 {name=R7S1 L=73.06 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 2730 0 1 {name=l156 sig_type=std_logic lab=r7b}
C {devices/lab_pin.sym} 840 2790 0 1 {name=l157 sig_type=std_logic lab=r7c}
C {devices/lab_pin.sym} 820 2760 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 2760 0 0 {name=R7S2 L=146.72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 2730 0 1 {name=l159 sig_type=std_logic lab=r7c}
C {devices/lab_pin.sym} 1260 2790 0 1 {name=l160 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1240 2760 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2760 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2790 0 1 {name=l162 sig_type=std_logic lab=tpn0}
C {devices/lab_pin.sym} 1660 2760 0 0 {name=l163 sig_type=std_logic lab=TP0}
C {devices/lab_pin.sym} 1700 2730 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 2760 0 1 {name=l165 sig_type=std_logic lab=VDD}
T {trim code complements} 1620 2650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2760 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2730 0 1 {name=l166 sig_type=std_logic lab=tpn0}
C {devices/lab_pin.sym} 2080 2760 0 0 {name=l167 sig_type=std_logic lab=TP0}
C {devices/lab_pin.sym} 2120 2790 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 2760 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 3080 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3110 0 1 {name=l170 sig_type=std_logic lab=tpn1}
C {devices/lab_pin.sym} -20 3080 0 0 {name=l171 sig_type=std_logic lab=TP1}
C {devices/lab_pin.sym} 20 3050 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 3080 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 3080 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3050 0 1 {name=l174 sig_type=std_logic lab=tpn1}
C {devices/lab_pin.sym} 400 3080 0 0 {name=l175 sig_type=std_logic lab=TP1}
C {devices/lab_pin.sym} 440 3110 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 3080 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 3080 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3110 0 1 {name=l178 sig_type=std_logic lab=tpn2}
C {devices/lab_pin.sym} 820 3080 0 0 {name=l179 sig_type=std_logic lab=TP2}
C {devices/lab_pin.sym} 860 3050 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 3080 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3080 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 3050 0 1 {name=l182 sig_type=std_logic lab=tpn2}
C {devices/lab_pin.sym} 1240 3080 0 0 {name=l183 sig_type=std_logic lab=TP2}
C {devices/lab_pin.sym} 1280 3110 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 3080 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3080 0 0 {name=MS30 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 3050 0 1 {name=l186 sig_type=std_logic lab=r3a}
C {devices/lab_pin.sym} 1660 3080 0 0 {name=l187 sig_type=std_logic lab=tpn0}
C {devices/lab_pin.sym} 1700 3110 0 1 {name=l188 sig_type=std_logic lab=r3b}
C {devices/lab_pin.sym} 1700 3080 0 1 {name=l189 sig_type=std_logic lab=VSS}
T {segment shorts, closed while their bit is low
Wide enough that Ron (under 0.5 kOhm at ss_cold) is a few percent of the smallest segment.} 1620 2970 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3080 0 0 {name=MS31 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 3050 0 1 {name=l190 sig_type=std_logic lab=r3b}
C {devices/lab_pin.sym} 2080 3080 0 0 {name=l191 sig_type=std_logic lab=tpn1}
C {devices/lab_pin.sym} 2120 3110 0 1 {name=l192 sig_type=std_logic lab=r3c}
C {devices/lab_pin.sym} 2120 3080 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 3400 0 0 {name=MS32 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l194 sig_type=std_logic lab=r3c}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l195 sig_type=std_logic lab=tpn2}
C {devices/lab_pin.sym} 20 3430 0 1 {name=l196 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 20 3400 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 3400 0 0 {name=MS70 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3370 0 1 {name=l198 sig_type=std_logic lab=r7a}
C {devices/lab_pin.sym} 400 3400 0 0 {name=l199 sig_type=std_logic lab=tpn0}
C {devices/lab_pin.sym} 440 3430 0 1 {name=l200 sig_type=std_logic lab=r7b}
C {devices/lab_pin.sym} 440 3400 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 3400 0 0 {name=MS71 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3370 0 1 {name=l202 sig_type=std_logic lab=r7b}
C {devices/lab_pin.sym} 820 3400 0 0 {name=l203 sig_type=std_logic lab=tpn1}
C {devices/lab_pin.sym} 860 3430 0 1 {name=l204 sig_type=std_logic lab=r7c}
C {devices/lab_pin.sym} 860 3400 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3400 0 0 {name=MS72 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 3370 0 1 {name=l206 sig_type=std_logic lab=r7c}
C {devices/lab_pin.sym} 1240 3400 0 0 {name=l207 sig_type=std_logic lab=tpn2}
C {devices/lab_pin.sym} 1280 3430 0 1 {name=l208 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1280 3400 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1680 3400 0 0 {name=Cw_tail value=3f m=1}
C {devices/lab_pin.sym} 1680 3370 0 1 {name=l210 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1680 3430 0 1 {name=l211 sig_type=std_logic lab=VSS}
T {wire loads} 1620 3290 0 0 0.25 0.25 {}
C {devices/capa.sym} 2100 3400 0 0 {name=Cw_d1 value=2f m=1}
C {devices/lab_pin.sym} 2100 3370 0 1 {name=l212 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2100 3430 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 3720 0 0 {name=Cw_x1 value=3f m=1}
C {devices/lab_pin.sym} 0 3690 0 1 {name=l214 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 0 3750 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 420 3720 0 0 {name=Cw_cz value=2f m=1}
C {devices/lab_pin.sym} 420 3690 0 1 {name=l216 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 420 3750 0 1 {name=l217 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 840 3720 0 0 {name=Cw_vn value=5f m=1}
C {devices/lab_pin.sym} 840 3690 0 1 {name=l218 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 840 3750 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1260 3720 0 0 {name=Cw_c2b value=2f m=1}
C {devices/lab_pin.sym} 1260 3690 0 1 {name=l220 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 1260 3750 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1680 3720 0 0 {name=Cw_r3a value=1f m=1}
C {devices/lab_pin.sym} 1680 3690 0 1 {name=l222 sig_type=std_logic lab=r3a}
C {devices/lab_pin.sym} 1680 3750 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2100 3720 0 0 {name=Cw_r3b value=1f m=1}
C {devices/lab_pin.sym} 2100 3690 0 1 {name=l224 sig_type=std_logic lab=r3b}
C {devices/lab_pin.sym} 2100 3750 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 4040 0 0 {name=Cw_r3c value=1f m=1}
C {devices/lab_pin.sym} 0 4010 0 1 {name=l226 sig_type=std_logic lab=r3c}
C {devices/lab_pin.sym} 0 4070 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 420 4040 0 0 {name=Cw_r7a value=1f m=1}
C {devices/lab_pin.sym} 420 4010 0 1 {name=l228 sig_type=std_logic lab=r7a}
C {devices/lab_pin.sym} 420 4070 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 840 4040 0 0 {name=Cw_r7b value=1f m=1}
C {devices/lab_pin.sym} 840 4010 0 1 {name=l230 sig_type=std_logic lab=r7b}
C {devices/lab_pin.sym} 840 4070 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1260 4040 0 0 {name=Cw_r7c value=1f m=1}
C {devices/lab_pin.sym} 1260 4010 0 1 {name=l232 sig_type=std_logic lab=r7c}
C {devices/lab_pin.sym} 1260 4070 0 1 {name=l233 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1680 4040 0 0 {name=Cw_tpn0 value=2f m=1}
C {devices/lab_pin.sym} 1680 4010 0 1 {name=l234 sig_type=std_logic lab=tpn0}
C {devices/lab_pin.sym} 1680 4070 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2100 4040 0 0 {name=Cw_tpn1 value=2f m=1}
C {devices/lab_pin.sym} 2100 4010 0 1 {name=l236 sig_type=std_logic lab=tpn1}
C {devices/lab_pin.sym} 2100 4070 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 4360 0 0 {name=Cw_tpn2 value=2f m=1}
C {devices/lab_pin.sym} 0 4330 0 1 {name=l238 sig_type=std_logic lab=tpn2}
C {devices/lab_pin.sym} 0 4390 0 1 {name=l239 sig_type=std_logic lab=VSS}
