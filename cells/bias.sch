v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schematic.tcl from cells/bias.spice; edit that file, not this one.} 0 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -60 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} 120 -60 0 0 {name=p_VSS lab=VSS}
C {devices/iopin.sym} 240 -60 0 0 {name=p_IB_CSA lab=IB_CSA}
C {devices/iopin.sym} 360 -60 0 0 {name=p_IB_SH lab=IB_SH}
C {devices/iopin.sym} 480 -60 0 0 {name=p_IB_DISC lab=IB_DISC}
C {devices/iopin.sym} 600 -60 0 0 {name=p_IB_DAC lab=IB_DAC}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=P1 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 20 170 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {core mirror, 2.5 uA a side, L = 2 for supply rejection} -60 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 200 0 0 {name=P2 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 1 {name=l5 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 400 200 0 0 {name=l6 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 440 170 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 200 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=N1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 1 {name=l9 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 820 200 0 0 {name=l10 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 860 230 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {core NMOS, one unit against four, so gm of XN1 is 1/R} 780 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=N2a L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l13 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l14 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l15 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=N2b L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l17 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l18 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l19 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=N2c L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l21 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l22 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l23 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=N2d L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l25 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -20 520 0 0 {name=l26 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 20 550 0 1 {name=l27 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 20 520 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 520 0 0 {name=R1 L=23.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 490 0 1 {name=l29 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 420 550 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 520 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {R_bias about 27 kOhm, sets 2.5 uA a side at tt} 360 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 520 0 0 {name=P3 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 550 0 1 {name=l32 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 820 520 0 0 {name=l33 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 860 490 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 520 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {cascode gate, 2.5 uA into a 1/8 diode, leaves about 0.25 V on the output units} 780 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 520 0 0 {name=N3 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l36 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l37 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 520 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 520 0 0 {name=O1a L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 490 0 1 {name=l40 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l41 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1700 550 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 520 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {IB_CSA, four core units for 10 uA} 1620 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=O1b L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 490 0 1 {name=l44 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l45 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=O1c L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l48 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} -20 840 0 0 {name=l49 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 20 870 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 840 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 840 0 0 {name=O1d L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 810 0 1 {name=l52 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 400 840 0 0 {name=l53 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 440 870 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 840 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 840 0 0 {name=C1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 810 0 1 {name=l56 sig_type=std_logic lab=IB_CSA}
C {devices/lab_pin.sym} 820 840 0 0 {name=l57 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 860 870 0 1 {name=l58 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 860 840 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {cascode, wide for a small Vdsat at 0.6 V out} 780 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 840 0 0 {name=O2a L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 810 0 1 {name=l60 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1240 840 0 0 {name=l61 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1280 870 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 840 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {IB_SH, four units} 1200 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 840 0 0 {name=O2b L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 810 0 1 {name=l64 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1660 840 0 0 {name=l65 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1700 870 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 840 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 840 0 0 {name=O2c L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 810 0 1 {name=l68 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 2080 840 0 0 {name=l69 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 840 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1160 0 0 {name=O2d L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l72 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l73 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1160 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 1160 0 0 {name=C2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1130 0 1 {name=l76 sig_type=std_logic lab=IB_SH}
C {devices/lab_pin.sym} 400 1160 0 0 {name=l77 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 440 1190 0 1 {name=l78 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 440 1160 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {cascode, as for IB_CSA} 360 1050 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1160 0 0 {name=O3a L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1130 0 1 {name=l80 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 820 1160 0 0 {name=l81 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 860 1190 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 1160 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {IB_DISC, four units} 780 1050 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1160 0 0 {name=O3b L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1130 0 1 {name=l84 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 1240 1160 0 0 {name=l85 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1280 1190 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 1160 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1160 0 0 {name=O3c L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1130 0 1 {name=l88 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 1660 1160 0 0 {name=l89 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1700 1190 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 1160 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1160 0 0 {name=O3d L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1130 0 1 {name=l92 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 2080 1160 0 0 {name=l93 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2120 1190 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 1160 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1480 0 0 {name=C3 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l96 sig_type=std_logic lab=IB_DISC}
C {devices/lab_pin.sym} -20 1480 0 0 {name=l97 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l98 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 20 1480 0 1 {name=l99 sig_type=std_logic lab=VSS}
T {cascode, as for IB_CSA} -60 1370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1480 0 0 {name=O4a L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1450 0 1 {name=l100 sig_type=std_logic lab=m4}
C {devices/lab_pin.sym} 400 1480 0 0 {name=l101 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 440 1510 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 1480 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {IB_DAC, two units for 5 uA} 360 1370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1480 0 0 {name=O4b L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1450 0 1 {name=l104 sig_type=std_logic lab=m4}
C {devices/lab_pin.sym} 820 1480 0 0 {name=l105 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 860 1510 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 1480 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1480 0 0 {name=C4 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1450 0 1 {name=l108 sig_type=std_logic lab=IB_DAC}
C {devices/lab_pin.sym} 1240 1480 0 0 {name=l109 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 1280 1510 0 1 {name=l110 sig_type=std_logic lab=m4}
C {devices/lab_pin.sym} 1280 1480 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {cascode, half width at half current} 1200 1370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1480 0 0 {name=S1 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1510 0 1 {name=l112 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1660 1480 0 0 {name=l113 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1700 1450 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 1480 0 1 {name=l115 sig_type=std_logic lab=VDD}
T {start-up
While the core is dead, XS3 sees the whole supply (gp high, gn low) and holds start at gn, so XS1
drives gn up. Once current flows, XS2 lifts start to VDD and gp - gn falls below a threshold, so
no start-up current is left. There is no latch, because a latch can power up set on a slow ramp.
injector, strong for a fast start} 1620 1370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1480 0 0 {name=S2 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1510 0 1 {name=l116 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 2080 1480 0 0 {name=l117 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2120 1450 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 1480 0 1 {name=l119 sig_type=std_logic lab=VDD}
T {copy of the core PMOS, 2.5 uA against the weak XS3} 2040 1370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=S3 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l120 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l121 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l122 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {long and narrow, so its leakage stays in the pA range at ff_hot} -60 1690 0 0 0.25 0.25 {}
C {devices/capa.sym} 420 1800 0 0 {name=Cw_gn value=2f m=1}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l124 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l125 sig_type=std_logic lab=VSS}
T {wire loads} 360 1690 0 0 0.25 0.25 {}
C {devices/capa.sym} 840 1800 0 0 {name=Cw_gp value=2f m=1}
C {devices/lab_pin.sym} 840 1770 0 1 {name=l126 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 840 1830 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1260 1800 0 0 {name=Cw_rs value=2f m=1}
C {devices/lab_pin.sym} 1260 1770 0 1 {name=l128 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 1260 1830 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1680 1800 0 0 {name=Cw_cn value=2f m=1}
C {devices/lab_pin.sym} 1680 1770 0 1 {name=l130 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 1680 1830 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2100 1800 0 0 {name=Cw_m1 value=2f m=1}
C {devices/lab_pin.sym} 2100 1770 0 1 {name=l132 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2100 1830 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 2120 0 0 {name=Cw_m2 value=2f m=1}
C {devices/lab_pin.sym} 0 2090 0 1 {name=l134 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 0 2150 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 420 2120 0 0 {name=Cw_m3 value=2f m=1}
C {devices/lab_pin.sym} 420 2090 0 1 {name=l136 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 420 2150 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 840 2120 0 0 {name=Cw_m4 value=2f m=1}
C {devices/lab_pin.sym} 840 2090 0 1 {name=l138 sig_type=std_logic lab=m4}
C {devices/lab_pin.sym} 840 2150 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1260 2120 0 0 {name=Cw_start value=2f m=1}
C {devices/lab_pin.sym} 1260 2090 0 1 {name=l140 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1260 2150 0 1 {name=l141 sig_type=std_logic lab=VSS}
