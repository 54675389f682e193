* Despik threshold trim DAC

.subckt trimdac VDD VSS D0 D1 D2 D3 D4 HALF EN IB TRIMP TRIMN VREF

* unit current from VREF across a poly resistor of the bias resistor's type
* I_unit follows 1/R as the disc pair's gm does under the constant-gm bias, so the LSB at the disc input holds over corners
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XMT ota_tail IB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.5 nf=1

* error amplifier, holds vr at VREF
XMA ota_out VREF ota_tail ota_tail sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1
XMF ota_mirror vr ota_tail ota_tail sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1
XMC ota_mirror ota_mirror VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
XMD ota_out ota_mirror VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1

* compensation, makes ota_out the dominant pole
XMCC VDD ota_out VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=6 nf=1

* 3.1 uA into the resistor at tt, copied to the unit diode
XMP vr ota_out VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1
XMP2 nbias ota_out VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1

* nine copies of the bias block's R_bias unit, 219 kOhm at tt
XR0 vr r1 VSS sky130_fd_pr__res_high_po_0p35 L=23.5 mult=1
XR1 r1 r2 VSS sky130_fd_pr__res_high_po_0p35 L=23.5 mult=1
XR2 r2 r3 VSS sky130_fd_pr__res_high_po_0p35 L=23.5 mult=1
XR3 r3 r4 VSS sky130_fd_pr__res_high_po_0p35 L=23.5 mult=1
XR4 r4 r5 VSS sky130_fd_pr__res_high_po_0p35 L=23.5 mult=1
XR5 r5 r6 VSS sky130_fd_pr__res_high_po_0p35 L=23.5 mult=1
XR6 r6 r7 VSS sky130_fd_pr__res_high_po_0p35 L=23.5 mult=1
XR7 r7 r8 VSS sky130_fd_pr__res_high_po_0p35 L=23.5 mult=1
XR8 r8 VSS VSS sky130_fd_pr__res_high_po_0p35 L=23.5 mult=1

* unit diode, 16 half units in parallel set about 0.2 uA a half unit
XMD0 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMD1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMD2 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMD3 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMD4 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMD5 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMD6 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMD7 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMD8 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMD9 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMD10 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMD11 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMD12 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMD13 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMD14 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMD15 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1

* invert the enable
XMENIN en_b EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMENIP en_b EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1

* bit 0, 1 units as two halves of 1
* half a steers with the bit and goes to TRIMP when disabled, half b steers with the bit and goes to TRIMN
XMI0N d0_b D0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMI0P d0_b D0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMGA0NA a0_p EN a0_p_mid VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMGA0NB a0_p_mid d0_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMGA0PA a0_p EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMGA0PB a0_p d0_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMHA0NA a0_n en_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMHA0NB a0_n D0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMHA0PA a0_n en_b a0_n_mid VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XMHA0PB a0_n_mid D0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XMGB0NA b0_p en_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMGB0NB b0_p d0_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMGB0PA b0_p en_b b0_p_mid VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XMGB0PB b0_p_mid d0_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XMHB0NA b0_n EN b0_n_mid VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMHB0NB b0_n_mid D0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMHB0PA b0_n EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMHB0PB b0_n D0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
* long units at a high overdrive, about 1 % sigma a half unit
XMUA0_0 sa0 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB0_0 sb0 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
* minimum switches, at most 3 uA each, to keep TRIMP and TRIMN light
XMSA0P TRIMP a0_p sa0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMSA0N TRIMN a0_n sa0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMSB0P TRIMP b0_p sb0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMSB0N TRIMN b0_n sb0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1

* bit 1, 2 units as two halves of 2
* half a steers with the bit and goes to TRIMP when disabled, half b steers with the bit and goes to TRIMN
XMI1N d1_b D1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMI1P d1_b D1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMGA1NA a1_p EN a1_p_mid VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMGA1NB a1_p_mid d1_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMGA1PA a1_p EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMGA1PB a1_p d1_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMHA1NA a1_n en_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMHA1NB a1_n D1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMHA1PA a1_n en_b a1_n_mid VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XMHA1PB a1_n_mid D1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XMGB1NA b1_p en_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMGB1NB b1_p d1_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMGB1PA b1_p en_b b1_p_mid VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XMGB1PB b1_p_mid d1_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XMHB1NA b1_n EN b1_n_mid VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMHB1NB b1_n_mid D1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMHB1PA b1_n EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMHB1PB b1_n D1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMUA1_0 sa1 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA1_1 sa1 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB1_0 sb1 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB1_1 sb1 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMSA1P TRIMP a1_p sa1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMSA1N TRIMN a1_n sa1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMSB1P TRIMP b1_p sb1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMSB1N TRIMN b1_n sb1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1

