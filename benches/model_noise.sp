Despik model bench: output noise at SH

.include ../spice/channel.spice
.include front_rig.inc
.include xhigh_noise_source.spice
.include ../build/benches/xhigh_noise.inc

* ngspice runs .noise only with its Sparse solver, not with the KLU that the sign-off sets
.option sparse

* The bench script sets tp in front of this deck, from its pulse run's search.
.param vref=0.675 vth_shift=-0.02 code=16 trim_on=0
vstep step_drive 0 dc 0 ac 1
vreset rst_n 0 {vdd}

.control
noise v(xfront.sh) vstep dec 20 1k 10g
setplot noise2
let noise_sh_mv = onoise_total * 1e3
echo "noise_sh_mv = $&noise_sh_mv"
.endc
.end
