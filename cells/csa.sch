v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -480 -280 0 1 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -480 480 0 1 {name=p_VSS lab=VSS}
C {devices/ipin.sym} 1040 640 0 0 {name=p_IN lab=IN}
C {devices/opin.sym} 2240 0 0 0 {name=p_OUT lab=OUT}
C {devices/ipin.sym} -240 400 0 0 {name=p_VREF lab=VREF}
C {devices/ipin.sym} -300 -60 0 0 {name=p_IB lab=IB}
C {devices/ipin.sym} -460 270 0 0 {name=p_RST lab=RST}
C {sky130_fd_pr/pfet_01v8.sym} 40 -200 0 0 {name=MPB L=2 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 140 20 0 0 {name=RBP L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 20 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 2 0 {name=CBP model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -40 20 0 0 {name=MSP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 20 0 0 {name=l2 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 0 20 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 20 2 0 {name=MSPP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 20 0 1 {name=l4 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} -240 20 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 100 0 1 {name=l6 sig_type=std_logic lab=pg}
T {10 uA reference;
every current unit L = 2} -220 -250 0 0 0.25 0.25 {}
T {pg and vbf filters: one Rf unit into 5 pF (13 kHz),
shorted by transmission gates in reset} -230 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -380 220 0 0 {name=MRIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -360 170 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -380 320 0 0 {name=MRIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -300 270 0 1 {name=l8 sig_type=std_logic lab=rstb}
C {sky130_fd_pr/res_high_po_0p35.sym} -120 400 3 0 {name=RV1 L=270 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -40 400 3 0 {name=RV2 L=270 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 40 400 3 0 {name=RV3 L=270 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 400 3 0 {name=RV4 L=270 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 400 0 1 {name=l9 sig_type=std_logic lab=vfilt}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 440 0 0 {name=CV model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 3 0 {name=MR2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 280 0 1 {name=l10 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 0 220 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {1.2 MOhm, 10 pF: corner 13 kHz} -240 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -200 0 0 {name=MPR L=2 W=32 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l12 sig_type=std_logic lab=pg}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 -80 0 0 {name=RCN L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 340 -80 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -140 0 1 {name=l14 sig_type=std_logic lab=vcn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 20 0 0 {name=MRP L=0.35 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 20 0 0 {name=l15 sig_type=std_logic lab=vfilt}
C {sky130_fd_pr/pfet_01v8.sym} 540 -200 0 0 {name=MPF L=2 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l16 sig_type=std_logic lab=pg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 80 0 0 {name=MCR L=2 W=2.4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 80 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 260 0 1 {name=MNB L=2 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 260 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 380 0 0 {name=RSB L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
T {Replica: two input fingers at the pair density, gate at vfilt;
vcn sits 0.2 V above the tail, so the pair keeps Vsd - Vdsat > 0.05 V} 260 -400 0 0 0.25 0.25 {}
T {sink copy: takes the replica input (20 uA)
and fold (1.5 uA) currents at the fold voltage} 300 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 0 0 0 {name=RBN L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MSN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 0 2 0 {name=MSNP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 0 0 1 {name=l22 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 870 200 0 0 {name=CBN model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l24 sig_type=std_logic lab=vbf}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -120 0 0 {name=MPT L=2 W=320 nf=40 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -120 0 0 {name=l25 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=M2 L=0.35 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l26 sig_type=std_logic lab=vfilt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 1 {name=M1 L=0.35 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l27 sig_type=std_logic lab=IN}
T {tail 200 uA, 40 units} 1400 -260 0 0 0.25 0.25 {}
T {lvt, L = 0.35, 100 uA each:
little gate at IN for its gm} 1330 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -200 0 1 {name=M6 L=1 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 -200 0 0 {name=M5 L=1 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 80 0 1 {name=M4 L=2 W=12 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 80 0 1 {name=l28 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1200 80 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 80 0 0 {name=M3 L=2 W=12 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 80 0 0 {name=l30 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1780 80 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 260 0 1 {name=M10 L=2 W=80 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 260 0 1 {name=l32 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 1200 260 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1740 260 0 0 {name=M9 L=2 W=80 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 260 0 0 {name=l34 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 1780 260 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 380 0 0 {name=RS10A L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 380 0 0 {name=RS10B L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 380 0 0 {name=RS10C L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 380 0 0 {name=RS10D L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 380 0 0 {name=RS10E L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 380 0 0 {name=RS9A L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1840 380 0 0 {name=RS9B L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 380 0 0 {name=RS9C L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 380 0 0 {name=RS9D L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 380 0 0 {name=RS9E L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
T {mirror pole near 150 MHz,
7.5 uA each} 1040 -260 0 0 0.25 0.25 {}
T {7.5 uA, long for
output resistance} 1280 230 0 0 0.2 0.2 {}
T {sinks 107.5 uA: five copies of the replica sink, 0.2 V degeneration} 980 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 -10 0 0 {name=CC model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1840 20 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 -110 0 0 {name=MF L=1 W=160 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 100 0 0 {name=MFS L=2 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 100 0 0 {name=l37 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 1960 100 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1940 200 0 0 {name=RSF L=8.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1940 250 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {follower in its own p-well, body at OUT
(deep n-well in layout); wide and long
for a low Vgs: 20 fC at ss_cold} 1800 -400 0 0 0.25 0.25 {}
T {phase margin
with the shaper} 1800 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 840 1 0 {name=CF model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 640 3 0 {name=RF1 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1340 640 3 0 {name=RF2 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 640 3 0 {name=RF3 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1540 640 3 0 {name=RF4 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1640 640 3 0 {name=RF5 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1740 640 3 0 {name=RF6 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1840 640 3 0 {name=RF7 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1940 640 3 0 {name=RF8 L=339 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 680 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 760 3 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 780 0 0 {name=l41 sig_type=std_logic lab=RST}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 740 3 0 {name=RR L=87 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 760 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {Cf: one 5 x 5 MIM unit, 53 fF} 1500 870 0 0 0.25 0.25 {}
T {Rf: eight 2.5 MOhm units (L = 339), 20 MOhm;
the shaper copies this unit} 1500 690 0 0 0.25 0.25 {}
T {0.64 MOhm in series: the reset loop stays stable} 1500 760 0 0 0.25 0.25 {}
C {devices/lab_wire.sym} 1500 -60 0 0 {name=l43 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 1320 160 0 0 {name=l44 sig_type=std_logic lab=fb}
C {devices/lab_wire.sym} 1680 160 0 0 {name=l45 sig_type=std_logic lab=fa}
C {devices/lab_wire.sym} 1380 -200 0 0 {name=l46 sig_type=std_logic lab=db}
C {devices/lab_wire.sym} 1800 -110 0 0 {name=l47 sig_type=std_logic lab=hz}
C {devices/lab_wire.sym} 700 -100 0 0 {name=l48 sig_type=std_logic lab=vbn}
C {devices/lab_wire.sym} 360 -30 0 0 {name=l49 sig_type=std_logic lab=rep}
C {devices/lab_wire.sym} 460 160 0 0 {name=l50 sig_type=std_logic lab=fr}
C {devices/lab_wire.sym} 1880 320 0 0 {name=l51 sig_type=std_logic lab=s9}
C {devices/lab_wire.sym} 1100 320 0 0 {name=l52 sig_type=std_logic lab=s10}
C {devices/lab_wire.sym} 560 320 0 0 {name=l53 sig_type=std_logic lab=snb}
C {devices/lab_wire.sym} 1940 150 0 0 {name=l54 sig_type=std_logic lab=sfs}
C {devices/lab_wire.sym} 1320 740 0 0 {name=l55 sig_type=std_logic lab=rr}
C {devices/code_shown.sym} -460 560 0 0 {name=WIRE_LOADS only_toplevel=false value="* estimated wire loads
Cw_tail tail VSS 5f
Cw_fa fa VSS 3f
Cw_fb fb VSS 3f
Cw_db db VSS 2f
Cw_hz hz VSS 3f
Cw_vbn vbn VSS 2f
Cw_vcn vcn VSS 2f
Cw_rep rep VSS 1f
Cw_fr fr VSS 1f
Cw_pg pg VSS 3f
Cw_vbf vbf VSS 3f
Cw_rstb rstb VSS 2f
Cw_s9 s9 VSS 1f
Cw_s10 s10 VSS 1f
Cw_snb snb VSS 1f
Cw_sfs sfs VSS 1f
Cw_vfilt vfilt VSS 5f
Cw_IN IN VSS 5f
Cw_OUT OUT VSS 5f
Cw_rr rr VSS 1f
* follower p-well to deep n-well
Cw_pwell OUT VSS 20f"}
N -480 -280 60 -280 {lab=VDD}
N 60 -280 200 -280 {lab=VDD}
N 200 -280 360 -280 {lab=VDD}
N 360 -280 560 -280 {lab=VDD}
N 560 -280 1220 -280 {lab=VDD}
N 1220 -280 1500 -280 {lab=VDD}
N 1500 -280 1760 -280 {lab=VDD}
N 1760 -280 1940 -280 {lab=VDD}
N 1940 -280 2140 -280 {lab=VDD}
N -480 480 -360 480 {lab=VSS}
N -360 480 -120 480 {lab=VSS}
N -120 480 -40 480 {lab=VSS}
N -40 480 40 480 {lab=VSS}
N 40 480 120 480 {lab=VSS}
N 120 480 200 480 {lab=VSS}
N 200 480 560 480 {lab=VSS}
N 560 480 870 480 {lab=VSS}
N 870 480 900 480 {lab=VSS}
N 900 480 980 480 {lab=VSS}
N 980 480 1060 480 {lab=VSS}
N 1060 480 1140 480 {lab=VSS}
N 1140 480 1220 480 {lab=VSS}
N 1220 480 1760 480 {lab=VSS}
N 1760 480 1840 480 {lab=VSS}
N 1840 480 1920 480 {lab=VSS}
N 1920 480 2000 480 {lab=VSS}
N 2000 480 2080 480 {lab=VSS}
N 2080 480 2140 480 {lab=VSS}
N 60 -200 80 -200 {lab=}
N 80 -200 80 -230 {lab=}
N 80 -230 60 -230 {lab=}
N 60 -230 60 -280 {lab=}
N 20 -200 20 -150 {lab=}
N 20 -150 60 -150 {lab=}
N 60 -170 60 -150 {lab=}
N 60 -150 60 -60 {lab=}
N -300 -60 -220 -60 {lab=IB}
N -220 -60 -20 -60 {lab=IB}
N -20 -60 60 -60 {lab=IB}
N 60 -60 140 -60 {lab=IB}
N 140 -60 140 -10 {lab=}
N 140 50 140 100 {lab=}
N 200 -130 200 -280 {lab=}
N 200 -70 200 100 {lab=}
N -20 20 0 20 {lab=}
N -20 -10 -20 -60 {lab=}
N -20 50 -20 100 {lab=}
N -220 20 -240 20 {lab=}
N -220 -10 -220 -60 {lab=}
N -220 50 -220 100 {lab=}
N -220 100 -20 100 {lab=pg}
N -20 100 140 100 {lab=pg}
N 140 100 200 100 {lab=pg}
N -360 220 -340 220 {lab=}
N -340 220 -340 190 {lab=}
N -340 190 -360 190 {lab=}
N -360 190 -360 170 {lab=}
N -360 320 -340 320 {lab=}
N -340 320 -340 350 {lab=}
N -340 350 -360 350 {lab=}
N -360 350 -360 480 {lab=}
N -400 220 -400 270 {lab=}
N -400 270 -400 320 {lab=}
N -460 270 -400 270 {lab=}
N -360 250 -360 270 {lab=}
N -360 270 -360 290 {lab=}
N -360 270 -300 270 {lab=}
N -120 420 -120 480 {lab=}
N -40 420 -40 480 {lab=}
N 40 420 40 480 {lab=}
N 120 420 120 480 {lab=}
N -240 400 -200 400 {lab=}
N -200 400 -150 400 {lab=}
N -90 400 -70 400 {lab=}
N -10 400 10 400 {lab=}
N 70 400 90 400 {lab=}
N 150 400 180 400 {lab=}
N 180 400 200 400 {lab=}
N 200 400 260 400 {lab=}
N 200 400 200 410 {lab=}
N 200 470 200 480 {lab=}
N 0 240 0 220 {lab=}
N -200 400 -200 240 {lab=}
N -200 240 -30 240 {lab=}
N 30 240 180 240 {lab=}
N 180 240 180 400 {lab=}
N 360 -200 380 -200 {lab=}
N 380 -200 380 -230 {lab=}
N 380 -230 360 -230 {lab=}
N 360 -230 360 -280 {lab=}
N 360 -170 360 -140 {lab=}
N 360 -140 360 -110 {lab=}
N 360 -140 480 -140 {lab=}
N 480 -140 480 80 {lab=}
N 480 80 520 80 {lab=}
N 360 20 380 20 {lab=}
N 380 20 380 -10 {lab=}
N 380 -10 360 -10 {lab=}
N 360 -50 360 -30 {lab=}
N 360 -30 360 -10 {lab=}
N 360 50 360 160 {lab=}
N 360 160 460 160 {lab=}
N 460 160 560 160 {lab=}
N 560 -200 580 -200 {lab=}
N 580 -200 580 -230 {lab=}
N 580 -230 560 -230 {lab=}
N 560 -230 560 -280 {lab=}
N 560 80 580 80 {lab=}
N 560 -170 560 -100 {lab=}
N 560 -100 560 50 {lab=}
N 560 110 560 160 {lab=}
N 560 260 540 260 {lab=}
N 560 160 560 230 {lab=}
N 560 -100 640 -100 {lab=vbn}
N 640 -100 700 -100 {lab=vbn}
N 700 -100 720 -100 {lab=vbn}
N 720 -100 840 -100 {lab=vbn}
N 840 -100 1020 -100 {lab=vbn}
N 640 -100 640 260 {lab=}
N 640 260 600 260 {lab=}
N 560 290 560 320 {lab=}
N 560 320 560 350 {lab=}
N 560 410 560 480 {lab=}
N 540 380 540 410 {lab=}
N 540 410 560 410 {lab=}
N 720 -100 720 -30 {lab=}
N 720 30 720 100 {lab=}
N 1020 0 1040 0 {lab=}
N 1020 -100 1020 -30 {lab=}
N 1020 30 1020 100 {lab=}
N 840 0 820 0 {lab=}
N 840 -100 840 -30 {lab=}
N 840 30 840 100 {lab=}
N 870 230 870 480 {lab=}
N 720 100 840 100 {lab=vbf}
N 840 100 870 100 {lab=vbf}
N 870 100 1020 100 {lab=vbf}
N 870 100 870 170 {lab=}
N 1500 -120 1520 -120 {lab=}
N 1520 -120 1520 -150 {lab=}
N 1520 -150 1500 -150 {lab=}
N 1500 -150 1500 -280 {lab=}
N 1420 0 1440 0 {lab=}
N 1440 0 1440 -30 {lab=}
N 1440 -30 1420 -30 {lab=}
N 1580 0 1560 0 {lab=}
N 1560 0 1560 -30 {lab=}
N 1560 -30 1580 -30 {lab=}
N 1500 -90 1500 -60 {lab=}
N 1420 -60 1500 -60 {lab=tail}
N 1500 -60 1580 -60 {lab=tail}
N 1420 -30 1420 -60 {lab=}
N 1580 -30 1580 -60 {lab=}
N 1420 30 1420 160 {lab=fb}
N 1420 160 1320 160 {lab=fb}
N 1320 160 1220 160 {lab=fb}
N 1580 30 1580 160 {lab=fa}
N 1580 160 1680 160 {lab=fa}
N 1680 160 1760 160 {lab=fa}
N 1220 -200 1200 -200 {lab=}
N 1200 -200 1200 -230 {lab=}
N 1200 -230 1220 -230 {lab=}
N 1220 -230 1220 -280 {lab=}
N 1760 -200 1780 -200 {lab=}
N 1780 -200 1780 -230 {lab=}
N 1780 -230 1760 -230 {lab=}
N 1760 -230 1760 -280 {lab=}
N 1260 -200 1380 -200 {lab=db}
N 1380 -200 1720 -200 {lab=db}
N 1260 -200 1260 -150 {lab=}
N 1260 -150 1220 -150 {lab=}
N 1220 80 1200 80 {lab=}
N 1760 80 1780 80 {lab=}
N 1220 -170 1220 -150 {lab=db}
N 1220 -150 1220 50 {lab=db}
N 1760 -170 1760 -110 {lab=hz}
N 1760 -110 1760 -80 {lab=hz}
N 1760 -80 1760 50 {lab=hz}
N 1220 110 1220 160 {lab=}
N 1220 160 1220 230 {lab=}
N 1760 110 1760 160 {lab=}
N 1760 160 1760 230 {lab=}
N 1220 260 1200 260 {lab=}
N 1760 260 1780 260 {lab=}
N 900 410 900 480 {lab=}
N 880 380 880 410 {lab=}
N 880 410 900 410 {lab=}
N 980 410 980 480 {lab=}
N 960 380 960 410 {lab=}
N 960 410 980 410 {lab=}
N 1060 410 1060 480 {lab=}
N 1040 380 1040 410 {lab=}
N 1040 410 1060 410 {lab=}
N 1140 410 1140 480 {lab=}
N 1120 380 1120 410 {lab=}
N 1120 410 1140 410 {lab=}
N 1220 410 1220 480 {lab=}
N 1200 380 1200 410 {lab=}
N 1200 410 1220 410 {lab=}
N 1220 290 1220 320 {lab=}
N 1220 320 1220 350 {lab=}
N 900 320 980 320 {lab=s10}
N 980 320 1060 320 {lab=s10}
N 1060 320 1100 320 {lab=s10}
N 1100 320 1140 320 {lab=s10}
N 1140 320 1220 320 {lab=s10}
N 900 320 900 350 {lab=}
N 980 320 980 350 {lab=}
N 1060 320 1060 350 {lab=}
N 1140 320 1140 350 {lab=}
N 1760 410 1760 480 {lab=}
N 1740 380 1740 410 {lab=}
N 1740 410 1760 410 {lab=}
N 1840 410 1840 480 {lab=}
N 1820 380 1820 410 {lab=}
N 1820 410 1840 410 {lab=}
N 1920 410 1920 480 {lab=}
N 1900 380 1900 410 {lab=}
N 1900 410 1920 410 {lab=}
N 2000 410 2000 480 {lab=}
N 1980 380 1980 410 {lab=}
N 1980 410 2000 410 {lab=}
N 2080 410 2080 480 {lab=}
N 2060 380 2060 410 {lab=}
N 2060 410 2080 410 {lab=}
N 1760 290 1760 320 {lab=}
N 1760 320 1760 350 {lab=}
N 1760 320 1840 320 {lab=s9}
N 1840 320 1880 320 {lab=s9}
N 1880 320 1920 320 {lab=s9}
N 1920 320 2000 320 {lab=s9}
N 2000 320 2080 320 {lab=s9}
N 1840 320 1840 350 {lab=}
N 1920 320 1920 350 {lab=}
N 2000 320 2000 350 {lab=}
N 2080 320 2080 350 {lab=}
N 1940 -140 1940 -280 {lab=}
N 1940 -110 1960 -110 {lab=}
N 1960 -110 1960 -80 {lab=}
N 1960 -80 1940 -80 {lab=}
N 1760 -110 1800 -110 {lab=hz}
N 1800 -110 1840 -110 {lab=hz}
N 1840 -110 1900 -110 {lab=hz}
N 1840 -110 1840 -40 {lab=}
N 1940 100 1960 100 {lab=}
N 1940 130 1940 150 {lab=}
N 1940 150 1940 170 {lab=}
N 1920 200 1920 230 {lab=}
N 1920 230 1940 230 {lab=}
N 1940 230 1940 250 {lab=}
N 1940 -80 1940 0 {lab=OUT}
N 1940 0 1940 70 {lab=OUT}
N 1940 0 2200 0 {lab=OUT}
N 2200 0 2240 0 {lab=OUT}
N 1100 840 1570 840 {lab=}
N 1630 840 2200 840 {lab=}
N 1240 660 1240 680 {lab=}
N 1340 660 1340 680 {lab=}
N 1440 660 1440 680 {lab=}
N 1540 660 1540 680 {lab=}
N 1640 660 1640 680 {lab=}
N 1740 660 1740 680 {lab=}
N 1840 660 1840 680 {lab=}
N 1940 660 1940 680 {lab=}
N 1100 640 1210 640 {lab=}
N 1270 640 1310 640 {lab=}
N 1370 640 1410 640 {lab=}
N 1470 640 1510 640 {lab=}
N 1570 640 1610 640 {lab=}
N 1670 640 1710 640 {lab=}
N 1770 640 1810 640 {lab=}
N 1870 640 1910 640 {lab=}
N 1970 640 2200 640 {lab=}
N 1240 680 1340 680 {lab=}
N 1340 680 1440 680 {lab=}
N 1440 680 1540 680 {lab=}
N 1540 680 1640 680 {lab=}
N 1640 680 1740 680 {lab=}
N 1740 680 1840 680 {lab=}
N 1840 680 1940 680 {lab=}
N 1940 680 1980 680 {lab=}
N 1240 740 1240 680 {lab=}
N 1270 740 1320 740 {lab=}
N 1320 740 1370 740 {lab=}
N 1430 740 2200 740 {lab=}
N 1040 640 1100 640 {lab=}
N 1100 640 1100 740 {lab=IN}
N 1100 740 1210 740 {lab=IN}
N 1100 740 1100 840 {lab=}
N 2200 0 2200 640 {lab=OUT}
N 2200 640 2200 740 {lab=OUT}
N 2200 740 2200 840 {lab=OUT}
