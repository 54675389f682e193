v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -60 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -60 500 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -20 215 0 0 {name=p3 lab=D}
C {devices/ipin.sym} -20 420 0 0 {name=p5 lab=EN}
C {devices/ipin.sym} -20 460 0 0 {name=p6 lab=EN_B}
C {devices/iopin.sym} 1860 150 0 0 {name=p41 lab=TRIMP}
C {devices/iopin.sym} 1860 110 0 0 {name=p42 lab=TRIMN}
C {devices/iopin.sym} 1440 560 0 0 {name=p43 lab=SA}
C {devices/iopin.sym} 1680 560 0 0 {name=p44 lab=SB}
N -60 0 1820 0 {lab=VDD}
N -60 500 1820 500 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 330 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 120 100 140 100 {lab=VDD}
N 140 100 140 50 {lab=VDD}
N 140 50 120 50 {lab=VDD}
N 120 70 120 50 {lab=VDD}
N 120 50 120 0 {lab=VDD}
N 120 330 140 330 {lab=VSS}
N 140 330 140 380 {lab=VSS}
N 140 380 120 380 {lab=VSS}
N 120 360 120 380 {lab=VSS}
N 120 380 120 500 {lab=VSS}
N -20 215 60 215 {lab=D}
N 80 100 60 100 {lab=D}
N 60 100 60 215 {lab=D}
N 60 215 60 330 {lab=D}
N 60 330 80 330 {lab=D}
N 120 130 120 215 {lab=d_b}
N 120 215 120 300 {lab=d_b}
C {devices/lab_wire.sym} 120 215 0 0 {name=l4 sig_type=std_logic lab=d_b}
N -20 420 20 420 {lab=EN}
C {devices/lab_pin.sym} 20 420 0 1 {name=l7 sig_type=std_logic lab=EN}
N -20 460 20 460 {lab=EN_B}
C {devices/lab_pin.sym} 20 460 0 1 {name=l8 sig_type=std_logic lab=EN_B}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MGAPA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 420 100 0 0 {name=MGAPB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 230 0 0 {name=MGANA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 330 0 0 {name=MGANB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 100 340 100 {lab=VDD}
N 340 100 340 50 {lab=VDD}
N 340 50 320 50 {lab=VDD}
N 320 70 320 50 {lab=VDD}
N 320 50 320 0 {lab=VDD}
N 440 100 460 100 {lab=VDD}
N 460 100 460 50 {lab=VDD}
N 460 50 440 50 {lab=VDD}
N 440 70 440 50 {lab=VDD}
N 440 50 440 0 {lab=VDD}
N 320 330 340 330 {lab=VSS}
N 340 330 340 380 {lab=VSS}
N 340 380 320 380 {lab=VSS}
N 320 360 320 380 {lab=VSS}
N 320 380 320 500 {lab=VSS}
C {devices/lab_pin.sym} 320 230 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 320 130 320 170 {lab=a_p}
N 320 170 320 200 {lab=a_p}
N 320 170 380 170 {lab=a_p}
N 380 170 440 170 {lab=a_p}
N 440 170 440 130 {lab=a_p}
N 320 260 320 300 {lab=a_p_mid}
C {devices/lab_wire.sym} 320 260 0 0 {name=l10 sig_type=std_logic lab=a_p_mid}
C {devices/lab_pin.sym} 280 100 0 0 {name=l11 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 400 100 0 0 {name=l12 sig_type=std_logic lab=d_b}
C {devices/lab_pin.sym} 280 230 0 0 {name=l13 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 280 330 0 0 {name=l14 sig_type=std_logic lab=d_b}
N 380 170 380 390 {lab=a_p}
C {devices/lab_wire.sym} 380 170 0 0 {name=l15 sig_type=std_logic lab=a_p}
C {sky130_fd_pr/pfet_01v8.sym} 580 100 0 0 {name=MHAPB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 200 0 0 {name=MHAPA L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 330 0 0 {name=MHANA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 330 0 0 {name=MHANB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 600 100 620 100 {lab=VDD}
N 620 100 620 50 {lab=VDD}
N 620 50 600 50 {lab=VDD}
N 600 70 600 50 {lab=VDD}
N 600 50 600 0 {lab=VDD}
C {devices/lab_pin.sym} 600 200 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 600 330 620 330 {lab=VSS}
N 620 330 620 380 {lab=VSS}
N 620 380 600 380 {lab=VSS}
N 600 360 600 380 {lab=VSS}
N 600 380 600 500 {lab=VSS}
N 720 330 740 330 {lab=VSS}
N 740 330 740 380 {lab=VSS}
N 740 380 720 380 {lab=VSS}
N 720 360 720 380 {lab=VSS}
N 720 380 720 500 {lab=VSS}
N 600 130 600 170 {lab=a_n_mid}
C {devices/lab_wire.sym} 600 130 0 0 {name=l17 sig_type=std_logic lab=a_n_mid}
N 600 230 600 270 {lab=a_n}
N 600 270 600 300 {lab=a_n}
N 600 270 660 270 {lab=a_n}
N 660 270 720 270 {lab=a_n}
N 720 270 720 300 {lab=a_n}
C {devices/lab_pin.sym} 560 100 0 0 {name=l18 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 560 200 0 0 {name=l19 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 560 330 0 0 {name=l20 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 680 330 0 0 {name=l21 sig_type=std_logic lab=D}
N 660 270 660 410 {lab=a_n}
C {devices/lab_wire.sym} 660 270 0 0 {name=l22 sig_type=std_logic lab=a_n}
C {sky130_fd_pr/pfet_01v8.sym} 860 100 0 0 {name=MGBPB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 200 0 0 {name=MGBPA L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 330 0 0 {name=MGBNA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 330 0 0 {name=MGBNB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 880 100 900 100 {lab=VDD}
N 900 100 900 50 {lab=VDD}
N 900 50 880 50 {lab=VDD}
N 880 70 880 50 {lab=VDD}
N 880 50 880 0 {lab=VDD}
C {devices/lab_pin.sym} 880 200 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 880 330 900 330 {lab=VSS}
N 900 330 900 380 {lab=VSS}
N 900 380 880 380 {lab=VSS}
N 880 360 880 380 {lab=VSS}
N 880 380 880 500 {lab=VSS}
N 1000 330 1020 330 {lab=VSS}
N 1020 330 1020 380 {lab=VSS}
N 1020 380 1000 380 {lab=VSS}
N 1000 360 1000 380 {lab=VSS}
N 1000 380 1000 500 {lab=VSS}
N 880 130 880 170 {lab=b_p_mid}
C {devices/lab_wire.sym} 880 130 0 0 {name=l24 sig_type=std_logic lab=b_p_mid}
N 880 230 880 270 {lab=b_p}
N 880 270 880 300 {lab=b_p}
N 880 270 940 270 {lab=b_p}
N 940 270 1000 270 {lab=b_p}
N 1000 270 1000 300 {lab=b_p}
C {devices/lab_pin.sym} 840 100 0 0 {name=l25 sig_type=std_logic lab=d_b}
C {devices/lab_pin.sym} 840 200 0 0 {name=l26 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 840 330 0 0 {name=l27 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 960 330 0 0 {name=l28 sig_type=std_logic lab=d_b}
N 940 270 940 430 {lab=b_p}
C {devices/lab_wire.sym} 940 270 0 0 {name=l29 sig_type=std_logic lab=b_p}
C {sky130_fd_pr/pfet_01v8.sym} 1140 100 0 0 {name=MHBPA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1260 100 0 0 {name=MHBPB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 230 0 0 {name=MHBNA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 330 0 0 {name=MHBNB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1160 100 1180 100 {lab=VDD}
N 1180 100 1180 50 {lab=VDD}
N 1180 50 1160 50 {lab=VDD}
N 1160 70 1160 50 {lab=VDD}
N 1160 50 1160 0 {lab=VDD}
N 1280 100 1300 100 {lab=VDD}
N 1300 100 1300 50 {lab=VDD}
N 1300 50 1280 50 {lab=VDD}
N 1280 70 1280 50 {lab=VDD}
N 1280 50 1280 0 {lab=VDD}
N 1160 330 1180 330 {lab=VSS}
N 1180 330 1180 380 {lab=VSS}
N 1180 380 1160 380 {lab=VSS}
N 1160 360 1160 380 {lab=VSS}
N 1160 380 1160 500 {lab=VSS}
C {devices/lab_pin.sym} 1160 230 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 1160 130 1160 170 {lab=b_n}
N 1160 170 1160 200 {lab=b_n}
N 1160 170 1220 170 {lab=b_n}
N 1220 170 1280 170 {lab=b_n}
N 1280 170 1280 130 {lab=b_n}
N 1160 260 1160 300 {lab=b_n_mid}
C {devices/lab_wire.sym} 1160 260 0 0 {name=l31 sig_type=std_logic lab=b_n_mid}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l32 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1240 100 0 0 {name=l33 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l34 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l35 sig_type=std_logic lab=D}
N 1220 170 1220 450 {lab=b_n}
C {devices/lab_wire.sym} 1220 170 0 0 {name=l36 sig_type=std_logic lab=b_n}
T {a goes to TRIMP while D or not EN} 260 560 0 0 0.25 0.25 {}
T {b goes to TRIMP while D and EN} 820 560 0 0 0.25 0.25 {}
T {series stacks widened to balance the edges} 260 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 230 0 0 {name=MSAP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 230 0 0 {name=MSAN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 230 0 0 {name=MSBP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 230 0 0 {name=MSBN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 380 390 1360 390 {lab=a_p}
N 1360 390 1360 230 {lab=a_p}
N 1360 230 1380 230 {lab=a_p}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 660 410 1480 410 {lab=a_n}
N 1480 410 1480 230 {lab=a_n}
N 1480 230 1500 230 {lab=a_n}
C {devices/lab_pin.sym} 1540 230 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 940 430 1600 430 {lab=b_p}
N 1600 430 1600 230 {lab=b_p}
N 1600 230 1620 230 {lab=b_p}
C {devices/lab_pin.sym} 1660 230 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 1220 450 1720 450 {lab=b_n}
N 1720 450 1720 230 {lab=b_n}
N 1720 230 1740 230 {lab=b_n}
C {devices/lab_pin.sym} 1780 230 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 1420 200 1420 150 {lab=TRIMP}
N 1420 150 1660 150 {lab=TRIMP}
N 1660 150 1660 200 {lab=TRIMP}
N 1660 150 1860 150 {lab=TRIMP}
N 1540 200 1540 110 {lab=TRIMN}
N 1540 110 1780 110 {lab=TRIMN}
N 1780 110 1780 200 {lab=TRIMN}
N 1780 110 1860 110 {lab=TRIMN}
N 1420 260 1420 300 {lab=SA}
N 1420 300 1440 300 {lab=SA}
N 1440 300 1540 300 {lab=SA}
N 1540 300 1540 260 {lab=SA}
N 1440 300 1440 560 {lab=SA}
N 1660 260 1660 300 {lab=SB}
N 1660 300 1680 300 {lab=SB}
N 1680 300 1780 300 {lab=SB}
N 1780 300 1780 260 {lab=SB}
N 1680 300 1680 560 {lab=SB}
T {minimum switches, about 3 uA at most} 1380 620 0 0 0.25 0.25 {}
