* Despik discriminator

.subckt disc VDD VSS INP INN TRIMP TRIMN IB OUT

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

* stage 2, load currents mirrored 2x into one output node
* same L as the loads so the 2x ratio holds
XM5 p3 TRIMP VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6 nf=1
XM6 x TRIMN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6 nf=1
* lvt mirror leaves the stage 2 NMOS in saturation at 1.71 V
* long and at high overdrive so its mismatch adds about 1.6 mV at the input
XM7 p3 p3 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=12 nf=1
XM8 x p3 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=12 nf=1

* clamp x a threshold below p3 to shorten its swing on the falling input
XM13 VDD p3 x VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1

* stage 3, common source against a 20 uA sink
* half of XM7 at half its current, so x trips at the level of p3 and the mirror sees equal Vds
XM9 y x VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1.4 nf=1
XM12 y nbias VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1

* output inverter
XM10 OUT y VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XM11 OUT y VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1

* wire load estimates
Cw_tail tail VSS 3f
Cw_p3 p3 VSS 2f
Cw_x x VSS 2f
Cw_y y VSS 2f
Cw_nbias nbias VSS 2f

.ends
