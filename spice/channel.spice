* Despik channel

* Analog front end and its standard-cell interface
* Pins: supply, detector input, references, reset, peaking trim, trim code
* from the logic (logic levels), trim enable, and the buffered hit bit.
.subckt despik_front VDD VSS IN VREF VTH RST_N TP0 TP1 TP2 D0 D1 D2 D3 D4 HALF TRIM_EN HIT

* bias
xbias VDD VSS ib_csa ib_sh ib_disc ib_dac bias

* preamplifier, reset while RST_N is low
xrstinv RST_N VSS VSS VDD VDD rst sky130_fd_sc_hd__inv_2
xcsa VDD VSS IN csa_out VREF ib_csa rst csa

* shaper
xshaper VDD VSS csa_out sh VREF ib_sh TP0 TP1 TP2 shaper

* discriminator with its trim
xdisc VDD VSS sh VTH trimp trimn ib_disc hit_raw disc
xdac VDD VSS d0_buf d1_buf d2_buf d3_buf d4_buf half_buf TRIM_EN ib_dac trimp trimn trimdac

* drive the trim inputs from standard cells
xdrv0 D0 VSS VSS VDD VDD d0_buf sky130_fd_sc_hd__buf_1
xdrv1 D1 VSS VSS VDD VDD d1_buf sky130_fd_sc_hd__buf_1
xdrv2 D2 VSS VSS VDD VDD d2_buf sky130_fd_sc_hd__buf_1
xdrv3 D3 VSS VSS VDD VDD d3_buf sky130_fd_sc_hd__buf_1
xdrv4 D4 VSS VSS VDD VDD d4_buf sky130_fd_sc_hd__buf_1
xdrvh HALF VSS VSS VDD VDD half_buf sky130_fd_sc_hd__buf_1

* buffer the hit bit into the logic
xhitbuf hit_raw VSS VSS VDD VDD HIT sky130_fd_sc_hd__buf_2

* estimated wire loads between blocks, 10 fF per net
cw_csa_out csa_out VSS 10f
cw_sh sh VSS 10f
cw_trimp trimp VSS 10f
cw_trimn trimn VSS 10f
cw_hit hit_raw VSS 10f
cw_ib_csa ib_csa VSS 10f
cw_ib_sh ib_sh VSS 10f
cw_ib_disc ib_disc VSS 10f
cw_ib_dac ib_dac VSS 10f
.ends despik_front
