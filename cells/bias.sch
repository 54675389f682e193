v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -20 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -20 800 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} 1470 420 0 0 {name=p16 lab=IB_CSA}
C {devices/opin.sym} 1970 420 0 0 {name=p19 lab=IB_SH}
C {devices/opin.sym} 2470 420 0 0 {name=p22 lab=IB_DISC}
C {devices/opin.sym} 2860 420 0 0 {name=p25 lab=IB_DAC}
N -20 0 3000 0 {lab=VDD}
N -20 800 3000 800 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=S2 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=S3 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 100 0 0 {name=S1 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 120 100 140 100 {lab=VDD}
N 140 100 140 50 {lab=VDD}
N 140 50 120 50 {lab=VDD}
N 120 70 120 50 {lab=VDD}
N 120 50 120 0 {lab=VDD}
N 260 100 280 100 {lab=VDD}
N 280 100 280 50 {lab=VDD}
N 280 50 260 50 {lab=VDD}
N 260 70 260 50 {lab=VDD}
N 260 50 260 0 {lab=VDD}
C {devices/lab_pin.sym} 120 300 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 120 130 120 200 {lab=start}
N 120 200 120 270 {lab=start}
N 120 200 200 200 {lab=start}
N 200 200 200 100 {lab=start}
N 200 100 220 100 {lab=start}
C {devices/lab_wire.sym} 120 200 0 0 {name=l4 sig_type=std_logic lab=start}
N 80 100 60 100 {lab=gp}
N 60 100 60 300 {lab=gp}
N 60 300 80 300 {lab=gp}
N 60 100 60 40 {lab=gp}
N 60 40 530 40 {lab=gp}
N 260 130 260 250 {lab=gn}
N 260 250 260 360 {lab=gn}
N 120 330 120 360 {lab=gn}
N 120 360 260 360 {lab=gn}
T {While the core is dead, XS3 sees the whole supply and holds
start at gn, so XS1 drives gn up. Once current flows, XS2 lifts
start to VDD and gp - gn falls below a threshold, so no start-up
current is left. No latch, as a latch can power up set on a slow ramp.} -20 470 0 0 0.22 0.22 {}
T {XS1 strong for a fast start
XS2 a copy of the core PMOS
XS3 long and narrow, pA leakage hot} -20 610 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 100 0 1 {name=P1 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=P2 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 440 100 420 100 {lab=VDD}
N 420 100 420 50 {lab=VDD}
N 420 50 440 50 {lab=VDD}
N 440 70 440 50 {lab=VDD}
N 440 50 440 0 {lab=VDD}
N 620 100 640 100 {lab=VDD}
N 640 100 640 50 {lab=VDD}
N 640 50 620 50 {lab=VDD}
N 620 70 620 50 {lab=VDD}
N 620 50 620 0 {lab=VDD}
N 480 100 530 100 {lab=gp}
N 530 100 580 100 {lab=gp}
N 530 40 530 100 {lab=gp}
N 620 130 620 160 {lab=gp}
N 620 160 620 330 {lab=gp}
N 620 330 620 370 {lab=gp}
N 620 160 530 160 {lab=gp}
N 530 160 530 100 {lab=gp}
C {devices/lab_wire.sym} 530 40 0 0 {name=l5 sig_type=std_logic lab=gp}
T {L = 2 for supply rejection} 420 -40 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 1 {name=N1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 440 400 420 400 {lab=VSS}
N 420 400 420 450 {lab=VSS}
N 420 450 440 450 {lab=VSS}
N 440 430 440 450 {lab=VSS}
N 440 450 440 800 {lab=VSS}
N 440 130 440 250 {lab=gn}
N 440 250 440 340 {lab=gn}
N 440 340 440 370 {lab=gn}
N 260 250 440 250 {lab=gn}
N 480 400 500 400 {lab=gn}
N 500 400 500 340 {lab=gn}
N 500 340 440 340 {lab=gn}
C {devices/lab_wire.sym} 440 250 0 0 {name=l6 sig_type=std_logic lab=gn}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=N2a L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 400 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 620 430 620 470 {lab=rs}
N 580 440 580 400 {lab=gn}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=N2b L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 400 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 740 330 740 370 {lab=gp}
N 740 430 740 470 {lab=rs}
N 700 440 700 400 {lab=gn}
C {sky130_fd_pr/nfet_01v8.sym} 840 400 0 0 {name=N2c L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 400 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 860 330 860 370 {lab=gp}
N 860 430 860 470 {lab=rs}
N 820 440 820 400 {lab=gn}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=N2d L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 400 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 980 330 980 370 {lab=gp}
N 980 430 980 470 {lab=rs}
N 940 440 940 400 {lab=gn}
N 620 330 740 330 {lab=gp}
N 740 330 860 330 {lab=gp}
N 860 330 980 330 {lab=gp}
N 620 470 740 470 {lab=rs}
N 740 470 800 470 {lab=rs}
N 800 470 860 470 {lab=rs}
N 860 470 980 470 {lab=rs}
N 500 400 500 440 {lab=gn}
N 500 440 580 440 {lab=gn}
N 580 440 700 440 {lab=gn}
N 700 440 820 440 {lab=gn}
N 820 440 940 440 {lab=gn}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 560 0 0 {name=R1 L=23.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 560 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 800 470 800 530 {lab=rs}
N 800 590 800 800 {lab=VSS}
C {devices/lab_wire.sym} 800 470 0 0 {name=l12 sig_type=std_logic lab=rs}
T {R_bias about 27 kOhm
2.5 uA a side at tt} 900 600 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=P3 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=N3 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1120 100 1140 100 {lab=VDD}
N 1140 100 1140 50 {lab=VDD}
N 1140 50 1120 50 {lab=VDD}
N 1120 70 1120 50 {lab=VDD}
N 1120 50 1120 0 {lab=VDD}
N 1120 400 1140 400 {lab=VSS}
N 1140 400 1140 450 {lab=VSS}
N 1140 450 1120 450 {lab=VSS}
N 1120 430 1120 450 {lab=VSS}
N 1120 450 1120 800 {lab=VSS}
N 530 40 1060 40 {lab=gp}
N 1060 40 1060 100 {lab=gp}
N 1060 100 1080 100 {lab=gp}
N 1120 130 1120 250 {lab=cn}
N 1120 250 1120 340 {lab=cn}
N 1120 340 1120 370 {lab=cn}
N 1080 400 1060 400 {lab=cn}
N 1060 400 1060 340 {lab=cn}
N 1060 340 1120 340 {lab=cn}
N 1120 250 1200 250 {lab=cn}
N 1200 250 1200 480 {lab=cn}
C {devices/lab_wire.sym} 1120 250 0 0 {name=l13 sig_type=std_logic lab=cn}
T {cascode gate
2.5 uA into a 1/8 diode} 1140 170 0 0 0.22 0.22 {}
N 500 440 500 760 {lab=gn}
C {sky130_fd_pr/nfet_01v8.sym} 1300 720 0 0 {name=O1a L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1320 720 1340 720 {lab=VSS}
N 1340 720 1340 770 {lab=VSS}
N 1340 770 1320 770 {lab=VSS}
N 1320 750 1320 770 {lab=VSS}
N 1320 770 1320 800 {lab=VSS}
N 1320 690 1320 640 {lab=m1}
N 1280 760 1280 720 {lab=gn}
C {sky130_fd_pr/nfet_01v8.sym} 1400 720 0 0 {name=O1b L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1420 720 1440 720 {lab=VSS}
N 1440 720 1440 770 {lab=VSS}
N 1440 770 1420 770 {lab=VSS}
N 1420 750 1420 770 {lab=VSS}
N 1420 770 1420 800 {lab=VSS}
N 1420 690 1420 640 {lab=m1}
N 1380 760 1380 720 {lab=gn}
C {sky130_fd_pr/nfet_01v8.sym} 1500 720 0 0 {name=O1c L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1520 720 1540 720 {lab=VSS}
N 1540 720 1540 770 {lab=VSS}
N 1540 770 1520 770 {lab=VSS}
N 1520 750 1520 770 {lab=VSS}
N 1520 770 1520 800 {lab=VSS}
N 1520 690 1520 640 {lab=m1}
N 1480 760 1480 720 {lab=gn}
C {sky130_fd_pr/nfet_01v8.sym} 1600 720 0 0 {name=O1d L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1620 720 1640 720 {lab=VSS}
N 1640 720 1640 770 {lab=VSS}
N 1640 770 1620 770 {lab=VSS}
N 1620 750 1620 770 {lab=VSS}
N 1620 770 1620 800 {lab=VSS}
N 1620 690 1620 640 {lab=m1}
N 1580 760 1580 720 {lab=gn}
C {sky130_fd_pr/nfet_01v8.sym} 1450 560 0 0 {name=C1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 560 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 1320 640 1420 640 {lab=m1}
N 1420 640 1470 640 {lab=m1}
N 1470 640 1520 640 {lab=m1}
N 1520 640 1620 640 {lab=m1}
N 1470 590 1470 640 {lab=m1}
C {devices/lab_wire.sym} 1470 640 0 0 {name=l15 sig_type=std_logic lab=m1}
N 1430 480 1430 560 {lab=cn}
N 1470 530 1470 420 {lab=IB_CSA}
T {4 units, 10 uA} 1300 830 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 720 0 0 {name=O2a L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1820 720 1840 720 {lab=VSS}
N 1840 720 1840 770 {lab=VSS}
N 1840 770 1820 770 {lab=VSS}
N 1820 750 1820 770 {lab=VSS}
N 1820 770 1820 800 {lab=VSS}
N 1820 690 1820 640 {lab=m2}
N 1780 760 1780 720 {lab=gn}
C {sky130_fd_pr/nfet_01v8.sym} 1900 720 0 0 {name=O2b L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1920 720 1940 720 {lab=VSS}
N 1940 720 1940 770 {lab=VSS}
N 1940 770 1920 770 {lab=VSS}
N 1920 750 1920 770 {lab=VSS}
N 1920 770 1920 800 {lab=VSS}
N 1920 690 1920 640 {lab=m2}
N 1880 760 1880 720 {lab=gn}
C {sky130_fd_pr/nfet_01v8.sym} 2000 720 0 0 {name=O2c L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2020 720 2040 720 {lab=VSS}
N 2040 720 2040 770 {lab=VSS}
N 2040 770 2020 770 {lab=VSS}
N 2020 750 2020 770 {lab=VSS}
N 2020 770 2020 800 {lab=VSS}
N 2020 690 2020 640 {lab=m2}
N 1980 760 1980 720 {lab=gn}
C {sky130_fd_pr/nfet_01v8.sym} 2100 720 0 0 {name=O2d L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2120 720 2140 720 {lab=VSS}
N 2140 720 2140 770 {lab=VSS}
N 2140 770 2120 770 {lab=VSS}
N 2120 750 2120 770 {lab=VSS}
N 2120 770 2120 800 {lab=VSS}
N 2120 690 2120 640 {lab=m2}
N 2080 760 2080 720 {lab=gn}
C {sky130_fd_pr/nfet_01v8.sym} 1950 560 0 0 {name=C2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 560 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 1820 640 1920 640 {lab=m2}
N 1920 640 1970 640 {lab=m2}
N 1970 640 2020 640 {lab=m2}
N 2020 640 2120 640 {lab=m2}
N 1970 590 1970 640 {lab=m2}
C {devices/lab_wire.sym} 1970 640 0 0 {name=l18 sig_type=std_logic lab=m2}
N 1930 480 1930 560 {lab=cn}
N 1970 530 1970 420 {lab=IB_SH}
T {4 units, 10 uA} 1800 830 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 720 0 0 {name=O3a L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2320 720 2340 720 {lab=VSS}
N 2340 720 2340 770 {lab=VSS}
N 2340 770 2320 770 {lab=VSS}
N 2320 750 2320 770 {lab=VSS}
N 2320 770 2320 800 {lab=VSS}
N 2320 690 2320 640 {lab=m3}
N 2280 760 2280 720 {lab=gn}
C {sky130_fd_pr/nfet_01v8.sym} 2400 720 0 0 {name=O3b L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2420 720 2440 720 {lab=VSS}
N 2440 720 2440 770 {lab=VSS}
N 2440 770 2420 770 {lab=VSS}
N 2420 750 2420 770 {lab=VSS}
N 2420 770 2420 800 {lab=VSS}
N 2420 690 2420 640 {lab=m3}
N 2380 760 2380 720 {lab=gn}
C {sky130_fd_pr/nfet_01v8.sym} 2500 720 0 0 {name=O3c L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2520 720 2540 720 {lab=VSS}
N 2540 720 2540 770 {lab=VSS}
N 2540 770 2520 770 {lab=VSS}
N 2520 750 2520 770 {lab=VSS}
N 2520 770 2520 800 {lab=VSS}
N 2520 690 2520 640 {lab=m3}
N 2480 760 2480 720 {lab=gn}
C {sky130_fd_pr/nfet_01v8.sym} 2600 720 0 0 {name=O3d L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2620 720 2640 720 {lab=VSS}
N 2640 720 2640 770 {lab=VSS}
N 2640 770 2620 770 {lab=VSS}
N 2620 750 2620 770 {lab=VSS}
N 2620 770 2620 800 {lab=VSS}
N 2620 690 2620 640 {lab=m3}
N 2580 760 2580 720 {lab=gn}
C {sky130_fd_pr/nfet_01v8.sym} 2450 560 0 0 {name=C3 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2470 560 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 2320 640 2420 640 {lab=m3}
N 2420 640 2470 640 {lab=m3}
N 2470 640 2520 640 {lab=m3}
N 2520 640 2620 640 {lab=m3}
N 2470 590 2470 640 {lab=m3}
C {devices/lab_wire.sym} 2470 640 0 0 {name=l21 sig_type=std_logic lab=m3}
N 2430 480 2430 560 {lab=cn}
N 2470 530 2470 420 {lab=IB_DISC}
T {4 units, 10 uA} 2300 830 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 720 0 0 {name=O4a L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2820 720 2840 720 {lab=VSS}
N 2840 720 2840 770 {lab=VSS}
N 2840 770 2820 770 {lab=VSS}
N 2820 750 2820 770 {lab=VSS}
N 2820 770 2820 800 {lab=VSS}
N 2820 690 2820 640 {lab=m4}
N 2780 760 2780 720 {lab=gn}
C {sky130_fd_pr/nfet_01v8.sym} 2900 720 0 0 {name=O4b L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2920 720 2940 720 {lab=VSS}
N 2940 720 2940 770 {lab=VSS}
N 2940 770 2920 770 {lab=VSS}
N 2920 750 2920 770 {lab=VSS}
N 2920 770 2920 800 {lab=VSS}
N 2920 690 2920 640 {lab=m4}
N 2880 760 2880 720 {lab=gn}
C {sky130_fd_pr/nfet_01v8.sym} 2840 560 0 0 {name=C4 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 560 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 2820 640 2860 640 {lab=m4}
N 2860 640 2920 640 {lab=m4}
N 2860 590 2860 640 {lab=m4}
C {devices/lab_wire.sym} 2860 640 0 0 {name=l24 sig_type=std_logic lab=m4}
N 2820 480 2820 560 {lab=cn}
N 2860 530 2860 420 {lab=IB_DAC}
T {2 units, 5 uA} 2800 830 0 0 0.22 0.22 {}
N 500 760 1280 760 {lab=gn}
N 1280 760 1380 760 {lab=gn}
N 1380 760 1480 760 {lab=gn}
N 1480 760 1580 760 {lab=gn}
N 1580 760 1780 760 {lab=gn}
N 1780 760 1880 760 {lab=gn}
N 1880 760 1980 760 {lab=gn}
N 1980 760 2080 760 {lab=gn}
N 2080 760 2280 760 {lab=gn}
N 2280 760 2380 760 {lab=gn}
N 2380 760 2480 760 {lab=gn}
N 2480 760 2580 760 {lab=gn}
N 2580 760 2780 760 {lab=gn}
N 2780 760 2880 760 {lab=gn}
N 1200 480 1430 480 {lab=cn}
N 1430 480 1930 480 {lab=cn}
N 1930 480 2430 480 {lab=cn}
N 2430 480 2820 480 {lab=cn}
T {cascodes wide for a small Vdsat at 0.6 V out, XC4 half width at half current} 1300 360 0 0 0.22 0.22 {}
C {devices/capa.sym} 60 1000 0 0 {name=Cw_gn value=2f m=1}
C {devices/lab_pin.sym} 60 970 0 1 {name=l26 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 60 1030 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 210 1000 0 0 {name=Cw_gp value=2f m=1}
C {devices/lab_pin.sym} 210 970 0 1 {name=l28 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 210 1030 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 360 1000 0 0 {name=Cw_rs value=2f m=1}
C {devices/lab_pin.sym} 360 970 0 1 {name=l30 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 360 1030 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 510 1000 0 0 {name=Cw_cn value=2f m=1}
C {devices/lab_pin.sym} 510 970 0 1 {name=l32 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 510 1030 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 660 1000 0 0 {name=Cw_m1 value=2f m=1}
C {devices/lab_pin.sym} 660 970 0 1 {name=l34 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 660 1030 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 810 1000 0 0 {name=Cw_m2 value=2f m=1}
C {devices/lab_pin.sym} 810 970 0 1 {name=l36 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 810 1030 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 960 1000 0 0 {name=Cw_m3 value=2f m=1}
C {devices/lab_pin.sym} 960 970 0 1 {name=l38 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 960 1030 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1110 1000 0 0 {name=Cw_m4 value=2f m=1}
C {devices/lab_pin.sym} 1110 970 0 1 {name=l40 sig_type=std_logic lab=m4}
C {devices/lab_pin.sym} 1110 1030 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1260 1000 0 0 {name=Cw_start value=2f m=1}
C {devices/lab_pin.sym} 1260 970 0 1 {name=l42 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1260 1030 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {wire load estimates} 20 910 0 0 0.3 0.3 {}