* bit 2, 4 units as two halves of 4
* half a steers with the bit and goes to TRIMP when disabled, half b steers with the bit and goes to TRIMN
XMI2N d2_b D2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMI2P d2_b D2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMGA2NA a2_p EN a2_p_mid VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMGA2NB a2_p_mid d2_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMGA2PA a2_p EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMGA2PB a2_p d2_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMHA2NA a2_n en_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMHA2NB a2_n D2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMHA2PA a2_n en_b a2_n_mid VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XMHA2PB a2_n_mid D2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XMGB2NA b2_p en_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMGB2NB b2_p d2_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMGB2PA b2_p en_b b2_p_mid VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XMGB2PB b2_p_mid d2_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XMHB2NA b2_n EN b2_n_mid VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMHB2NB b2_n_mid D2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMHB2PA b2_n EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMHB2PB b2_n D2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMUA2_0 sa2 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA2_1 sa2 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA2_2 sa2 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA2_3 sa2 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB2_0 sb2 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB2_1 sb2 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB2_2 sb2 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB2_3 sb2 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMSA2P TRIMP a2_p sa2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMSA2N TRIMN a2_n sa2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMSB2P TRIMP b2_p sb2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMSB2N TRIMN b2_n sb2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1

* bit 3, 8 units as two halves of 8
* half a steers with the bit and goes to TRIMP when disabled, half b steers with the bit and goes to TRIMN
XMI3N d3_b D3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMI3P d3_b D3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMGA3NA a3_p EN a3_p_mid VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMGA3NB a3_p_mid d3_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMGA3PA a3_p EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMGA3PB a3_p d3_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMHA3NA a3_n en_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMHA3NB a3_n D3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMHA3PA a3_n en_b a3_n_mid VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XMHA3PB a3_n_mid D3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XMGB3NA b3_p en_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMGB3NB b3_p d3_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMGB3PA b3_p en_b b3_p_mid VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XMGB3PB b3_p_mid d3_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XMHB3NA b3_n EN b3_n_mid VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMHB3NB b3_n_mid D3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMHB3PA b3_n EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMHB3PB b3_n D3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMUA3_0 sa3 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA3_1 sa3 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA3_2 sa3 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA3_3 sa3 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA3_4 sa3 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA3_5 sa3 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA3_6 sa3 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA3_7 sa3 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB3_0 sb3 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB3_1 sb3 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB3_2 sb3 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB3_3 sb3 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB3_4 sb3 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB3_5 sb3 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB3_6 sb3 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB3_7 sb3 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMSA3P TRIMP a3_p sa3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMSA3N TRIMN a3_n sa3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMSB3P TRIMP b3_p sb3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMSB3N TRIMN b3_n sb3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1

* bit 4, 16 units as two halves of 16
* half a steers with the bit and goes to TRIMP when disabled, half b steers with the bit and goes to TRIMN
XMI4N d4_b D4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMI4P d4_b D4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMGA4NA a4_p EN a4_p_mid VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMGA4NB a4_p_mid d4_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMGA4PA a4_p EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMGA4PB a4_p d4_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMHA4NA a4_n en_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMHA4NB a4_n D4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMHA4PA a4_n en_b a4_n_mid VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XMHA4PB a4_n_mid D4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XMGB4NA b4_p en_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMGB4NB b4_p d4_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMGB4PA b4_p en_b b4_p_mid VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XMGB4PB b4_p_mid d4_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XMHB4NA b4_n EN b4_n_mid VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMHB4NB b4_n_mid D4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMHB4PA b4_n EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMHB4PB b4_n D4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMUA4_0 sa4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA4_1 sa4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA4_2 sa4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA4_3 sa4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA4_4 sa4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA4_5 sa4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA4_6 sa4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA4_7 sa4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA4_8 sa4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA4_9 sa4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA4_10 sa4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA4_11 sa4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA4_12 sa4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA4_13 sa4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA4_14 sa4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUA4_15 sa4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB4_0 sb4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB4_1 sb4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB4_2 sb4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB4_3 sb4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB4_4 sb4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB4_5 sb4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB4_6 sb4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB4_7 sb4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB4_8 sb4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB4_9 sb4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB4_10 sb4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB4_11 sb4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB4_12 sb4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB4_13 sb4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB4_14 sb4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUB4_15 sb4 nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMSA4P TRIMP a4_p sa4 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMSA4N TRIMN a4_n sa4 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMSB4P TRIMP b4_p sb4 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMSB4N TRIMN b4_n sb4 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1

