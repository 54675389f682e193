* Constant-gm bias
.subckt bias VDD VSS IB_CSA IB_SH IB_DISC IB_DAC

* core mirror, 2.5 uA a side, L = 2 for supply rejection
XP1 gn gp VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
XP2 gp gp VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1

* core NMOS, one unit against four, so gm of XN1 is 1/R
XN1 gn gn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
XN2a gp gn rs VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
XN2b gp gn rs VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
XN2c gp gn rs VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
XN2d gp gn rs VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1

* R_bias about 27 kOhm, sets 2.5 uA a side at tt
XR1 rs VSS VSS sky130_fd_pr__res_high_po_0p35 L=23.5 mult=1

* cascode gate, 2.5 uA into a 1/8 diode, leaves about 0.25 V on the output units
XP3 cn gp VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
XN3 cn cn VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.5 nf=1

* IB_CSA, four core units for 10 uA
XO1a m1 gn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
XO1b m1 gn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
XO1c m1 gn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
XO1d m1 gn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
* cascode, wide for a small Vdsat at 0.6 V out
XC1 IB_CSA cn m1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1

* IB_SH, four units
XO2a m2 gn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
XO2b m2 gn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
XO2c m2 gn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
XO2d m2 gn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
* cascode, as for IB_CSA
XC2 IB_SH cn m2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1

* IB_DISC, four units
XO3a m3 gn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
XO3b m3 gn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
XO3c m3 gn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
XO3d m3 gn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
* cascode, as for IB_CSA
XC3 IB_DISC cn m3 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1

* IB_DAC, two units for 5 uA
XO4a m4 gn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
XO4b m4 gn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
* cascode, half width at half current
XC4 IB_DAC cn m4 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1

* start-up
* While the core is dead, XS3 sees the whole supply (gp high, gn low) and holds start at gn, so XS1
* drives gn up. Once current flows, XS2 lifts start to VDD and gp - gn falls below a threshold, so
* no start-up current is left. There is no latch, because a latch can power up set on a slow ramp.
* injector, strong for a fast start
XS1 gn start VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1
* copy of the core PMOS, 2.5 uA against the weak XS3
XS2 start gp VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
* long and narrow, so its leakage stays in the pA range at ff_hot
XS3 start gp gn VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1

* wire loads
Cw_gn gn VSS 2f
Cw_gp gp VSS 2f
Cw_rs rs VSS 2f
Cw_cn cn VSS 2f
Cw_m1 m1 VSS 2f
Cw_m2 m2 VSS 2f
Cw_m3 m3 VSS 2f
Cw_m4 m4 VSS 2f
Cw_start start VSS 2f
.ends bias
