v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 1230 -700 0 1 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -100 900 0 1 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -200 0 0 0 {name=p_IN lab=IN}
C {devices/opin.sym} 2700 400 0 0 {name=p_OUT lab=OUT}
C {devices/ipin.sym} 1960 -400 0 1 {name=p_VREF lab=VREF}
C {devices/ipin.sym} 1200 -560 0 0 {name=p_IB lab=IB}
C {devices/ipin.sym} 100 1110 0 0 {name=p_TP0 lab=TP0}
C {devices/ipin.sym} 450 1110 0 0 {name=p_TP1 lab=TP1}
C {devices/ipin.sym} 800 1110 0 0 {name=p_TP2 lab=TP2}
T {Despik CR-RC shaper} -200 -1100 0 0 0.6 0.6 {}
N 1230 -700 2400 -700 {}
N -100 900 2500 900 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -640 0 0 {name=MB L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1320 -670 1320 -700 {}
N 1320 -640 1350 -640 {}
N 1350 -640 1350 -700 {}
N 1200 -560 1250 -560 {}
N 1280 -640 1250 -640 {}
N 1250 -640 1250 -560 {}
N 1320 -610 1320 -560 {}
N 1250 -560 1320 -560 {}
N 1320 -560 1390 -560 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1420 -560 1 0 {name=RBF L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 -580 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -610 2 0 {name=CBF model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 1520 -640 1520 -700 {}
N 1450 -560 1520 -560 {}
N 1520 -560 1650 -560 {}
N 1520 -580 1520 -560 {}
T {reference diode 10 uA, L = 2 as in its mirrors
gate line 200 kOhm into 1 pF: 0.8 MHz pole,
settles in 1 us} 700 -660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -640 0 0 {name=MT L=2 W=48 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
N 1720 -670 1720 -700 {}
N 1720 -640 1750 -640 {}
N 1750 -640 1750 -700 {}
N 1650 -560 1650 -640 {}
N 1650 -640 1680 -640 {}
T {tail 6x} 1770 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -640 0 0 {name=M8 L=2 W=72 nf=9 mult=1 model=pfet_01v8 spiceprefix=X}
N 2320 -670 2320 -700 {}
N 2320 -640 2350 -640 {}
N 2350 -640 2350 -700 {}
N 1650 -560 2250 -560 {}
N 2250 -560 2250 -640 {}
N 2250 -640 2280 -640 {}
T {9x} 2370 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -400 0 0 {name=M1 L=0.5 W=160 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 -400 0 1 {name=M2 L=0.5 W=160 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1620 -430 1620 -500 {}
N 1620 -500 1720 -500 {}
N 1820 -430 1820 -500 {}
N 1820 -500 1720 -500 {}
N 1720 -610 1720 -500 {}
N 1620 -400 1660 -400 {}
N 1660 -400 1660 -500 {}
N 1820 -400 1780 -400 {}
N 1780 -400 1780 -500 {}
N 1860 -400 1960 -400 {}
T {lvt pair, n-well on the tail
wide, near weak inversion,
for gm against the mirror} 1500 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 820 0 1 {name=M3 L=2 W=24 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 820 0 0 {name=M4 L=2 W=24 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
N 1620 -370 1620 790 {}
N 1820 -370 1820 790 {}
N 1660 820 1720 820 {}
N 1780 820 1720 820 {}
N 1620 740 1720 740 {}
N 1720 740 1720 820 {}
N 1620 850 1620 900 {}
N 1820 850 1820 900 {}
N 1620 820 1590 820 {}
N 1590 820 1590 900 {}
N 1820 820 1850 820 {}
N 1850 820 1850 900 {}
T {long, wide mirror: 1/4 the flicker
of L = 1; W/L 12 keeps its Vgs low
and the pair in saturation at ff_hot} 1400 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 820 0 0 {name=M7 L=1 W=36 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
N 1820 300 2200 300 {}
N 2200 300 2200 820 {}
N 2200 820 2280 820 {}
N 2320 850 2320 900 {}
N 2320 820 2350 820 {}
N 2350 820 2350 900 {}
N 2320 -610 2320 790 {}
T {W/L 3x the mirror's
at 3x its current:
offset under 5 mV} 2020 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1950 100 1 0 {name=RZ L=0.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1950 80 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 100 3 0 {name=CC model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
N 1820 100 1920 100 {}
N 1980 100 2070 100 {}
N 2130 100 2320 100 {}
T {1.17 pF: loop crossover near 25 MHz,
which band-limits the op-amp's noise} 1860 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 820 0 0 {name=CL model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 2320 500 2450 500 {}
N 2450 500 2450 790 {}
N 2450 850 2450 900 {}
T {0.8 pF: kT/C of SH above
the loop crossover} 2480 600 0 0 0.25 0.25 {}
N 2320 400 2700 400 {}
N -200 0 0 0 {}
N 0 0 0 -260 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -200 0 0 {name=C2A model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 100 -230 100 -260 {}
N 100 -170 100 -140 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 -200 0 0 {name=C2B model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 180 -230 180 -260 {}
N 180 -170 180 -140 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -200 0 0 {name=C2C model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 260 -230 260 -260 {}
N 260 -170 260 -140 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -200 0 0 {name=C2D model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 340 -230 340 -260 {}
N 340 -170 340 -140 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -200 0 0 {name=C2E model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 420 -230 420 -260 {}
N 420 -170 420 -140 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -200 0 0 {name=C2F model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 500 -230 500 -260 {}
N 500 -170 500 -140 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -200 0 0 {name=C2G model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 580 -230 580 -260 {}
N 580 -170 580 -140 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -200 0 0 {name=C2H model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 660 -230 660 -260 {}
N 660 -170 660 -140 {}
N 0 -260 660 -260 {}
N 100 -140 730 -140 {}
T {C2: eight copies of Cf's 5x5 unit, 424 fF} 100 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 -140 1 0 {name=R3 L=42.88 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 -160 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 -140 1 0 {name=R3S0 L=4.853 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 860 -220 1 0 {name=MS30 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
N 790 -140 830 -140 {}
N 830 -200 830 -140 {}
N 890 -200 890 -140 {}
N 860 -200 860 -160 {}
C {devices/lab_pin.sym} 860 -160 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 -240 0 0 {name=l5 sig_type=std_logic lab=tpn0}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 -140 1 0 {name=R3S1 L=10.672 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 960 -220 1 0 {name=MS31 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
N 890 -140 930 -140 {}
N 930 -200 930 -140 {}
N 990 -200 990 -140 {}
N 960 -200 960 -160 {}
C {devices/lab_pin.sym} 960 -160 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 -240 0 0 {name=l7 sig_type=std_logic lab=tpn1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 -140 1 0 {name=R3S2 L=22.312 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -220 1 0 {name=MS32 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
N 990 -140 1030 -140 {}
N 1030 -200 1030 -140 {}
N 1090 -200 1090 -140 {}
N 1060 -200 1060 -160 {}
C {devices/lab_pin.sym} 1060 -160 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 -240 0 0 {name=l9 sig_type=std_logic lab=tpn2}
N 1090 -140 1150 -140 {}
T {R3a 43.6 kOhm + 5.8, 11.6, 23.2 kOhm segments,
shorted while their bit is low; sized from
the kit's .op (heads)} 700 -420 0 0 0.25 0.25 {}
N 0 0 0 60 {}
N 0 60 660 60 {}
N 100 60 100 90 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 120 0 0 {name=R2A1 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 200 0 0 {name=R2A2 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 100 150 100 170 {}
N 80 120 80 200 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 280 0 0 {name=R2A3 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 100 230 100 250 {}
N 80 200 80 280 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 360 0 0 {name=R2A4 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 100 310 100 330 {}
N 80 280 80 360 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 440 0 0 {name=R2A5 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 100 390 100 410 {}
N 80 360 80 440 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 520 0 0 {name=R2A6 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 100 470 100 490 {}
N 80 440 80 520 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 600 0 0 {name=R2A7 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 100 550 100 570 {}
N 80 520 80 600 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 680 0 0 {name=R2A8 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 100 630 100 650 {}
N 80 600 80 680 {}
N 100 710 100 760 {}
N 80 680 80 900 {}
N 180 60 180 90 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 180 120 0 0 {name=R2B1 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 180 200 0 0 {name=R2B2 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 180 150 180 170 {}
N 160 120 160 200 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 180 280 0 0 {name=R2B3 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 180 230 180 250 {}
N 160 200 160 280 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 180 360 0 0 {name=R2B4 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 180 310 180 330 {}
N 160 280 160 360 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 180 440 0 0 {name=R2B5 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 180 390 180 410 {}
N 160 360 160 440 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 180 520 0 0 {name=R2B6 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 180 470 180 490 {}
N 160 440 160 520 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 180 600 0 0 {name=R2B7 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 180 550 180 570 {}
N 160 520 160 600 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 180 680 0 0 {name=R2B8 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 180 630 180 650 {}
N 160 600 160 680 {}
N 180 710 180 760 {}
N 160 680 160 900 {}
N 260 60 260 90 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 120 0 0 {name=R2C1 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 200 0 0 {name=R2C2 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 260 150 260 170 {}
N 240 120 240 200 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 280 0 0 {name=R2C3 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 260 230 260 250 {}
N 240 200 240 280 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 360 0 0 {name=R2C4 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 260 310 260 330 {}
N 240 280 240 360 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 440 0 0 {name=R2C5 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 260 390 260 410 {}
N 240 360 240 440 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 520 0 0 {name=R2C6 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 260 470 260 490 {}
N 240 440 240 520 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 600 0 0 {name=R2C7 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 260 550 260 570 {}
N 240 520 240 600 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 680 0 0 {name=R2C8 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 260 630 260 650 {}
N 240 600 240 680 {}
N 260 710 260 760 {}
N 240 680 240 900 {}
N 340 60 340 90 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 340 120 0 0 {name=R2D1 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 340 200 0 0 {name=R2D2 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 340 150 340 170 {}
N 320 120 320 200 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 340 280 0 0 {name=R2D3 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 340 230 340 250 {}
N 320 200 320 280 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 340 360 0 0 {name=R2D4 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 340 310 340 330 {}
N 320 280 320 360 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 340 440 0 0 {name=R2D5 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 340 390 340 410 {}
N 320 360 320 440 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 340 520 0 0 {name=R2D6 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 340 470 340 490 {}
N 320 440 320 520 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 340 600 0 0 {name=R2D7 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 340 550 340 570 {}
N 320 520 320 600 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 340 680 0 0 {name=R2D8 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 340 630 340 650 {}
N 320 600 320 680 {}
N 340 710 340 760 {}
N 320 680 320 900 {}
N 420 60 420 90 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 120 0 0 {name=R2E1 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 200 0 0 {name=R2E2 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 420 150 420 170 {}
N 400 120 400 200 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 280 0 0 {name=R2E3 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 420 230 420 250 {}
N 400 200 400 280 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 360 0 0 {name=R2E4 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 420 310 420 330 {}
N 400 280 400 360 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 440 0 0 {name=R2E5 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 420 390 420 410 {}
N 400 360 400 440 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 520 0 0 {name=R2E6 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 420 470 420 490 {}
N 400 440 400 520 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 600 0 0 {name=R2E7 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 420 550 420 570 {}
N 400 520 400 600 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 680 0 0 {name=R2E8 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 420 630 420 650 {}
N 400 600 400 680 {}
N 420 710 420 760 {}
N 400 680 400 900 {}
N 500 60 500 90 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 120 0 0 {name=R2F1 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 200 0 0 {name=R2F2 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 500 150 500 170 {}
N 480 120 480 200 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 280 0 0 {name=R2F3 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 500 230 500 250 {}
N 480 200 480 280 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 360 0 0 {name=R2F4 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 500 310 500 330 {}
N 480 280 480 360 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 440 0 0 {name=R2F5 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 500 390 500 410 {}
N 480 360 480 440 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 520 0 0 {name=R2F6 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 500 470 500 490 {}
N 480 440 480 520 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 600 0 0 {name=R2F7 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 500 550 500 570 {}
N 480 520 480 600 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 680 0 0 {name=R2F8 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 500 630 500 650 {}
N 480 600 480 680 {}
N 500 710 500 760 {}
N 480 680 480 900 {}
N 580 60 580 90 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 120 0 0 {name=R2G1 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 200 0 0 {name=R2G2 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 580 150 580 170 {}
N 560 120 560 200 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 280 0 0 {name=R2G3 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 580 230 580 250 {}
N 560 200 560 280 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 360 0 0 {name=R2G4 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 580 310 580 330 {}
N 560 280 560 360 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 440 0 0 {name=R2G5 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 580 390 580 410 {}
N 560 360 560 440 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 520 0 0 {name=R2G6 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 580 470 580 490 {}
N 560 440 560 520 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 600 0 0 {name=R2G7 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 580 550 580 570 {}
N 560 520 560 600 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 680 0 0 {name=R2G8 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 580 630 580 650 {}
N 560 600 560 680 {}
N 580 710 580 760 {}
N 560 680 560 900 {}
N 660 60 660 90 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 660 120 0 0 {name=R2H1 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 660 200 0 0 {name=R2H2 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 660 150 660 170 {}
N 640 120 640 200 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 660 280 0 0 {name=R2H3 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 660 230 660 250 {}
N 640 200 640 280 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 660 360 0 0 {name=R2H4 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 660 310 660 330 {}
N 640 280 640 360 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 660 440 0 0 {name=R2H5 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 660 390 660 410 {}
N 640 360 640 440 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 660 520 0 0 {name=R2H6 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 660 470 660 490 {}
N 640 440 640 520 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 660 600 0 0 {name=R2H7 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 660 550 660 570 {}
N 640 520 640 600 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 660 680 0 0 {name=R2H8 L=355 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 660 630 660 650 {}
N 640 600 640 680 {}
N 660 710 660 760 {}
N 640 680 640 900 {}
N 100 760 1150 760 {}
T {R2a: eight copies
of Rf's string,
8 x 2.62 MOhm each,
2.62 MOhm in all;
same unit and
segment count as Rf,
4.7 % longer for the
tail (pulse testbench)} -150 160 0 0 0.25 0.25 {}
N 1150 760 1150 -140 {}
N 1150 -140 1150 -400 {}
N 1150 -400 1580 -400 {}
N 1150 -400 1150 -1000 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -1000 1 0 {name=R7 L=139.347 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -1020 0 0 {name=l10 sig_type=std_logic lab=VSS}
N 1150 -1000 1270 -1000 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -1000 1 0 {name=R7S0 L=17.660 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1080 1 0 {name=MS70 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 1330 -1000 1470 -1000 {}
N 1470 -1060 1470 -1000 {}
N 1530 -1060 1530 -1000 {}
N 1500 -1060 1500 -1020 {}
C {devices/lab_pin.sym} 1500 -1020 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 -1100 0 0 {name=l12 sig_type=std_logic lab=tpn0}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 -1000 1 0 {name=R7S1 L=36.280 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -1080 1 0 {name=MS71 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 1530 -1000 1670 -1000 {}
N 1670 -1060 1670 -1000 {}
N 1730 -1060 1730 -1000 {}
N 1700 -1060 1700 -1020 {}
C {devices/lab_pin.sym} 1700 -1020 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -1100 0 0 {name=l14 sig_type=std_logic lab=tpn1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -1000 1 0 {name=R7S2 L=73.529 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1080 1 0 {name=MS72 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 1730 -1000 1870 -1000 {}
N 1870 -1060 1870 -1000 {}
N 1930 -1060 1930 -1000 {}
N 1900 -1060 1900 -1020 {}
C {devices/lab_pin.sym} 1900 -1020 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 -1100 0 0 {name=l16 sig_type=std_logic lab=tpn2}
N 1930 -1000 2600 -1000 {}
N 2600 -1000 2600 400 {}
T {R7 139.6 kOhm + 18.5, 37.1, 74.1 kOhm segments, 3.2 R3a:
G_sh sized on the transistor peak, 22 to 27 % under (Q/Cf) G_sh/e,
to hold 15 mV/fC with slow transistors, high passives, 85 C, 1.71 V} 1980 -1095 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 -920 3 0 {name=C7A model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 2220 -920 2200 -920 {}
N 2280 -920 2300 -920 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 -860 3 0 {name=C7B model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 2220 -860 2200 -860 {}
N 2280 -860 2300 -860 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 -800 3 0 {name=C7C model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 2220 -800 2200 -800 {}
N 2280 -800 2300 -800 {}
N 2200 -920 2200 -800 {}
N 2300 -920 2300 -800 {}
N 1150 -860 2200 -860 {}
N 2300 -860 2600 -860 {}
T {C7: three Cf units, 159 fF} 2330 -960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1050 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1170 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1020 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1050 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 220 1080 220 1140 {}
N 180 1050 180 1170 {}
N 100 1110 180 1110 {}
N 220 1110 320 1110 {}
C {devices/lab_pin.sym} 320 1110 0 1 {name=l21 sig_type=std_logic lab=tpn0}
C {sky130_fd_pr/pfet_01v8.sym} 550 1050 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 550 1170 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 1020 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 570 1050 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 570 1200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 1170 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 570 1080 570 1140 {}
N 530 1050 530 1170 {}
N 450 1110 530 1110 {}
N 570 1110 670 1110 {}
C {devices/lab_pin.sym} 670 1110 0 1 {name=l26 sig_type=std_logic lab=tpn1}
C {sky130_fd_pr/pfet_01v8.sym} 900 1050 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 1170 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1020 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1050 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 920 1080 920 1140 {}
N 880 1050 880 1170 {}
N 800 1110 880 1110 {}
N 920 1110 1020 1110 {}
C {devices/lab_pin.sym} 1020 1110 0 1 {name=l31 sig_type=std_logic lab=tpn2}
T {peaking code complements; tp[2:0] scales R3a and R7 together by 0.70 to 1.35} 100 960 0 0 0.25 0.25 {}
C {devices/capa.sym} 1690 -440 0 0 {name=Cw_tail value=3f m=1}
N 1690 -500 1690 -470 {}
C {devices/lab_pin.sym} 1690 -410 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1560 660 0 0 {name=Cw_d1 value=2f m=1}
N 1620 600 1560 600 {}
N 1560 600 1560 630 {}
C {devices/lab_pin.sym} 1560 690 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1880 660 0 0 {name=Cw_x1 value=3f m=1}
N 1820 600 1880 600 {}
N 1880 600 1880 630 {}
C {devices/lab_pin.sym} 1880 690 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2020 160 0 0 {name=Cw_cz value=2f m=1}
N 2020 100 2020 130 {}
C {devices/lab_pin.sym} 2020 190 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1090 560 0 0 {name=Cw_vn value=5f m=1}
N 1150 500 1090 500 {}
N 1090 500 1090 530 {}
C {devices/lab_pin.sym} 1090 590 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 700 -80 0 0 {name=Cw_c2b value=2f m=1}
N 700 -140 700 -110 {}
C {devices/lab_pin.sym} 700 -50 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1580 -500 0 0 {name=Cw_pg value=3f m=1}
N 1580 -560 1580 -530 {}
C {devices/lab_pin.sym} 1580 -470 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 810 -80 0 0 {name=Cw_r3a value=1f m=1}
N 810 -140 810 -110 {}
C {devices/lab_pin.sym} 810 -50 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 910 -80 0 0 {name=Cw_r3b value=1f m=1}
N 910 -140 910 -110 {}
C {devices/lab_pin.sym} 910 -50 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1010 -80 0 0 {name=Cw_r3c value=1f m=1}
N 1010 -140 1010 -110 {}
C {devices/lab_pin.sym} 1010 -50 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1380 -940 0 0 {name=Cw_r7a value=1f m=1}
N 1380 -1000 1380 -970 {}
C {devices/lab_pin.sym} 1380 -910 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1590 -940 0 0 {name=Cw_r7b value=1f m=1}
N 1590 -1000 1590 -970 {}
C {devices/lab_pin.sym} 1590 -910 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1790 -940 0 0 {name=Cw_r7c value=1f m=1}
N 1790 -1000 1790 -970 {}
C {devices/lab_pin.sym} 1790 -910 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 320 1170 0 0 {name=Cw_tpn0 value=2f m=1}
N 320 1110 320 1140 {}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 670 1170 0 0 {name=Cw_tpn1 value=2f m=1}
N 670 1110 670 1140 {}
C {devices/lab_pin.sym} 670 1200 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1020 1170 0 0 {name=Cw_tpn2 value=2f m=1}
N 1020 1110 1020 1140 {}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l48 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l49 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1620 740 0 1 {name=l50 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1150 -400 0 1 {name=l51 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1650 -560 0 0 {name=l52 sig_type=std_logic lab=pg}
