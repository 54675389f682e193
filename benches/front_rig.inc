* Front-end test rig

* supply and references, each through its source impedance
vsupply vdd 0 {vdd}
vref_source vref_drive 0 {vref}
rvref vref_drive vref 1k
vth_source vth_drive 0 {vref + vth_shift}
rvth vth_drive vth 1k

* peaking code, trim code and trim enable, static through 1 kOhm
vtp0 tp0_drive 0 {vdd * (tp - 2 * floor(tp / 2))}
vtp1 tp1_drive 0 {vdd * (floor(tp / 2) - 2 * floor(tp / 4))}
vtp2 tp2_drive 0 {vdd * floor(tp / 4)}
rtp0 tp0_drive tp0 1k
rtp1 tp1_drive tp1 1k
rtp2 tp2_drive tp2 1k
vd0 d0_drive 0 {vdd * (code - 2 * floor(code / 2))}
vd1 d1_drive 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vd2 d2_drive 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vd3 d3_drive 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vd4 d4_drive 0 {vdd * floor(code / 16)}
vhalf half_drive 0 0
vhyst hyst_drive 0 0
ven en_drive 0 {vdd * trim_on}
rd0 d0_drive d0 1k
rd1 d1_drive d1 1k
rd2 d2_drive d2 1k
rd3 d3_drive d3 1k
rd4 d4_drive d4 1k
rhalf half_drive half 1k
rhyst hyst_drive hyst 1k
ren en_drive trim_en 1k

* test charge through the MIM injection capacitor, beside the detector
rstep step_drive step 50
vcharge step inj 0
xcinj in inj sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1
cdetector in 0 1p

* the channel, its hit bit loaded by the logic's input cell
xfront vdd 0 in vref vth rst_n tp0 tp1 tp2 d0 d1 d2 d3 d4 half trim_en hyst hit despik_front
xhitload hit 0 0 vdd vdd hit_load sky130_fd_sc_hd__buf_1

* operating point started at the reference level on the signal path: from a cold
* start at ss_cold, Newton's first steps drive the xhigh poly body term of the
* shaper's input string out of range (5.9e227 to the power 2) before gmin stepping
.nodeset v(xfront.csa_out)={vref} v(xfront.xshaper.vn)={vref} v(xfront.sh)={vref}
