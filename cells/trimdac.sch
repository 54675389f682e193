v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -40 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -40 760 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 1560 360 0 0 {name=p21 lab=D0}
C {devices/ipin.sym} 1910 360 0 0 {name=p24 lab=D1}
C {devices/ipin.sym} 2260 360 0 0 {name=p27 lab=D2}
C {devices/ipin.sym} 2610 360 0 0 {name=p30 lab=D3}
C {devices/ipin.sym} 2960 360 0 0 {name=p33 lab=D4}
C {devices/ipin.sym} 3820 420 0 0 {name=p44 lab=HALF}
C {devices/ipin.sym} 1350 215 0 0 {name=p19 lab=EN}
C {devices/ipin.sym} 20 150 0 0 {name=p3 lab=IB}
C {devices/iopin.sym} 3740 200 0 0 {name=p39 lab=TRIMP}
C {devices/iopin.sym} 3740 240 0 0 {name=p40 lab=TRIMN}
C {devices/ipin.sym} 140 260 0 0 {name=p5 lab=VREF}
N -40 0 4800 0 {lab=VDD}
N -40 760 4800 760 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 140 100 0 1 {name=MB L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 350 100 0 0 {name=MT L=1 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 120 100 100 100 {lab=VDD}
N 100 100 100 50 {lab=VDD}
N 100 50 120 50 {lab=VDD}
N 120 70 120 50 {lab=VDD}
N 120 50 120 0 {lab=VDD}
N 370 100 390 100 {lab=VDD}
N 390 100 390 50 {lab=VDD}
N 390 50 370 50 {lab=VDD}
N 370 70 370 50 {lab=VDD}
N 370 50 370 0 {lab=VDD}
N 20 150 120 150 {lab=IB}
N 120 150 180 150 {lab=IB}
N 180 150 180 100 {lab=IB}
N 120 130 120 150 {lab=IB}
N 160 100 180 100 {lab=IB}
N 180 100 330 100 {lab=IB}
T {5 uA in, 1.25 uA tail} 20 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 260 0 0 {name=MA L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 260 0 1 {name=MF L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 370 130 390 200 {lab=ota_tail}
N 300 230 300 200 {lab=ota_tail}
N 300 200 320 200 {lab=ota_tail}
N 320 200 390 200 {lab=ota_tail}
N 390 200 440 200 {lab=ota_tail}
N 440 200 460 200 {lab=ota_tail}
N 460 200 460 230 {lab=ota_tail}
N 300 260 320 260 {lab=ota_tail}
N 320 260 320 200 {lab=ota_tail}
N 460 260 440 260 {lab=ota_tail}
N 440 260 440 200 {lab=ota_tail}
C {devices/lab_wire.sym} 390 200 0 0 {name=l4 sig_type=std_logic lab=ota_tail}
N 140 260 260 260 {lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 320 420 0 1 {name=MD L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 420 0 0 {name=MC L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 300 420 280 420 {lab=VSS}
N 280 420 280 470 {lab=VSS}
N 280 470 300 470 {lab=VSS}
N 300 450 300 470 {lab=VSS}
N 300 470 300 760 {lab=VSS}
N 460 420 480 420 {lab=VSS}
N 480 420 480 470 {lab=VSS}
N 480 470 460 470 {lab=VSS}
N 460 450 460 470 {lab=VSS}
N 460 470 460 760 {lab=VSS}
N 300 290 300 330 {lab=ota_out}
N 300 330 300 360 {lab=ota_out}
N 300 360 300 390 {lab=ota_out}
N 460 290 460 360 {lab=ota_mirror}
N 460 360 460 390 {lab=ota_mirror}
N 460 360 380 360 {lab=ota_mirror}
N 380 360 380 420 {lab=ota_mirror}
N 340 420 380 420 {lab=ota_mirror}
N 380 420 420 420 {lab=ota_mirror}
C {devices/lab_wire.sym} 460 360 0 0 {name=l6 sig_type=std_logic lab=ota_mirror}
T {error amplifier, lvt pair, wells on the tail
16 um2 a device, long loads, about 3 mV offset} 240 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 360 0 1 {name=MCC L=10 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 300 360 240 360 {lab=ota_out}
N 200 330 200 0 {lab=VDD}
N 200 360 180 360 {lab=VDD}
N 200 390 180 390 {lab=VDD}
N 180 390 180 360 {lab=VDD}
N 180 360 180 330 {lab=VDD}
N 180 330 200 330 {lab=VDD}
T {1.7 pF gate to VDD
for 60 degrees, as the
large XMF loads vr} 40 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MP L=8 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 100 0 0 {name=MP2 L=8 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 620 100 640 100 {lab=VDD}
N 640 100 640 50 {lab=VDD}
N 640 50 620 50 {lab=VDD}
N 620 70 620 50 {lab=VDD}
N 620 50 620 0 {lab=VDD}
N 760 100 780 100 {lab=VDD}
N 780 100 780 50 {lab=VDD}
N 780 50 760 50 {lab=VDD}
N 760 70 760 50 {lab=VDD}
N 760 50 760 0 {lab=VDD}
N 300 330 560 330 {lab=ota_out}
N 560 330 560 100 {lab=ota_out}
N 560 100 580 100 {lab=ota_out}
N 560 100 560 40 {lab=ota_out}
N 560 40 700 40 {lab=ota_out}
N 700 40 700 100 {lab=ota_out}
N 700 100 720 100 {lab=ota_out}
C {devices/lab_wire.sym} 560 330 0 0 {name=l7 sig_type=std_logic lab=ota_out}
N 620 130 620 170 {lab=vr}
N 620 170 840 170 {lab=vr}
N 500 260 520 260 {lab=vr}
N 520 260 520 170 {lab=vr}
N 520 170 620 170 {lab=vr}
C {devices/lab_wire.sym} 620 170 0 0 {name=l8 sig_type=std_logic lab=vr}
T {3.1 uA at tt, large for a 1 % match} 600 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 220 0 0 {name=R0 L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 220 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 300 0 0 {name=R1 L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 300 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 380 0 0 {name=R2 L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 380 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1010 380 0 0 {name=R3 L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 990 380 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1010 300 0 0 {name=R4 L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 990 300 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1010 220 0 0 {name=R5 L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 990 220 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1180 220 0 0 {name=R6 L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 220 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1180 300 0 0 {name=R7 L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1180 380 0 0 {name=R8 L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 380 0 0 {name=l17 sig_type=std_logic lab=VSS}
N 840 170 840 190 {lab=vr}
N 840 250 840 270 {lab=r1}
N 840 330 840 350 {lab=r2}
N 840 410 840 440 {lab=r3}
N 840 440 1010 440 {lab=r3}
N 1010 440 1010 410 {lab=r3}
N 1010 350 1010 330 {lab=r4}
N 1010 270 1010 250 {lab=r5}
N 1010 190 1010 160 {lab=r6}
N 1010 160 1180 160 {lab=r6}
N 1180 160 1180 190 {lab=r6}
N 1180 250 1180 270 {lab=r7}
N 1180 330 1180 350 {lab=r8}
N 1180 410 1180 760 {lab=VSS}
T {res_high_po, R_bias width and type, 223 kOhm at tt
I_unit follows 1/R as the disc pair gm does} 820 470 0 0 0.25 0.25 {}
C {cells/trimdac_unit.sym} 840 680 0 0 {name=xd[7:0]}
N 760 130 760 600 {lab=nbias}
N 760 600 760 680 {lab=nbias}
N 760 680 780 680 {lab=nbias}
N 820 600 820 630 {lab=nbias}
N 860 600 860 630 {lab=nbias}
N 840 730 840 760 {lab=VSS}
C {devices/lab_wire.sym} 760 600 0 0 {name=l18 sig_type=std_logic lab=nbias}
T {unit diode, 16 half units} 880 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 100 0 0 {name=MENIP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1450 330 0 0 {name=MENIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1470 100 1490 100 {lab=VDD}
N 1490 100 1490 50 {lab=VDD}
N 1490 50 1470 50 {lab=VDD}
N 1470 70 1470 50 {lab=VDD}
N 1470 50 1470 0 {lab=VDD}
N 1470 330 1490 330 {lab=VSS}
N 1490 330 1490 380 {lab=VSS}
N 1490 380 1470 380 {lab=VSS}
N 1470 360 1470 380 {lab=VSS}
N 1470 380 1470 760 {lab=VSS}
N 1350 215 1410 215 {lab=EN}
N 1430 100 1410 100 {lab=EN}
N 1410 100 1410 215 {lab=EN}
N 1410 215 1410 330 {lab=EN}
N 1410 330 1430 330 {lab=EN}
N 1470 130 1470 215 {lab=en_b}
N 1470 215 1470 300 {lab=en_b}
C {devices/lab_wire.sym} 1470 215 0 0 {name=l20 sig_type=std_logic lab=en_b}
C {cells/trimdac_bit.sym} 1700 400 0 0 {name=xb0}
N 1700 320 1700 0 {lab=VDD}
N 1640 480 1640 760 {lab=VSS}
N 1560 360 1600 360 {lab=D0}
C {devices/lab_pin.sym} 1600 400 0 0 {name=l22 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1600 440 0 0 {name=l23 sig_type=std_logic lab=en_b}
N 1800 360 1820 360 {lab=TRIMP}
N 1820 360 1820 200 {lab=TRIMP}
N 1800 400 1840 400 {lab=TRIMN}
N 1840 400 1840 240 {lab=TRIMN}
C {cells/trimdac_unit.sym} 1740 680 0 0 {name=xu0}
N 1720 480 1720 500 {lab=k0a}
N 1720 500 1680 500 {lab=k0a}
N 1680 560 1680 590 {lab=s0a}
N 1680 590 1720 590 {lab=s0a}
N 1720 590 1720 630 {lab=s0a}
N 1760 480 1760 500 {lab=k0b}
N 1760 500 1800 500 {lab=k0b}
N 1800 560 1800 590 {lab=s0b}
N 1800 590 1760 590 {lab=s0b}
N 1760 590 1760 630 {lab=s0b}
N 1680 600 1680 680 {lab=nbias}
N 1740 730 1740 760 {lab=VSS}
T {1 unit} 1790 660 0 0 0.25 0.25 {}
C {cells/trimdac_bit.sym} 2050 400 0 0 {name=xb1}
N 2050 320 2050 0 {lab=VDD}
N 1990 480 1990 760 {lab=VSS}
N 1910 360 1950 360 {lab=D1}
C {devices/lab_pin.sym} 1950 400 0 0 {name=l25 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1950 440 0 0 {name=l26 sig_type=std_logic lab=en_b}
N 2150 360 2170 360 {lab=TRIMP}
N 2170 360 2170 200 {lab=TRIMP}
N 2150 400 2190 400 {lab=TRIMN}
N 2190 400 2190 240 {lab=TRIMN}
C {cells/trimdac_unit.sym} 2090 680 0 0 {name=xu1[1:0]}
N 2070 480 2070 500 {lab=k1a}
N 2070 500 2030 500 {lab=k1a}
N 2030 560 2030 590 {lab=s1a}
N 2030 590 2070 590 {lab=s1a}
N 2070 590 2070 630 {lab=s1a}
N 2110 480 2110 500 {lab=k1b}
N 2110 500 2150 500 {lab=k1b}
N 2150 560 2150 590 {lab=s1b}
N 2150 590 2110 590 {lab=s1b}
N 2110 590 2110 630 {lab=s1b}
N 2030 600 2030 680 {lab=nbias}
N 2090 730 2090 760 {lab=VSS}
T {2 units} 2140 660 0 0 0.25 0.25 {}
C {cells/trimdac_bit.sym} 2400 400 0 0 {name=xb2}
N 2400 320 2400 0 {lab=VDD}
N 2340 480 2340 760 {lab=VSS}
N 2260 360 2300 360 {lab=D2}
C {devices/lab_pin.sym} 2300 400 0 0 {name=l28 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2300 440 0 0 {name=l29 sig_type=std_logic lab=en_b}
N 2500 360 2520 360 {lab=TRIMP}
N 2520 360 2520 200 {lab=TRIMP}
N 2500 400 2540 400 {lab=TRIMN}
N 2540 400 2540 240 {lab=TRIMN}
C {cells/trimdac_unit.sym} 2440 680 0 0 {name=xu2[3:0]}
N 2420 480 2420 500 {lab=k2a}
N 2420 500 2380 500 {lab=k2a}
N 2380 560 2380 590 {lab=s2a}
N 2380 590 2420 590 {lab=s2a}
N 2420 590 2420 630 {lab=s2a}
N 2460 480 2460 500 {lab=k2b}
N 2460 500 2500 500 {lab=k2b}
N 2500 560 2500 590 {lab=s2b}
N 2500 590 2460 590 {lab=s2b}
N 2460 590 2460 630 {lab=s2b}
N 2380 600 2380 680 {lab=nbias}
N 2440 730 2440 760 {lab=VSS}
T {4 units} 2490 660 0 0 0.25 0.25 {}
C {cells/trimdac_bit.sym} 2750 400 0 0 {name=xb3}
N 2750 320 2750 0 {lab=VDD}
N 2690 480 2690 760 {lab=VSS}
N 2610 360 2650 360 {lab=D3}
C {devices/lab_pin.sym} 2650 400 0 0 {name=l31 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2650 440 0 0 {name=l32 sig_type=std_logic lab=en_b}
N 2850 360 2870 360 {lab=TRIMP}
N 2870 360 2870 200 {lab=TRIMP}
N 2850 400 2890 400 {lab=TRIMN}
N 2890 400 2890 240 {lab=TRIMN}
C {cells/trimdac_unit.sym} 2790 680 0 0 {name=xu3[7:0]}
N 2770 480 2770 500 {lab=k3a}
N 2770 500 2730 500 {lab=k3a}
N 2730 560 2730 590 {lab=s3a}
N 2730 590 2770 590 {lab=s3a}
N 2770 590 2770 630 {lab=s3a}
N 2810 480 2810 500 {lab=k3b}
N 2810 500 2850 500 {lab=k3b}
N 2850 560 2850 590 {lab=s3b}
N 2850 590 2810 590 {lab=s3b}
N 2810 590 2810 630 {lab=s3b}
N 2730 600 2730 680 {lab=nbias}
N 2790 730 2790 760 {lab=VSS}
T {8 units} 2840 660 0 0 0.25 0.25 {}
C {cells/trimdac_bit.sym} 3100 400 0 0 {name=xb4}
N 3100 320 3100 0 {lab=VDD}
N 3040 480 3040 760 {lab=VSS}
N 2960 360 3000 360 {lab=D4}
C {devices/lab_pin.sym} 3000 400 0 0 {name=l34 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3000 440 0 0 {name=l35 sig_type=std_logic lab=en_b}
N 3200 360 3220 360 {lab=TRIMP}
N 3220 360 3220 200 {lab=TRIMP}
N 3200 400 3240 400 {lab=TRIMN}
N 3240 400 3240 240 {lab=TRIMN}
C {cells/trimdac_unit.sym} 3140 680 0 0 {name=xu4[15:0]}
N 3120 480 3120 500 {lab=k4a}
N 3120 500 3080 500 {lab=k4a}
N 3080 560 3080 590 {lab=s4a}
N 3080 590 3120 590 {lab=s4a}
N 3120 590 3120 630 {lab=s4a}
N 3160 480 3160 500 {lab=k4b}
N 3160 500 3200 500 {lab=k4b}
N 3200 560 3200 590 {lab=s4b}
N 3200 590 3160 590 {lab=s4b}
N 3160 590 3160 630 {lab=s4b}
N 3080 600 3080 680 {lab=nbias}
N 3140 730 3140 760 {lab=VSS}
T {16 units} 3190 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3350 330 0 0 {name=MSAHP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3500 330 0 0 {name=MSAHN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3650 330 0 0 {name=MSBHN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3370 330 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 330 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3670 330 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 3370 300 3370 200 {lab=TRIMP}
N 3520 300 3520 240 {lab=TRIMN}
N 3670 300 3670 240 {lab=TRIMN}
N 1820 200 2170 200 {lab=TRIMP}
N 2170 200 2520 200 {lab=TRIMP}
N 2520 200 2870 200 {lab=TRIMP}
N 2870 200 3220 200 {lab=TRIMP}
N 3220 200 3370 200 {lab=TRIMP}
N 3370 200 3740 200 {lab=TRIMP}
N 1840 240 2190 240 {lab=TRIMN}
N 2190 240 2540 240 {lab=TRIMN}
N 2540 240 2890 240 {lab=TRIMN}
N 2890 240 3240 240 {lab=TRIMN}
N 3240 240 3520 240 {lab=TRIMN}
N 3520 240 3670 240 {lab=TRIMN}
N 3670 240 3740 240 {lab=TRIMN}
C {devices/lab_pin.sym} 3630 330 0 0 {name=l41 sig_type=std_logic lab=VDD}
N 3370 360 3370 400 {lab=khah}
N 3370 400 3410 400 {lab=khah}
N 3410 400 3520 400 {lab=khah}
N 3520 400 3520 360 {lab=khah}
C {cells/trimdac_unit.sym} 3430 680 0 0 {name=xuh}
N 3410 400 3410 485 {lab=khah}
N 3410 545 3410 600 {lab=sah}
N 3410 600 3410 630 {lab=sah}
N 3670 360 3670 470 {lab=khbh}
N 3670 530 3670 580 {lab=sbh}
N 3670 580 3450 580 {lab=sbh}
N 3450 580 3450 630 {lab=sbh}
N 3370 600 3370 680 {lab=nbias}
N 3430 730 3430 760 {lab=VSS}
N 760 600 820 600 {lab=nbias}
N 820 600 860 600 {lab=nbias}
N 860 600 1680 600 {lab=nbias}
N 1680 600 2030 600 {lab=nbias}
N 2030 600 2380 600 {lab=nbias}
N 2380 600 2730 600 {lab=nbias}
N 2730 600 3080 600 {lab=nbias}
N 3080 600 3370 600 {lab=nbias}
C {devices/lab_wire.sym} 3410 600 0 0 {name=l42 sig_type=std_logic lab=sah}
C {devices/lab_wire.sym} 3670 580 0 0 {name=l43 sig_type=std_logic lab=sbh}
T {always-on switch,
equal drops on a and b} 3560 130 0 0 0.25 0.25 {}
T {half step, one unit} 3480 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 100 0 0 {name=MIHP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3900 330 0 0 {name=MIHN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3920 100 3940 100 {lab=VDD}
N 3940 100 3940 50 {lab=VDD}
N 3940 50 3920 50 {lab=VDD}
N 3920 70 3920 50 {lab=VDD}
N 3920 50 3920 0 {lab=VDD}
N 3920 330 3940 330 {lab=VSS}
N 3940 330 3940 380 {lab=VSS}
N 3940 380 3920 380 {lab=VSS}
N 3920 360 3920 380 {lab=VSS}
N 3920 380 3920 760 {lab=VSS}
N 3880 100 3860 100 {lab=HALF}
N 3860 100 3860 330 {lab=HALF}
N 3860 330 3880 330 {lab=HALF}
N 3860 330 3860 420 {lab=HALF}
N 3860 420 3820 420 {lab=HALF}
N 3920 130 3920 215 {lab=half_b}
N 3920 215 3920 300 {lab=half_b}
C {devices/lab_wire.sym} 3920 215 0 0 {name=l45 sig_type=std_logic lab=half_b}
C {sky130_fd_pr/pfet_01v8.sym} 4100 100 0 0 {name=MGAHPA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4220 100 0 0 {name=MGAHPB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4100 230 0 0 {name=MGAHNA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4100 330 0 0 {name=MGAHNB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 4120 100 4140 100 {lab=VDD}
N 4140 100 4140 50 {lab=VDD}
N 4140 50 4120 50 {lab=VDD}
N 4120 70 4120 50 {lab=VDD}
N 4120 50 4120 0 {lab=VDD}
N 4240 100 4260 100 {lab=VDD}
N 4260 100 4260 50 {lab=VDD}
N 4260 50 4240 50 {lab=VDD}
N 4240 70 4240 50 {lab=VDD}
N 4240 50 4240 0 {lab=VDD}
N 4120 330 4140 330 {lab=VSS}
N 4140 330 4140 380 {lab=VSS}
N 4140 380 4120 380 {lab=VSS}
N 4120 360 4120 380 {lab=VSS}
N 4120 380 4120 760 {lab=VSS}
C {devices/lab_pin.sym} 4120 230 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 4120 130 4120 170 {lab=ah_p}
N 4120 170 4120 200 {lab=ah_p}
N 4120 170 4180 170 {lab=ah_p}
N 4180 170 4240 170 {lab=ah_p}
N 4240 170 4240 130 {lab=ah_p}
N 4120 260 4120 300 {lab=ah_p_mid}
C {devices/lab_wire.sym} 4120 260 0 0 {name=l47 sig_type=std_logic lab=ah_p_mid}
C {devices/lab_pin.sym} 4080 100 0 0 {name=l48 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 4200 100 0 0 {name=l49 sig_type=std_logic lab=HALF}
C {devices/lab_pin.sym} 4080 230 0 0 {name=l50 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 4080 330 0 0 {name=l51 sig_type=std_logic lab=HALF}
N 4180 170 4180 430 {lab=ah_p}
C {devices/lab_wire.sym} 4180 170 0 0 {name=l52 sig_type=std_logic lab=ah_p}
C {sky130_fd_pr/pfet_01v8.sym} 4380 100 0 0 {name=MHAHPB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4380 200 0 0 {name=MHAHPA L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4380 330 0 0 {name=MHAHNA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4500 330 0 0 {name=MHAHNB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 4400 100 4420 100 {lab=VDD}
N 4420 100 4420 50 {lab=VDD}
N 4420 50 4400 50 {lab=VDD}
N 4400 70 4400 50 {lab=VDD}
N 4400 50 4400 0 {lab=VDD}
C {devices/lab_pin.sym} 4400 200 0 1 {name=l53 sig_type=std_logic lab=VDD}
N 4400 330 4420 330 {lab=VSS}
N 4420 330 4420 380 {lab=VSS}
N 4420 380 4400 380 {lab=VSS}
N 4400 360 4400 380 {lab=VSS}
N 4400 380 4400 760 {lab=VSS}
N 4520 330 4540 330 {lab=VSS}
N 4540 330 4540 380 {lab=VSS}
N 4540 380 4520 380 {lab=VSS}
N 4520 360 4520 380 {lab=VSS}
N 4520 380 4520 760 {lab=VSS}
N 4400 130 4400 170 {lab=ah_n_mid}
C {devices/lab_wire.sym} 4400 130 0 0 {name=l54 sig_type=std_logic lab=ah_n_mid}
N 4400 230 4400 270 {lab=ah_n}
N 4400 270 4400 300 {lab=ah_n}
N 4400 270 4460 270 {lab=ah_n}
N 4460 270 4520 270 {lab=ah_n}
N 4520 270 4520 300 {lab=ah_n}
C {devices/lab_pin.sym} 4360 100 0 0 {name=l55 sig_type=std_logic lab=half_b}
C {devices/lab_pin.sym} 4360 200 0 0 {name=l56 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 4360 330 0 0 {name=l57 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 4480 330 0 0 {name=l58 sig_type=std_logic lab=half_b}
N 4460 270 4460 450 {lab=ah_n}
C {devices/lab_wire.sym} 4460 270 0 0 {name=l59 sig_type=std_logic lab=ah_n}
N 4180 430 3310 430 {lab=ah_p}
N 3310 430 3310 330 {lab=ah_p}
N 3310 330 3330 330 {lab=ah_p}
N 4460 450 3460 450 {lab=ah_n}
N 3460 450 3460 330 {lab=ah_n}
N 3460 330 3480 330 {lab=ah_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 530 0 1 {name=MK0A L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 530 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 530 0 0 {name=MK0B L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 530 0 1 {name=l102 sig_type=std_logic lab=VSS}
N 1720 530 1740 530 {lab=vcas}
N 1740 530 1760 530 {lab=vcas}
C {devices/lab_pin.sym} 1740 530 1 0 {name=l103 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2050 530 0 1 {name=MK1A L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2030 530 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2130 530 0 0 {name=MK1B L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2150 530 0 1 {name=l105 sig_type=std_logic lab=VSS}
N 2070 530 2090 530 {lab=vcas}
N 2090 530 2110 530 {lab=vcas}
C {devices/lab_pin.sym} 2090 530 1 0 {name=l106 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 530 0 1 {name=MK2A L=1 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 530 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 530 0 0 {name=MK2B L=1 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2500 530 0 1 {name=l108 sig_type=std_logic lab=VSS}
N 2420 530 2440 530 {lab=vcas}
N 2440 530 2460 530 {lab=vcas}
C {devices/lab_pin.sym} 2440 530 1 0 {name=l109 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2750 530 0 1 {name=MK3A L=1 W=1.68 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2730 530 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2830 530 0 0 {name=MK3B L=1 W=1.68 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2850 530 0 1 {name=l111 sig_type=std_logic lab=VSS}
N 2770 530 2790 530 {lab=vcas}
N 2790 530 2810 530 {lab=vcas}
C {devices/lab_pin.sym} 2790 530 1 0 {name=l112 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 530 0 1 {name=MK4A L=1 W=3.36 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3080 530 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3180 530 0 0 {name=MK4B L=1 W=3.36 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3200 530 0 1 {name=l114 sig_type=std_logic lab=VSS}
N 3120 530 3140 530 {lab=vcas}
N 3140 530 3160 530 {lab=vcas}
C {devices/lab_pin.sym} 3140 530 1 0 {name=l115 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3390 515 0 0 {name=MKHA L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3370 515 0 0 {name=l116 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 3410 515 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3650 500 0 0 {name=MKHB L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3630 500 0 0 {name=l118 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 3670 500 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4660 100 0 0 {name=MBC L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4640 100 0 0 {name=l120 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 4680 100 0 1 {name=l121 sig_type=std_logic lab=VDD}
N 4680 70 4680 0 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4660 300 0 0 {name=MBD L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4680 300 0 1 {name=l122 sig_type=std_logic lab=VSS}
N 4680 330 4680 760 {lab=VSS}
N 4680 130 4680 220 {lab=vcas}
N 4680 220 4680 270 {lab=vcas}
N 4640 300 4620 300 {lab=vcas}
N 4620 300 4620 220 {lab=vcas}
N 4620 220 4680 220 {lab=vcas}
C {devices/lab_wire.sym} 4680 220 0 1 {name=l99 sig_type=std_logic lab=vcas}
T {cascode bias, a copy of IB
into half the disc load W/L,
so vcas tracks TRIMP and TRIMN
and the unit drains sit near 0.3 V} 4600 400 0 0 0.25 0.25 {}
T {lvt cascodes, W/L 0.21 a unit half,
keep the long drain wires off TRIMP and TRIMN} 1600 780 0 0 0.25 0.25 {}
