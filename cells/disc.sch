v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schematic.tcl from cells/disc.spice; edit that file, not this one.} 0 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -60 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} 120 -60 0 0 {name=p_VSS lab=VSS}
C {devices/iopin.sym} 240 -60 0 0 {name=p_INP lab=INP}
C {devices/iopin.sym} 360 -60 0 0 {name=p_INN lab=INN}
C {devices/iopin.sym} 480 -60 0 0 {name=p_TRIMP lab=TRIMP}
C {devices/iopin.sym} 600 -60 0 0 {name=p_TRIMN lab=TRIMN}
C {devices/iopin.sym} 720 -60 0 0 {name=p_IB lab=IB}
C {devices/iopin.sym} 840 -60 0 0 {name=p_HYST lab=HYST}
C {devices/iopin.sym} 960 -60 0 0 {name=p_OUT lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MB L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 170 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {bias mirror
10 uA reference diode, long for matching} -60 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 200 0 0 {name=MT L=1 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 400 200 0 0 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 440 170 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 200 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {tail 60 uA, 6x the reference} 360 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=MS3 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 1 {name=l9 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 820 200 0 0 {name=l10 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 860 170 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 200 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {NMOS reference 10 uA for the stage 3 sink} 780 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=MS4 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l13 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 200 0 0 {name=M1A L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l17 sig_type=std_logic lab=TRIMP}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l18 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l20 sig_type=std_logic lab=tail}
T {preamp input pair, wells on the common source
three parts a side for a common-centroid pair
48 um2 a side for 2.8 mV sigma, as the lvt PMOS threshold spread is 13.9 mV um} 1620 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 200 0 0 {name=M1B L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l21 sig_type=std_logic lab=TRIMP}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l22 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l24 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=M1C L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l25 sig_type=std_logic lab=TRIMP}
C {devices/lab_pin.sym} -20 520 0 0 {name=l26 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 490 0 1 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 520 0 1 {name=l28 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 520 0 0 {name=M2A L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 550 0 1 {name=l29 sig_type=std_logic lab=TRIMN}
C {devices/lab_pin.sym} 400 520 0 0 {name=l30 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 440 490 0 1 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 440 520 0 1 {name=l32 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 520 0 0 {name=M2B L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 550 0 1 {name=l33 sig_type=std_logic lab=TRIMN}
C {devices/lab_pin.sym} 820 520 0 0 {name=l34 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 860 490 0 1 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 860 520 0 1 {name=l36 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 520 0 0 {name=M2C L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l37 sig_type=std_logic lab=TRIMN}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l38 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1280 520 0 1 {name=l40 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1680 520 0 0 {name=M3 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 490 0 1 {name=l41 sig_type=std_logic lab=TRIMP}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l42 sig_type=std_logic lab=TRIMP}
C {devices/lab_pin.sym} 1700 550 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 520 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {preamp diode loads, trim currents sunk at TRIMP and TRIMN
long loads keep their gm at a third of the pair's and their offset small} 1620 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=M4 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 490 0 1 {name=l45 sig_type=std_logic lab=TRIMN}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l46 sig_type=std_logic lab=TRIMN}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=M5 L=1 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l49 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} -20 840 0 0 {name=l50 sig_type=std_logic lab=TRIMP}
C {devices/lab_pin.sym} 20 870 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 840 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {stage 2, load currents mirrored 3x into one output node
same L as the loads so the 3x ratio holds} -60 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 840 0 0 {name=M6 L=1 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 810 0 1 {name=l53 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 400 840 0 0 {name=l54 sig_type=std_logic lab=TRIMN}
C {devices/lab_pin.sym} 440 870 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 840 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 840 0 0 {name=M7 L=1 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 870 0 1 {name=l57 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 820 840 0 0 {name=l58 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 860 810 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 840 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {lvt mirror leaves the stage 2 NMOS in saturation at 1.71 V
long and at high overdrive so its mismatch adds about 1.6 mV at the input} 780 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 840 0 0 {name=M8 L=1 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 870 0 1 {name=l61 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1240 840 0 0 {name=l62 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1280 810 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 840 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 840 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 810 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 840 0 0 {name=l66 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1700 870 0 1 {name=l67 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1700 840 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {clamp x a threshold below p3 to shorten its swing on the falling input} 1620 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 840 0 0 {name=M9 L=0.5 W=1.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l69 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 2080 840 0 0 {name=l70 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2120 810 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 840 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {stage 3, common source against a 20 uA sink
about the current density of XM7, so x trips near the level of p3 and the mirror sees equal Vds} 2040 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1160 0 0 {name=M12 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l73 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l74 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1160 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 1160 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1130 0 1 {name=l77 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 400 1160 0 0 {name=l78 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 440 1190 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 1160 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {output inverter} 360 1050 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1160 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1190 0 1 {name=l81 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 820 1160 0 0 {name=l82 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 860 1130 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 1160 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1160 0 0 {name=MH1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1130 0 1 {name=l85 sig_type=std_logic lab=hyst_b}
C {devices/lab_pin.sym} 1240 1160 0 0 {name=l86 sig_type=std_logic lab=HYST}
C {devices/lab_pin.sym} 1280 1190 0 1 {name=l87 sig_type=std_logic lab=hyst_mid}
C {devices/lab_pin.sym} 1280 1160 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {hysteresis enable, HYST and OUT} 1200 1050 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1160 0 0 {name=MH2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1130 0 1 {name=l89 sig_type=std_logic lab=hyst_mid}
C {devices/lab_pin.sym} 1660 1160 0 0 {name=l90 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1700 1190 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 1160 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1160 0 0 {name=MH3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1190 0 1 {name=l93 sig_type=std_logic lab=hyst_b}
C {devices/lab_pin.sym} 2080 1160 0 0 {name=l94 sig_type=std_logic lab=HYST}
C {devices/lab_pin.sym} 2120 1130 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 1160 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1480 0 0 {name=MH4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l97 sig_type=std_logic lab=hyst_b}
C {devices/lab_pin.sym} -20 1480 0 0 {name=l98 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1480 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 1480 0 0 {name=MH5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1450 0 1 {name=l101 sig_type=std_logic lab=hyst_on}
C {devices/lab_pin.sym} 400 1480 0 0 {name=l102 sig_type=std_logic lab=hyst_b}
C {devices/lab_pin.sym} 440 1510 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 1480 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 1480 0 0 {name=MH6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1510 0 1 {name=l105 sig_type=std_logic lab=hyst_on}
C {devices/lab_pin.sym} 820 1480 0 0 {name=l106 sig_type=std_logic lab=hyst_b}
C {devices/lab_pin.sym} 860 1450 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 1480 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1480 0 0 {name=MH7 L=3.6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1450 0 1 {name=l109 sig_type=std_logic lab=hyst_src}
C {devices/lab_pin.sym} 1240 1480 0 0 {name=l110 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1280 1510 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 1480 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {hysteresis current, sunk at TRIMN while HIT is high so that only the release moves
about 0.7 uA, a 15th of the nbias diode, for 2 to 4 mV at the input} 1200 1370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1480 0 0 {name=MH8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1450 0 1 {name=l113 sig_type=std_logic lab=TRIMN}
C {devices/lab_pin.sym} 1660 1480 0 0 {name=l114 sig_type=std_logic lab=hyst_on}
C {devices/lab_pin.sym} 1700 1510 0 1 {name=l115 sig_type=std_logic lab=hyst_src}
C {devices/lab_pin.sym} 1700 1480 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1480 0 0 {name=MH9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1450 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 1480 0 0 {name=l118 sig_type=std_logic lab=hyst_b}
C {devices/lab_pin.sym} 2120 1510 0 1 {name=l119 sig_type=std_logic lab=hyst_src}
C {devices/lab_pin.sym} 2120 1480 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 1800 0 0 {name=Cw_tail value=3f m=1}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l121 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {wire load estimates} -60 1690 0 0 0.25 0.25 {}
C {devices/capa.sym} 420 1800 0 0 {name=Cw_p3 value=2f m=1}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l123 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 840 1800 0 0 {name=Cw_x value=2f m=1}
C {devices/lab_pin.sym} 840 1770 0 1 {name=l125 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 840 1830 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1260 1800 0 0 {name=Cw_y value=2f m=1}
C {devices/lab_pin.sym} 1260 1770 0 1 {name=l127 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1260 1830 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1680 1800 0 0 {name=Cw_nbias value=2f m=1}
C {devices/lab_pin.sym} 1680 1770 0 1 {name=l129 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1680 1830 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2100 1800 0 0 {name=Cw_hyst_b value=1f m=1}
C {devices/lab_pin.sym} 2100 1770 0 1 {name=l131 sig_type=std_logic lab=hyst_b}
C {devices/lab_pin.sym} 2100 1830 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 2120 0 0 {name=Cw_hyst_on value=1f m=1}
C {devices/lab_pin.sym} 0 2090 0 1 {name=l133 sig_type=std_logic lab=hyst_on}
C {devices/lab_pin.sym} 0 2150 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 420 2120 0 0 {name=Cw_hyst_src value=1f m=1}
C {devices/lab_pin.sym} 420 2090 0 1 {name=l135 sig_type=std_logic lab=hyst_src}
C {devices/lab_pin.sym} 420 2150 0 1 {name=l136 sig_type=std_logic lab=VSS}