* half-step cell, one unit as two halves
* HALF moves half a to TRIMN, half b stays on TRIMN through an always-on switch for equal drops
XMIHN half_b HALF VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMIHP half_b HALF VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMGAHNA ah_p EN ah_p_mid VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMGAHNB ah_p_mid HALF VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMGAHPA ah_p EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMGAHPB ah_p HALF VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMHAHNA ah_n en_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMHAHNB ah_n half_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMHAHPA ah_n en_b ah_n_mid VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XMHAHPB ah_n_mid half_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XMUAH_0 sah nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMUBH_0 sbh nbias VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XMSAHP TRIMP ah_p sah VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMSAHN TRIMN ah_n sah VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMSBHN TRIMN VDD sbh VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1

* wire load estimates
Cw_nbias nbias VSS 10f
Cw_vr vr VSS 5f
Cw_ota_out ota_out VSS 2f
Cw_ota_mirror ota_mirror VSS 1f
Cw_ota_tail ota_tail VSS 1f
Cw_en_b en_b VSS 1f
Cw_a0_p_mid a0_p_mid VSS 1f
Cw_a0_n_mid a0_n_mid VSS 1f
Cw_b0_p_mid b0_p_mid VSS 1f
Cw_b0_n_mid b0_n_mid VSS 1f
Cw_d0_b d0_b VSS 1f
Cw_a0_p a0_p VSS 1f
Cw_a0_n a0_n VSS 1f
Cw_b0_p b0_p VSS 1f
Cw_b0_n b0_n VSS 1f
Cw_sa0 sa0 VSS 1f
Cw_sb0 sb0 VSS 1f
Cw_a1_p_mid a1_p_mid VSS 1f
Cw_a1_n_mid a1_n_mid VSS 1f
Cw_b1_p_mid b1_p_mid VSS 1f
Cw_b1_n_mid b1_n_mid VSS 1f
Cw_d1_b d1_b VSS 1f
Cw_a1_p a1_p VSS 1f
Cw_a1_n a1_n VSS 1f
Cw_b1_p b1_p VSS 1f
Cw_b1_n b1_n VSS 1f
Cw_sa1 sa1 VSS 1f
Cw_sb1 sb1 VSS 1f
Cw_a2_p_mid a2_p_mid VSS 1f
Cw_a2_n_mid a2_n_mid VSS 1f
Cw_b2_p_mid b2_p_mid VSS 1f
Cw_b2_n_mid b2_n_mid VSS 1f
Cw_d2_b d2_b VSS 1f
Cw_a2_p a2_p VSS 1f
Cw_a2_n a2_n VSS 1f
Cw_b2_p b2_p VSS 1f
Cw_b2_n b2_n VSS 1f
Cw_sa2 sa2 VSS 1f
Cw_sb2 sb2 VSS 1f
Cw_a3_p_mid a3_p_mid VSS 1f
Cw_a3_n_mid a3_n_mid VSS 1f
Cw_b3_p_mid b3_p_mid VSS 1f
Cw_b3_n_mid b3_n_mid VSS 1f
Cw_d3_b d3_b VSS 1f
Cw_a3_p a3_p VSS 1f
Cw_a3_n a3_n VSS 1f
Cw_b3_p b3_p VSS 1f
Cw_b3_n b3_n VSS 1f
Cw_sa3 sa3 VSS 1f
Cw_sb3 sb3 VSS 1f
Cw_a4_p_mid a4_p_mid VSS 1f
Cw_a4_n_mid a4_n_mid VSS 1f
Cw_b4_p_mid b4_p_mid VSS 1f
Cw_b4_n_mid b4_n_mid VSS 1f
Cw_d4_b d4_b VSS 1f
Cw_a4_p a4_p VSS 1f
Cw_a4_n a4_n VSS 1f
Cw_b4_p b4_p VSS 1f
Cw_b4_n b4_n VSS 1f
Cw_sa4 sa4 VSS 1f
Cw_sb4 sb4 VSS 1f
Cw_ah_p_mid ah_p_mid VSS 1f
Cw_ah_n_mid ah_n_mid VSS 1f
Cw_half_b half_b VSS 1f
Cw_ah_p ah_p VSS 1f
Cw_ah_n ah_n VSS 1f
Cw_sah sah VSS 1f
Cw_sbh sbh VSS 1f

.ends
