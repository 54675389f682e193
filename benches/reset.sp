Despik preamplifier held in reset

* The supply is on from t = 0 with every node at 0 V, and RST_N holds the preamplifier in reset
* until t_release. A 4 fC charge arrives at t_kick, while the reset switch is closed: the
* preamplifier must take it and be still again within 1 us (no ringing, no limit cycle), and SH
* must not jump when reset opens.

.include ../spice/channel.spice
.include front_rig.inc

.param vref=0.675 vth_shift=-0.02 tp=3 code=16 trim_on=0
* 18.9 mV of step per fC, as the injection MIM is 53 fF at tt
.param vq_per_fc=0.0189 t_kick=6u t_release=8u
.csparam t_kick = {t_kick}
.csparam t_release = {t_release}
vstep step_drive 0 pwl(0 0 {t_kick} 0 {t_kick + 1n} {-4 * vq_per_fc})
vreset rst_drive 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})
rreset rst_drive rst_n 1k

.control
save v(xfront.csa_out) v(xfront.sh) v(in)
tran 0.5n 9u uic
let still_from = const.t_kick + 1u
let still_to = const.t_release - 50n
let open_to = const.t_release + 1u
meas tran ripple pp v(xfront.csa_out) from = $&still_from to = $&still_to
meas tran sh_before avg v(xfront.sh) from = $&still_from to = $&still_to
meas tran sh_low min v(xfront.sh) from = $&const.t_release to = $&open_to
meas tran sh_high max v(xfront.sh) from = $&const.t_release to = $&open_to
let ripple_uv = ripple * 1e6
let jump_down = sh_before - sh_low
let jump_up = sh_high - sh_before
let jump_mv = jump_down * 1e3
if jump_up > jump_down
let jump_mv = jump_up * 1e3
end
echo "ripple_uv = $&ripple_uv"
echo "release_jump_mv = $&jump_mv"
.endc
.end
