Despik operating point: tail and fold headroom

.include ../spice/channel.spice
.include front_rig.inc

* counting state: reset open, trim at mid-code and enabled, VTH below VREF
.param vref=0.675 vth_shift=-0.02 tp=3 code=16 trim_on=1
vstep step_drive 0 0
vreset rst_drive 0 {vdd}
rreset rst_drive rst_n 1k

* Replicas of one part of each discriminator input, held at that part's own terminal voltages:
* the drawn discriminator's extraction numbers its devices, so its pair has no name to probe
ereplica_source replica_source 0 xfront.xdisc.tail 0 1
ereplica_gate_p replica_gate_p 0 xfront.sh 0 1
ereplica_drain_p replica_drain_p 0 xfront.trimp 0 1
ereplica_gate_n replica_gate_n 0 vth 0 1
ereplica_drain_n replica_drain_n 0 xfront.trimn 0 1
xreplica_p replica_drain_p replica_gate_p replica_source replica_source sky130_fd_pr__pfet_01v8_lvt l=1 w=16 nf=1
xreplica_n replica_drain_n replica_gate_n replica_source replica_source sky130_fd_pr__pfet_01v8_lvt l=1 w=16 nf=1

.control
op

* tail current sources, source to drain
let csa_tail_vsd = v(vdd) - v(xfront.xcsa.tail)
let shaper_tail_vsd = v(vdd) - v(xfront.xshaper.tail)
let disc_tail_vsd = v(vdd) - v(xfront.xdisc.tail)
echo "csa_tail_vsd = $&csa_tail_vsd"
echo "shaper_tail_vsd = $&shaper_tail_vsd"
echo "disc_tail_vsd = $&disc_tail_vsd"

* input pairs, source to drain
let csa_pair_vsd = v(xfront.xcsa.tail) - v(xfront.xcsa.fa)
let shaper_pair_vsd = v(xfront.xshaper.tail) - v(xfront.xshaper.x1)
echo "csa_pair_vsd = $&csa_pair_vsd"
echo "shaper_pair_vsd = $&shaper_pair_vsd"

* saturation margin of each input pair device, |Vds| - |Vdsat|, the worse side
let csa_m1 = abs(@m.xfront.xcsa.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xfront.xcsa.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let csa_m2 = abs(@m.xfront.xcsa.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xfront.xcsa.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let csa_pair_margin_mv = 1e3 * min(csa_m1, csa_m2)
let shaper_m1 = abs(@m.xfront.xshaper.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xfront.xshaper.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let shaper_m2 = abs(@m.xfront.xshaper.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xfront.xshaper.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let shaper_pair_margin_mv = 1e3 * min(shaper_m1, shaper_m2)
let disc_m1 = abs(@m.xreplica_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xreplica_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let disc_m2 = abs(@m.xreplica_n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xreplica_n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let disc_pair_margin_mv = 1e3 * min(disc_m1, disc_m2)
echo "csa_pair_margin_mv = $&csa_pair_margin_mv"
echo "shaper_pair_margin_mv = $&shaper_pair_margin_mv"
echo "disc_pair_margin_mv = $&disc_pair_margin_mv"

* preamplifier fold node and output levels
let csa_fold_v = v(xfront.xcsa.fa)
let csa_out_v = v(xfront.csa_out)
let sh_v = v(xfront.sh)
echo "csa_fold_v = $&csa_fold_v"
echo "csa_out_v = $&csa_out_v"
echo "sh_v = $&sh_v"
.endc
.end
