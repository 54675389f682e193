v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schematic.tcl from cells/csa.spice; edit that file, not this one.} 0 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -60 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} 120 -60 0 0 {name=p_VSS lab=VSS}
C {devices/iopin.sym} 240 -60 0 0 {name=p_IN lab=IN}
C {devices/iopin.sym} 360 -60 0 0 {name=p_OUT lab=OUT}
C {devices/iopin.sym} 480 -60 0 0 {name=p_VREF lab=VREF}
C {devices/iopin.sym} 600 -60 0 0 {name=p_IB lab=IB}
C {devices/iopin.sym} 720 -60 0 0 {name=p_RST lab=RST}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPB L=2 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 170 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {reference diode, 10 uA as two 5 uA units
Every current unit has L = 2, so that the tail and its copies agree although
their drains sit at different voltages.} -60 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 200 0 0 {name=RBP L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 170 0 1 {name=l5 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 420 230 0 1 {name=l6 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 400 200 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {Bias line filters
The bias core's noise, mirrored up 20x into the tail, would reach the output
through the load mirror's finite common-mode rejection. Each gate line goes
through one Rf unit (2.5 MOhm) into 5 pF, a 13 kHz pole, and the reset shorts
the resistor so that the lines settle at power-up.
The sink line sits near 1 V, where an NMOS switch alone barely conducts,
so each short is a transmission gate.} 360 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 200 0 0 {name=CBP model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 170 0 1 {name=l8 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 840 230 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=MSP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l10 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l11 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l12 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 200 0 0 {name=MSPP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l14 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l15 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l16 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 200 0 0 {name=RBN L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l19 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=CBN model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 1 {name=l21 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 0 550 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MSN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 490 0 1 {name=l23 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 400 520 0 0 {name=l24 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 440 550 0 1 {name=l25 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 440 520 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 520 0 0 {name=MSNP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 550 0 1 {name=l27 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 820 520 0 0 {name=l28 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 860 490 0 1 {name=l29 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 860 520 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 520 0 0 {name=MRIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l31 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l32 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 520 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {reset complement, minimum size} 1200 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 520 0 0 {name=MRIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 490 0 1 {name=l35 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l36 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1700 550 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 520 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 520 0 0 {name=MPT L=2 W=320 nf=40 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l40 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2120 490 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {tail, 200 uA as forty units} 2040 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 840 0 0 {name=M1 L=0.35 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l43 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} -20 840 0 0 {name=l44 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 810 0 1 {name=l45 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 840 0 1 {name=l46 sig_type=std_logic lab=tail}
T {input pair, IN on the output side
short lvt devices in moderate inversion: less gate at IN for the same gm} -60 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 840 0 0 {name=M2 L=0.35 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 870 0 1 {name=l47 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 400 840 0 0 {name=l48 sig_type=std_logic lab=vfilt}
C {devices/lab_pin.sym} 440 810 0 1 {name=l49 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 440 840 0 1 {name=l50 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 840 840 0 0 {name=MPR L=2 W=32 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 870 0 1 {name=l51 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 820 840 0 0 {name=l52 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 860 810 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 840 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {Replica of one fifth of a half circuit
Two fingers of the input device run at the pair's current density with their
gate at the filtered reference, so their source follows the tail. The cascode
gate sits one resistor drop (0.2 V) above it, which holds each input device's
source-drain voltage at the cascode's Vgs less that drop at every corner.} 780 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 840 0 0 {name=RCN L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 810 0 1 {name=l55 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1260 870 0 1 {name=l56 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 1240 840 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 840 0 0 {name=MRP L=0.35 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 870 0 1 {name=l58 sig_type=std_logic lab=fr}
C {devices/lab_pin.sym} 1660 840 0 0 {name=l59 sig_type=std_logic lab=vfilt}
C {devices/lab_pin.sym} 1700 810 0 1 {name=l60 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 1700 840 0 1 {name=l61 sig_type=std_logic lab=rep}
C {sky130_fd_pr/pfet_01v8.sym} 2100 840 0 0 {name=MPF L=2 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l62 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2080 840 0 0 {name=l63 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2120 810 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 840 0 1 {name=l65 sig_type=std_logic lab=VDD}
T {fold current of the replica, 1.5 uA, through a copy of one cascode finger} 2040 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1160 0 0 {name=MCR L=2 W=2.4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l66 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l67 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l68 sig_type=std_logic lab=fr}
C {devices/lab_pin.sym} 20 1160 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 1160 0 0 {name=MNB L=2 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1130 0 1 {name=l70 sig_type=std_logic lab=fr}
C {devices/lab_pin.sym} 400 1160 0 0 {name=l71 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 440 1190 0 1 {name=l72 sig_type=std_logic lab=snb}
C {devices/lab_pin.sym} 440 1160 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {Sink copy, its gate at the top of the cascode, so it takes exactly the
replica's input and fold currents at the fold node's own voltage} 360 1050 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 1160 0 0 {name=RSB L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1130 0 1 {name=l74 sig_type=std_logic lab=snb}
C {devices/lab_pin.sym} 840 1190 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1160 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1160 0 0 {name=M9 L=2 W=80 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1130 0 1 {name=l77 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1240 1160 0 0 {name=l78 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 1280 1190 0 1 {name=l79 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} 1280 1160 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {Folding sinks, 107.5 uA each, five copies of the replica's sink
degenerated by 0.2 V, so their noise current is mostly that of the resistors} 1200 1050 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 1160 0 0 {name=RS9A L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1130 0 1 {name=l81 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} 1680 1190 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 1160 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 1160 0 0 {name=RS9B L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1130 0 1 {name=l84 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} 2100 1190 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 1160 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1480 0 0 {name=RS9C L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1450 0 1 {name=l87 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} 0 1510 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1480 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 1480 0 0 {name=RS9D L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1450 0 1 {name=l90 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} 420 1510 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 1480 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 1480 0 0 {name=RS9E L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1450 0 1 {name=l93 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} 840 1510 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1480 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1480 0 0 {name=M10 L=2 W=80 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1450 0 1 {name=l96 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1240 1480 0 0 {name=l97 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 1280 1510 0 1 {name=l98 sig_type=std_logic lab=s10}
C {devices/lab_pin.sym} 1280 1480 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 1480 0 0 {name=RS10A L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1450 0 1 {name=l100 sig_type=std_logic lab=s10}
C {devices/lab_pin.sym} 1680 1510 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 1480 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 1480 0 0 {name=RS10B L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1450 0 1 {name=l103 sig_type=std_logic lab=s10}
C {devices/lab_pin.sym} 2100 1510 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 1480 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1800 0 0 {name=RS10C L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l106 sig_type=std_logic lab=s10}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 1800 0 0 {name=RS10D L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l109 sig_type=std_logic lab=s10}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 1800 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 1800 0 0 {name=RS10E L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1770 0 1 {name=l112 sig_type=std_logic lab=s10}
C {devices/lab_pin.sym} 840 1830 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1800 0 0 {name=M3 L=2 W=12 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 1770 0 1 {name=l115 sig_type=std_logic lab=hz}
C {devices/lab_pin.sym} 1240 1800 0 0 {name=l116 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1280 1830 0 1 {name=l117 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1280 1800 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {NMOS cascodes, 7.5 uA each
A small fold current keeps the loads' and cascodes' noise low; the cascodes are
long for output resistance, as the short input devices leave the fold node near 7 kOhm.} 1200 1690 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1800 0 0 {name=M4 L=2 W=12 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 1770 0 1 {name=l119 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1660 1800 0 0 {name=l120 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1700 1830 0 1 {name=l121 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1700 1800 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1800 0 0 {name=M5 L=1 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1830 0 1 {name=l123 sig_type=std_logic lab=hz}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l124 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 2120 1770 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 1800 0 1 {name=l126 sig_type=std_logic lab=VDD}
T {PMOS mirror load
The small gate keeps the mirror pole near 150 MHz, and the low current its noise small.} 2040 1690 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2120 0 0 {name=M6 L=1 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l127 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} -20 2120 0 0 {name=l128 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 20 2090 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2120 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2120 0 0 {name=CC model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 2090 0 1 {name=l131 sig_type=std_logic lab=hz}
C {devices/lab_pin.sym} 420 2150 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {compensation at the high-impedance node, for phase margin with the shaper load at ff_hot} 360 2010 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 2120 0 0 {name=MF L=1 W=160 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 2090 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 2120 0 0 {name=l134 sig_type=std_logic lab=hz}
C {devices/lab_pin.sym} 860 2150 0 1 {name=l135 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 860 2120 0 1 {name=l136 sig_type=std_logic lab=OUT}
T {Output follower, 21.5 uA
The shaper input is resistive above a few MHz (R3a and the R2a line), so the
folded-cascode node cannot drive it directly without losing most of its gain.
The follower sits in its own p-well with its body at OUT, which needs a deep
n-well in layout. Without body effect, and wide and long for a low Vgs, its
gate stays below the load's knee for 20 fC at ss_cold.} 780 2010 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2120 0 0 {name=MFS L=2 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2090 0 1 {name=l137 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1240 2120 0 0 {name=l138 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 1280 2150 0 1 {name=l139 sig_type=std_logic lab=sfs}
C {devices/lab_pin.sym} 1280 2120 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 2120 0 0 {name=RSF L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 2090 0 1 {name=l141 sig_type=std_logic lab=sfs}
C {devices/lab_pin.sym} 1680 2150 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 2120 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2120 0 0 {name=CF model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2090 0 1 {name=l144 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2100 2150 0 1 {name=l145 sig_type=std_logic lab=IN}
T {feedback capacitor, 53 fF with its edge} 2040 2010 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 2440 0 0 {name=RF1 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2410 0 1 {name=l146 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 0 2470 0 1 {name=l147 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} -20 2440 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {feedback resistor, 20 MOhm as eight 2.5 MOhm units
The shaper copies this exact string for R2a, so never change the unit here alone.} -60 2330 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 2440 0 0 {name=RF2 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 2410 0 1 {name=l149 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 420 2470 0 1 {name=l150 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 400 2440 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 2440 0 0 {name=RF3 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 2410 0 1 {name=l152 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 840 2470 0 1 {name=l153 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 820 2440 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 2440 0 0 {name=RF4 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 2410 0 1 {name=l155 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 1260 2470 0 1 {name=l156 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} 1240 2440 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 2440 0 0 {name=RF5 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 2410 0 1 {name=l158 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} 1680 2470 0 1 {name=l159 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} 1660 2440 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 2440 0 0 {name=RF6 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 2410 0 1 {name=l161 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} 2100 2470 0 1 {name=l162 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} 2080 2440 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 2760 0 0 {name=RF7 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2730 0 1 {name=l164 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} 0 2790 0 1 {name=l165 sig_type=std_logic lab=rf7}
C {devices/lab_pin.sym} -20 2760 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 2760 0 0 {name=RF8 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 2730 0 1 {name=l167 sig_type=std_logic lab=rf7}
C {devices/lab_pin.sym} 420 2790 0 1 {name=l168 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 400 2760 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 2760 0 0 {name=RV1 L=270 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 2730 0 1 {name=l170 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 840 2790 0 1 {name=l171 sig_type=std_logic lab=rv1}
C {devices/lab_pin.sym} 820 2760 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {reference filter, 1.2 MOhm and 10 pF} 780 2650 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 2760 0 0 {name=RV2 L=270 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 2730 0 1 {name=l173 sig_type=std_logic lab=rv1}
C {devices/lab_pin.sym} 1260 2790 0 1 {name=l174 sig_type=std_logic lab=rv2}
C {devices/lab_pin.sym} 1240 2760 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 2760 0 0 {name=RV3 L=270 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 2730 0 1 {name=l176 sig_type=std_logic lab=rv2}
C {devices/lab_pin.sym} 1680 2790 0 1 {name=l177 sig_type=std_logic lab=rv3}
C {devices/lab_pin.sym} 1660 2760 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 2760 0 0 {name=RV4 L=270 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 2730 0 1 {name=l179 sig_type=std_logic lab=rv3}
C {devices/lab_pin.sym} 2100 2790 0 1 {name=l180 sig_type=std_logic lab=vfilt}
C {devices/lab_pin.sym} 2080 2760 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3080 0 0 {name=CV model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3050 0 1 {name=l182 sig_type=std_logic lab=vfilt}
C {devices/lab_pin.sym} 0 3110 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 3080 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3050 0 1 {name=l184 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 400 3080 0 0 {name=l185 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 440 3110 0 1 {name=l186 sig_type=std_logic lab=rr}
C {devices/lab_pin.sym} 440 3080 0 1 {name=l187 sig_type=std_logic lab=VSS}
T {reset switches
minimum size at IN to keep its capacitance and charge injection small} 360 2970 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 3080 0 0 {name=RR L=87 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 3050 0 1 {name=l188 sig_type=std_logic lab=rr}
C {devices/lab_pin.sym} 840 3110 0 1 {name=l189 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 820 3080 0 0 {name=l190 sig_type=std_logic lab=VSS}
T {0.64 MOhm in series: the reset path's zero, 1/(2 pi R Cf) near 5 MHz, sits below the
loop's crossover, so in reset the loop sees Cf/Ctot there and does not oscillate;
the large-signal reset still settles in about 1 us} 780 2970 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3080 0 0 {name=MR2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 3050 0 1 {name=l191 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1240 3080 0 0 {name=l192 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1280 3110 0 1 {name=l193 sig_type=std_logic lab=vfilt}
C {devices/lab_pin.sym} 1280 3080 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1680 3080 0 0 {name=Cw_tail value=5f m=1}
C {devices/lab_pin.sym} 1680 3050 0 1 {name=l195 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1680 3110 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {wire loads} 1620 2970 0 0 0.25 0.25 {}
C {devices/capa.sym} 2100 3080 0 0 {name=Cw_fa value=3f m=1}
C {devices/lab_pin.sym} 2100 3050 0 1 {name=l197 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 2100 3110 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 3400 0 0 {name=Cw_fb value=3f m=1}
C {devices/lab_pin.sym} 0 3370 0 1 {name=l199 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 0 3430 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 420 3400 0 0 {name=Cw_db value=2f m=1}
C {devices/lab_pin.sym} 420 3370 0 1 {name=l201 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 420 3430 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 840 3400 0 0 {name=Cw_hz value=3f m=1}
C {devices/lab_pin.sym} 840 3370 0 1 {name=l203 sig_type=std_logic lab=hz}
C {devices/lab_pin.sym} 840 3430 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1260 3400 0 0 {name=Cw_vbn value=2f m=1}
C {devices/lab_pin.sym} 1260 3370 0 1 {name=l205 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1260 3430 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1680 3400 0 0 {name=Cw_vcn value=2f m=1}
C {devices/lab_pin.sym} 1680 3370 0 1 {name=l207 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1680 3430 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2100 3400 0 0 {name=Cw_rep value=1f m=1}
C {devices/lab_pin.sym} 2100 3370 0 1 {name=l209 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 2100 3430 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 3720 0 0 {name=Cw_fr value=1f m=1}
C {devices/lab_pin.sym} 0 3690 0 1 {name=l211 sig_type=std_logic lab=fr}
C {devices/lab_pin.sym} 0 3750 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 420 3720 0 0 {name=Cw_pg value=3f m=1}
C {devices/lab_pin.sym} 420 3690 0 1 {name=l213 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 420 3750 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 840 3720 0 0 {name=Cw_vbf value=3f m=1}
C {devices/lab_pin.sym} 840 3690 0 1 {name=l215 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 840 3750 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1260 3720 0 0 {name=Cw_rstb value=2f m=1}
C {devices/lab_pin.sym} 1260 3690 0 1 {name=l217 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1260 3750 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1680 3720 0 0 {name=Cw_s9 value=1f m=1}
C {devices/lab_pin.sym} 1680 3690 0 1 {name=l219 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} 1680 3750 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2100 3720 0 0 {name=Cw_s10 value=1f m=1}
C {devices/lab_pin.sym} 2100 3690 0 1 {name=l221 sig_type=std_logic lab=s10}
C {devices/lab_pin.sym} 2100 3750 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 4040 0 0 {name=Cw_snb value=1f m=1}
C {devices/lab_pin.sym} 0 4010 0 1 {name=l223 sig_type=std_logic lab=snb}
C {devices/lab_pin.sym} 0 4070 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 420 4040 0 0 {name=Cw_sfs value=1f m=1}
C {devices/lab_pin.sym} 420 4010 0 1 {name=l225 sig_type=std_logic lab=sfs}
C {devices/lab_pin.sym} 420 4070 0 1 {name=l226 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 840 4040 0 0 {name=Cw_vfilt value=5f m=1}
C {devices/lab_pin.sym} 840 4010 0 1 {name=l227 sig_type=std_logic lab=vfilt}
C {devices/lab_pin.sym} 840 4070 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1260 4040 0 0 {name=Cw_in value=5f m=1}
C {devices/lab_pin.sym} 1260 4010 0 1 {name=l229 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1260 4070 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1680 4040 0 0 {name=Cw_out value=5f m=1}
C {devices/lab_pin.sym} 1680 4010 0 1 {name=l231 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1680 4070 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2100 4040 0 0 {name=Cw_rr value=1f m=1}
C {devices/lab_pin.sym} 2100 4010 0 1 {name=l233 sig_type=std_logic lab=rr}
C {devices/lab_pin.sym} 2100 4070 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 4360 0 0 {name=Cw_pwell value=20f m=1}
C {devices/lab_pin.sym} 0 4330 0 1 {name=l235 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 0 4390 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {follower p-well to deep n-well} -60 4250 0 0 0.25 0.25 {}
