* Despik channel

* Analog front end and its standard-cell interface
* Pins: supply, detector input, references, reset, peaking trim, trim code
* from the logic (logic levels), trim enable, hysteresis, and the buffered hit bit.
.subckt despik_front VDD VSS IN VREF VTH RST_N TP0 TP1 TP2 D0 D1 D2 D3 D4 HALF TRIM_EN HYST HIT

* bias
xbias VDD VSS ib_csa ib_sh ib_disc ib_dac bias

* preamplifier, reset while RST_N is low
xrstinv RST_N VSS VSS VDD VDD rst sky130_fd_sc_hd__inv_2
xcsa VDD VSS IN csa_out VREF ib_csa rst csa

* shaper
xshaper VDD VSS csa_out sh VREF ib_sh TP0 TP1 TP2 shaper

* discriminator with its trim
xdisc VDD VSS sh VTH trimp trimn ib_disc hyst_buf hit_raw disc
xdac VDD VSS d0_buf d1_buf d2_buf d3_buf d4_buf half_buf TRIM_EN ib_dac trimp trimn VREF trimdac


* drive the trim inputs from standard cells
xdrv0 D0 VSS VSS VDD VDD d0_buf sky130_fd_sc_hd__buf_1
xdrv1 D1 VSS VSS VDD VDD d1_buf sky130_fd_sc_hd__buf_1
xdrv2 D2 VSS VSS VDD VDD d2_buf sky130_fd_sc_hd__buf_1
xdrv3 D3 VSS VSS VDD VDD d3_buf sky130_fd_sc_hd__buf_1
xdrv4 D4 VSS VSS VDD VDD d4_buf sky130_fd_sc_hd__buf_1
xdrvh HALF VSS VSS VDD VDD half_buf sky130_fd_sc_hd__buf_1
xdrvhyst HYST VSS VSS VDD VDD hyst_buf sky130_fd_sc_hd__buf_1

* buffer the hit bit into the logic
xhitbuf hit_raw VSS VSS VDD VDD HIT sky130_fd_sc_hd__buf_2

* estimated wire loads between blocks, 10 fF per net
cw_csa_out csa_out VSS 10f
cw_sh sh VSS 10f
cw_trimp trimp VSS 10f
cw_trimn trimn VSS 10f
cw_hit hit_raw VSS 10f
cw_hyst hyst_buf VSS 10f
cw_ib_csa ib_csa VSS 10f
cw_ib_sh ib_sh VSS 10f
cw_ib_disc ib_disc VSS 10f
cw_ib_dac ib_dac VSS 10f
.ends despik_front

* Whole channel: front end and calibration logic
* The logic runs in Icarus through d_cosim; standard cells buffer every pin
* between it and the analog blocks, so the bridges see cell-driven edges.
.subckt despik_channel VDD VSS IN VREF VTH CLK RST_N CAL_EN TRIM_EN HYST_EN TP0 TP1 TP2
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CAL_DONE HIT
xfront VDD VSS IN VREF VTH rst_n_buf TP0 TP1 TP2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 half
+ TRIM_EN hyst HIT despik_front

* hysteresis only once calibrated and enabled
xhystgate CAL_DONE HYST_EN VSS VSS VDD VDD hyst sky130_fd_sc_hd__and2_1

* input cells of the logic
xclkbuf CLK VSS VSS VDD VDD clk_buf sky130_fd_sc_hd__buf_2
xrstbuf RST_N VSS VSS VDD VDD rst_n_buf sky130_fd_sc_hd__buf_1
xenbuf CAL_EN VSS VSS VDD VDD cal_en_buf sky130_fd_sc_hd__buf_1
xhitin HIT VSS VSS VDD VDD hit_buf sky130_fd_sc_hd__buf_1

* calibration logic
ain [clk_buf rst_n_buf cal_en_buf hit_buf] [clk_d rst_n_d cal_en_d hit_d] despik_to_logic
acal [clk_d rst_n_d cal_en_d hit_d] [trim4_d trim3_d trim2_d trim1_d trim0_d half_d done_d] despik_cal
aout [trim4_d trim3_d trim2_d trim1_d trim0_d half_d done_d] [TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 half CAL_DONE]
+ despik_from_logic
.model despik_to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model despik_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/despik_cal.vvp"]
.model despik_from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

* estimated wire loads of the logic pins
cw_trim0 TRIM0 VSS 10f
cw_trim1 TRIM1 VSS 10f
cw_trim2 TRIM2 VSS 10f
cw_trim3 TRIM3 VSS 10f
cw_trim4 TRIM4 VSS 10f
cw_half half VSS 10f
cw_done CAL_DONE VSS 10f
cw_hyst hyst VSS 10f
.ends despik_channel
