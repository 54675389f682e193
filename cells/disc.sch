v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -60 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -60 900 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 380 450 0 0 {name=p5 lab=INP}
C {devices/ipin.sym} 1220 450 0 1 {name=p6 lab=INN}
C {devices/iopin.sym} 540 600 0 1 {name=p7 lab=TRIMP}
C {devices/iopin.sym} 1060 600 0 0 {name=p8 lab=TRIMN}
C {devices/ipin.sym} 20 130 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} 1960 360 0 0 {name=p16 lab=HYST}
C {devices/opin.sym} 1950 620 0 0 {name=p14 lab=OUT}
N -60 0 3020 0 {lab=VDD}
N -60 900 3020 900 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 140 80 0 1 {name=MB L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 80 0 0 {name=MS3 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 80 0 0 {name=MT L=1 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 840 0 1 {name=MS4 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 120 80 100 80 {lab=VDD}
N 100 80 100 30 {lab=VDD}
N 100 30 120 30 {lab=VDD}
N 120 50 120 30 {lab=VDD}
N 120 30 120 0 {lab=VDD}
N 320 80 340 80 {lab=VDD}
N 340 80 340 30 {lab=VDD}
N 340 30 320 30 {lab=VDD}
N 320 50 320 30 {lab=VDD}
N 320 30 320 0 {lab=VDD}
N 800 80 820 80 {lab=VDD}
N 820 80 820 30 {lab=VDD}
N 820 30 800 30 {lab=VDD}
N 800 50 800 30 {lab=VDD}
N 800 30 800 0 {lab=VDD}
N 160 80 180 80 {lab=IB}
N 180 80 280 80 {lab=IB}
N 180 80 180 130 {lab=IB}
N 120 110 120 130 {lab=IB}
N 120 130 180 130 {lab=IB}
N 20 130 120 130 {lab=IB}
N 280 80 280 40 {lab=IB}
N 280 40 720 40 {lab=IB}
N 720 40 720 80 {lab=IB}
N 720 80 760 80 {lab=IB}
N 320 110 320 790 {lab=nbias}
N 320 790 320 810 {lab=nbias}
N 320 790 380 790 {lab=nbias}
N 380 790 380 840 {lab=nbias}
N 360 840 380 840 {lab=nbias}
C {devices/lab_pin.sym} 380 840 0 1 {name=l4 sig_type=std_logic lab=nbias}
N 320 840 300 840 {lab=VSS}
N 300 840 300 890 {lab=VSS}
N 300 890 320 890 {lab=VSS}
N 320 870 320 890 {lab=VSS}
N 320 890 320 900 {lab=VSS}
T {10 uA reference,
long for matching} 0 160 0 0 0.25 0.25 {}
T {10 uA for the
stage 3 sink} 340 150 0 0 0.25 0.25 {}
T {tail 60 uA,
6x the reference} 640 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 400 0 0 {name=M1A L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 400 0 0 {name=M1B L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 400 0 0 {name=M1C L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 400 0 1 {name=M2A L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 400 0 1 {name=M2B L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 400 0 1 {name=M2C L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 480 370 480 330 {lab=tail}
N 480 400 500 400 {lab=tail}
N 500 400 500 330 {lab=tail}
N 600 370 600 330 {lab=tail}
N 600 400 620 400 {lab=tail}
N 620 400 620 330 {lab=tail}
N 720 370 720 330 {lab=tail}
N 720 400 740 400 {lab=tail}
N 740 400 740 330 {lab=tail}
N 1120 370 1120 330 {lab=tail}
N 1120 400 1100 400 {lab=tail}
N 1100 400 1100 330 {lab=tail}
N 1000 370 1000 330 {lab=tail}
N 1000 400 980 400 {lab=tail}
N 980 400 980 330 {lab=tail}
N 880 370 880 330 {lab=tail}
N 880 400 860 400 {lab=tail}
N 860 400 860 330 {lab=tail}
N 480 330 500 330 {lab=tail}
N 500 330 600 330 {lab=tail}
N 600 330 620 330 {lab=tail}
N 620 330 720 330 {lab=tail}
N 720 330 740 330 {lab=tail}
N 740 330 800 330 {lab=tail}
N 800 330 860 330 {lab=tail}
N 860 330 880 330 {lab=tail}
N 880 330 980 330 {lab=tail}
N 980 330 1000 330 {lab=tail}
N 1000 330 1100 330 {lab=tail}
N 1100 330 1120 330 {lab=tail}
N 800 110 800 330 {lab=tail}
T {lvt pair, wells on the common source, three parts a side
48 um2 a side for about 2.5 mV offset sigma} 460 250 0 0 0.25 0.25 {}
N 440 400 440 450 {lab=INP}
N 560 400 560 450 {lab=INP}
N 680 400 680 450 {lab=INP}
N 380 450 440 450 {lab=INP}
N 440 450 560 450 {lab=INP}
N 560 450 680 450 {lab=INP}
N 1160 400 1160 450 {lab=INN}
N 1040 400 1040 450 {lab=INN}
N 920 400 920 450 {lab=INN}
N 920 450 1040 450 {lab=INN}
N 1040 450 1160 450 {lab=INN}
N 1160 450 1220 450 {lab=INN}
N 480 430 480 480 {lab=TRIMP}
N 600 430 600 480 {lab=TRIMP}
N 720 430 720 480 {lab=TRIMP}
N 480 480 600 480 {lab=TRIMP}
N 600 480 620 480 {lab=TRIMP}
N 620 480 720 480 {lab=TRIMP}
N 1120 430 1120 480 {lab=TRIMN}
N 1000 430 1000 480 {lab=TRIMN}
N 880 430 880 480 {lab=TRIMN}
N 880 480 980 480 {lab=TRIMN}
N 980 480 1000 480 {lab=TRIMN}
N 1000 480 1120 480 {lab=TRIMN}
C {sky130_fd_pr/nfet_01v8.sym} 640 840 0 1 {name=M3 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 840 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 480 620 600 {lab=TRIMP}
N 620 600 620 670 {lab=TRIMP}
N 620 670 620 790 {lab=TRIMP}
N 620 790 620 810 {lab=TRIMP}
N 660 840 680 840 {lab=TRIMP}
N 680 840 680 790 {lab=TRIMP}
N 680 790 620 790 {lab=TRIMP}
N 980 480 980 600 {lab=TRIMN}
N 980 600 980 670 {lab=TRIMN}
N 980 670 980 790 {lab=TRIMN}
N 980 790 980 810 {lab=TRIMN}
N 940 840 920 840 {lab=TRIMN}
N 920 840 920 790 {lab=TRIMN}
N 920 790 980 790 {lab=TRIMN}
N 540 600 620 600 {lab=TRIMP}
N 980 600 1060 600 {lab=TRIMN}
N 620 840 600 840 {lab=VSS}
N 600 840 600 890 {lab=VSS}
N 600 890 620 890 {lab=VSS}
N 620 870 620 890 {lab=VSS}
N 620 890 620 900 {lab=VSS}
N 980 840 1000 840 {lab=VSS}
N 1000 840 1000 890 {lab=VSS}
N 1000 890 980 890 {lab=VSS}
N 980 870 980 890 {lab=VSS}
N 980 890 980 900 {lab=VSS}
T {diode loads, trim currents sunk here;
W/L=8 holds Vgs near 0.8 V at ff_hot,
so the pair keeps Vsd above Vdsat;
2 um2 of gate keeps this pole fast} 335 625 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 80 0 1 {name=M7 L=0.5 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 80 0 0 {name=M8 L=0.5 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 840 0 0 {name=M5 L=0.5 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 840 0 0 {name=M6 L=0.5 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1320 80 1300 80 {lab=VDD}
N 1300 80 1300 30 {lab=VDD}
N 1300 30 1320 30 {lab=VDD}
N 1320 50 1320 30 {lab=VDD}
N 1320 30 1320 0 {lab=VDD}
N 1500 80 1520 80 {lab=VDD}
N 1520 80 1520 30 {lab=VDD}
N 1520 30 1500 30 {lab=VDD}
N 1500 50 1500 30 {lab=VDD}
N 1500 30 1500 0 {lab=VDD}
N 1320 840 1340 840 {lab=VSS}
N 1340 840 1340 890 {lab=VSS}
N 1340 890 1320 890 {lab=VSS}
N 1320 870 1320 890 {lab=VSS}
N 1320 890 1320 900 {lab=VSS}
N 1500 840 1520 840 {lab=VSS}
N 1520 840 1520 890 {lab=VSS}
N 1520 890 1500 890 {lab=VSS}
N 1500 870 1500 890 {lab=VSS}
N 1500 890 1500 900 {lab=VSS}
N 1360 80 1380 80 {lab=p3}
N 1380 80 1460 80 {lab=p3}
N 1320 110 1320 140 {lab=p3}
N 1320 140 1380 140 {lab=p3}
N 1380 140 1380 80 {lab=p3}
N 1320 140 1320 300 {lab=p3}
N 1320 300 1320 810 {lab=p3}
N 1500 110 1500 200 {lab=x}
N 1500 200 1500 360 {lab=x}
N 1500 360 1500 810 {lab=x}
C {devices/lab_pin.sym} 1280 840 0 0 {name=l9 sig_type=std_logic lab=TRIMP}
C {devices/lab_pin.sym} 1460 840 0 0 {name=l10 sig_type=std_logic lab=TRIMN}
T {3x mirrors, same L as the loads
so the ratio holds} 1330 700 0 0 0.25 0.25 {}
T {lvt mirror keeps the stage 2
NMOS in saturation at 1.71 V;
short, with 3 um2 of gate a side,
so p3 moves fast} 1160 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 300 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1400 300 1320 300 {lab=p3}
C {devices/lab_pin.sym} 1440 270 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 1440 330 1440 360 {lab=x}
N 1440 360 1500 360 {lab=x}
C {devices/lab_pin.sym} 1440 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {clamps x a threshold below p3} 1340 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 200 0 0 {name=M9 L=0.5 W=1.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1660 840 0 0 {name=M12 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1680 200 1700 200 {lab=VDD}
N 1700 200 1700 150 {lab=VDD}
N 1700 150 1680 150 {lab=VDD}
N 1680 170 1680 150 {lab=VDD}
N 1680 150 1680 0 {lab=VDD}
N 1500 200 1640 200 {lab=x}
N 1680 230 1680 480 {lab=y}
N 1680 480 1680 810 {lab=y}
C {devices/lab_pin.sym} 1640 840 0 0 {name=l13 sig_type=std_logic lab=nbias}
N 1680 840 1700 840 {lab=VSS}
N 1700 840 1700 890 {lab=VSS}
N 1700 890 1680 890 {lab=VSS}
N 1680 870 1680 890 {lab=VSS}
N 1680 890 1680 900 {lab=VSS}
T {about the current density of XM7,
so x trips near the level of p3} 1700 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 560 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1820 400 1840 400 {lab=VDD}
N 1840 400 1840 350 {lab=VDD}
N 1840 350 1820 350 {lab=VDD}
N 1820 370 1820 350 {lab=VDD}
N 1820 350 1820 0 {lab=VDD}
N 1820 560 1840 560 {lab=VSS}
N 1840 560 1840 610 {lab=VSS}
N 1840 610 1820 610 {lab=VSS}
N 1820 590 1820 610 {lab=VSS}
N 1820 610 1820 900 {lab=VSS}
N 1680 480 1760 480 {lab=y}
N 1760 480 1760 400 {lab=y}
N 1760 400 1780 400 {lab=y}
N 1760 480 1760 560 {lab=y}
N 1760 560 1780 560 {lab=y}
N 1820 430 1820 480 {lab=OUT}
N 1820 480 1820 530 {lab=OUT}
N 1820 480 1950 480 {lab=OUT}
N 1950 480 2100 480 {lab=OUT}
N 2100 480 2240 480 {lab=OUT}
N 1950 480 1950 620 {lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 2060 200 0 0 {name=MH3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2260 200 0 0 {name=MH4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 360 0 0 {name=MH1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 460 0 0 {name=MH2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2360 200 0 0 {name=MH6 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2360 400 0 0 {name=MH5 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2080 200 2100 200 {lab=VDD}
N 2100 200 2100 150 {lab=VDD}
N 2100 150 2080 150 {lab=VDD}
N 2080 170 2080 150 {lab=VDD}
N 2080 150 2080 0 {lab=VDD}
N 2280 200 2300 200 {lab=VDD}
N 2300 200 2300 150 {lab=VDD}
N 2300 150 2280 150 {lab=VDD}
N 2280 170 2280 150 {lab=VDD}
N 2280 150 2280 0 {lab=VDD}
N 2380 200 2400 200 {lab=VDD}
N 2400 200 2400 150 {lab=VDD}
N 2400 150 2380 150 {lab=VDD}
N 2380 170 2380 150 {lab=VDD}
N 2380 150 2380 0 {lab=VDD}
C {devices/lab_pin.sym} 2160 360 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 2160 460 2180 460 {lab=VSS}
N 2180 460 2180 510 {lab=VSS}
N 2180 510 2160 510 {lab=VSS}
N 2160 490 2160 510 {lab=VSS}
N 2160 510 2160 900 {lab=VSS}
N 2380 400 2400 400 {lab=VSS}
N 2400 400 2400 450 {lab=VSS}
N 2400 450 2380 450 {lab=VSS}
N 2380 430 2380 450 {lab=VSS}
N 2380 450 2380 900 {lab=VSS}
N 2080 230 2080 260 {lab=hyst_b}
N 2080 260 2160 260 {lab=hyst_b}
N 2160 260 2280 260 {lab=hyst_b}
N 2280 260 2280 230 {lab=hyst_b}
N 2160 260 2160 330 {lab=hyst_b}
N 2160 390 2160 430 {lab=hyst_mid}
N 1960 360 2020 360 {lab=HYST}
N 2020 360 2120 360 {lab=HYST}
N 2020 360 2020 200 {lab=HYST}
N 2020 200 2040 200 {lab=HYST}
N 2100 480 2100 460 {lab=OUT}
N 2100 460 2120 460 {lab=OUT}
N 2240 480 2240 200 {lab=OUT}
N 2280 260 2320 260 {lab=hyst_b}
N 2320 260 2320 200 {lab=hyst_b}
N 2320 200 2340 200 {lab=hyst_b}
N 2320 260 2320 400 {lab=hyst_b}
N 2320 400 2340 400 {lab=hyst_b}
N 2380 230 2380 300 {lab=hyst_on}
N 2380 300 2380 370 {lab=hyst_on}
T {HYST and HIT} 2040 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 560 0 0 {name=MH8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2940 560 0 0 {name=MH9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2870 720 0 0 {name=MH7 L=7 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2380 300 2460 300 {lab=hyst_on}
N 2460 300 2460 560 {lab=hyst_on}
N 2460 560 2780 560 {lab=hyst_on}
N 2460 560 2460 760 {lab=hyst_on}
N 2460 760 2500 760 {lab=hyst_on}
C {sky130_fd_pr/nfet_01v8.sym} 2520 760 0 0 {name=MH10 L=1 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2540 730 2540 710 {lab=VSS}
N 2540 710 2560 710 {lab=VSS}
N 2560 710 2560 760 {lab=VSS}
N 2540 760 2560 760 {lab=VSS}
N 2560 760 2560 810 {lab=VSS}
N 2560 810 2540 810 {lab=VSS}
N 2540 790 2540 810 {lab=VSS}
N 2540 810 2540 900 {lab=VSS}
T {MH5, MH6 at L = 1 and 100 fF
of gate slow the hyst_on edge
to a few ns, so switching the
hysteresis on does not kick
TRIMN back across the trip} 2580 585 0 0 0.25 0.25 {}
N 2320 260 2900 260 {lab=hyst_b}
N 2900 260 2900 560 {lab=hyst_b}
N 2900 560 2920 560 {lab=hyst_b}
C {devices/lab_pin.sym} 2820 530 0 1 {name=l17 sig_type=std_logic lab=TRIMN}
C {devices/lab_pin.sym} 2960 530 0 1 {name=l18 sig_type=std_logic lab=TRIMP}
N 2820 590 2820 640 {lab=hyst_src}
N 2820 640 2890 640 {lab=hyst_src}
N 2890 640 2960 640 {lab=hyst_src}
N 2960 640 2960 590 {lab=hyst_src}
N 2890 640 2890 690 {lab=hyst_src}
C {devices/lab_pin.sym} 2850 720 0 0 {name=l19 sig_type=std_logic lab=nbias}
N 2890 720 2910 720 {lab=VSS}
N 2910 720 2910 770 {lab=VSS}
N 2910 770 2890 770 {lab=VSS}
N 2890 750 2890 770 {lab=VSS}
N 2890 770 2890 900 {lab=VSS}
C {devices/lab_pin.sym} 2820 560 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2960 560 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {about 0.4 uA, steered from TRIMP to
TRIMN while HIT is high: 2 to 3.5 mV on
the release only. hyst_src sits at the
level of both loads, so the switch-over
kicks neither} 2770 780 0 0 0.25 0.25 {}
C {devices/lab_wire.sym} 800 330 0 0 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 1320 300 0 0 {name=l23 sig_type=std_logic lab=p3}
C {devices/lab_wire.sym} 1500 360 0 0 {name=l24 sig_type=std_logic lab=x}
C {devices/lab_wire.sym} 1680 480 0 0 {name=l25 sig_type=std_logic lab=y}
C {devices/lab_wire.sym} 2160 260 0 0 {name=l26 sig_type=std_logic lab=hyst_b}
C {devices/lab_wire.sym} 2160 390 0 0 {name=l27 sig_type=std_logic lab=hyst_mid}
C {devices/lab_wire.sym} 2380 300 0 0 {name=l28 sig_type=std_logic lab=hyst_on}
C {devices/lab_wire.sym} 2890 640 0 0 {name=l29 sig_type=std_logic lab=hyst_src}
C {sky130_fd_pr/pfet_01v8.sym} 780 560 0 0 {name=M14 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 680 0 0 {name=M15 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 760 0 0 {name=M16 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 620 0 1 {name=M17 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 620 0 0 {name=M18 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 510 0 1 {name=l30 sig_type=std_logic lab=VDD}
N 800 510 800 530 {lab=VDD}
N 800 560 820 560 {lab=VDD}
N 820 560 820 510 {lab=VDD}
N 820 510 800 510 {lab=VDD}
C {devices/lab_pin.sym} 760 560 0 0 {name=l31 sig_type=std_logic lab=IB}
N 800 590 800 620 {lab=g}
N 800 620 800 650 {lab=g}
N 720 620 760 620 {lab=g}
N 760 620 800 620 {lab=g}
N 800 620 880 620 {lab=g}
N 760 620 760 680 {lab=g}
C {devices/lab_pin.sym} 800 680 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 800 710 800 720 {lab=gm}
N 800 720 800 730 {lab=gm}
N 760 760 760 720 {lab=gm}
N 760 720 800 720 {lab=gm}
N 800 760 820 760 {lab=VSS}
N 820 760 820 810 {lab=VSS}
N 820 810 800 810 {lab=VSS}
N 800 790 800 810 {lab=VSS}
N 800 810 800 900 {lab=VSS}
C {devices/lab_pin.sym} 680 590 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 620 0 0 {name=l34 sig_type=std_logic lab=VSS}
N 680 650 680 670 {lab=TRIMP}
N 680 670 620 670 {lab=TRIMP}
C {devices/lab_pin.sym} 920 590 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 620 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 920 650 920 670 {lab=TRIMN}
N 920 670 980 670 {lab=TRIMN}
C {devices/lab_wire.sym} 840 620 0 0 {name=l37 sig_type=std_logic lab=g}
C {devices/lab_wire.sym} 800 720 0 0 {name=l38 sig_type=std_logic lab=gm}
T {about 4 uA} 690 510 0 0 0.25 0.25 {}
T {a load twice as wide at about 1/6
of its current, under half a clamp,
sets g} 1000 760 0 0 0.25 0.25 {}
T {floor clamps, under 1 uA at balance: a far input
cannot starve a load, so p3 stays near its
trip level and the delay barely grows
with the overdrive} 1000 630 0 0 0.25 0.25 {}
