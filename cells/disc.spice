* Despik discriminator

.subckt disc VDD VSS INP INN TRIMP TRIMN IB HYST OUT

* bias mirror
* 10 uA reference diode, long for matching
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
* tail 60 uA, 6x the reference
XMT tail IB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=24 nf=1
* NMOS reference 10 uA for the stage 3 sink
XMS3 nbias IB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
XMS4 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1

* preamp input pair, wells on the common source
* three parts a side for a common-centroid pair
* 48 um2 a side for 2.8 mV sigma, as the lvt PMOS threshold spread is 13.9 mV um
XM1A TRIMP INP tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1
XM1B TRIMP INP tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1
XM1C TRIMP INP tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1
XM2A TRIMN INN tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1
XM2B TRIMN INN tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1
XM2C TRIMN INN tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1

* preamp diode loads, trim currents sunk at TRIMP and TRIMN
* long loads keep their gm at a third of the pair's and their offset small
XM3 TRIMP TRIMP VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XM4 TRIMN TRIMN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1

* stage 2, load currents mirrored 3x into one output node
* same L as the loads so the 3x ratio holds
XM5 p3 TRIMP VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6 nf=1
XM6 x TRIMN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6 nf=1
* lvt mirror leaves the stage 2 NMOS in saturation at 1.71 V
* long and at high overdrive so its mismatch adds about 1.6 mV at the input
XM7 p3 p3 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=12 nf=1
XM8 x p3 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=12 nf=1

* clamp x a threshold below p3 to shorten its swing on the falling input
XM13 VDD p3 x VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1

* stage 3, common source against a 20 uA sink
* about the current density of XM7, so x trips near the level of p3 and the mirror sees equal Vds
XM9 y x VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1.4 nf=1
XM12 y nbias VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1

* output inverter
XM10 OUT y VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XM11 OUT y VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1

* hysteresis enable, HYST and OUT
XMH1 hyst_b HYST hyst_mid VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMH2 hyst_mid OUT VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMH3 hyst_b HYST VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMH4 hyst_b OUT VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMH5 hyst_on hyst_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMH6 hyst_on hyst_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1

* hysteresis current, sunk at TRIMN while HIT is high so that only the release moves
* about 0.7 uA, a 15th of the nbias diode, for 2 to 4 mV at the input
XMH7 hyst_src nbias VSS VSS sky130_fd_pr__nfet_01v8 L=3.6 W=0.42 nf=1
XMH8 TRIMN hyst_on hyst_src VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMH9 VDD hyst_b hyst_src VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1

* wire load estimates
Cw_tail tail VSS 3f
Cw_p3 p3 VSS 2f
Cw_x x VSS 2f
Cw_y y VSS 2f
Cw_nbias nbias VSS 2f
Cw_hyst_b hyst_b VSS 1f
Cw_hyst_on hyst_on VSS 1f
Cw_hyst_src hyst_src VSS 1f

.ends
