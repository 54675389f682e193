* Peaking-time trim search inside one transient

* The calibration logic runs through d_cosim, which does not survive a reset,
* so the codes are set one by one at stops of a single run. The deck exports
* t_first and spacing (one 4 fC pulse per code, code k at t_first + k spacing),
* step_4fc, t_decide, t_stop and vdd_level with .csparam, and names the nodes
* step and xchan.xfront.sh and the sources vtp0 to vtp2 and vcharge.
.control

* stop before each search pulse to set its code, and once to decide
foreach code 1 2 3 4 5 6 7
  let stop_at = const.t_first + $code * const.spacing - 250n
  stop when time = $&stop_at
end
stop when time = $&const.t_decide

* Start with every node at 0 V, as at power-up. With VDD at 0 V the feedback
* network floats, and an operating point lands on a false solution far outside
* the res_xhigh_po model's range.
* The bridges force trtol to 1, so the clock's edges would set the step everywhere:
* a looser xtrtol and a 10 ns maximum step keep the run short.
set xtrtol=7
tran 0.5n $&const.t_stop 0 10n uic

* set the codes one by one
foreach code 1 2 3 4 5 6 7
  let tp0_level = const.vdd_level * ($code - 2 * floor($code / 2))
  let tp1_level = const.vdd_level * (floor($code / 2) - 2 * floor($code / 4))
  let tp2_level = const.vdd_level * floor($code / 4)
  alter vtp0 dc = $&tp0_level
  alter vtp1 dc = $&tp1_level
  alter vtp2 dc = $&tp2_level
  resume
end

* Keep the code whose 4 fC peaking time lies nearest 50 ns. The window ends
* before the next code is set, whose switching disturbs SH. The steps are up to
* 5 ns long here, so the peak is where SH's slope crosses zero, and the charge
* window's ends fall on the threshold noise's steps: trapezoidal integration
* makes the injection current ring from step to step, and only between time
* points does its integral come out exact.
set tp_best = 0
set error_best = 1000
set gain_best = 0
let sh_slope = deriv(v(xchan.xfront.sh))
foreach code 0 1 2 3 4 5 6 7
  let pulse_at = const.t_first + $code * const.spacing
  let pulse_end = pulse_at + 200n
  let pulse_before = pulse_at - 100n
  let level = -const.step_4fc * ($code + 0.5)
  meas tran search_step when v(step) = $&level fall = 1
  let peak_from = pulse_at + 10n
  meas tran search_peak when sh_slope = 0 rise = 1 from = $&peak_from to = $&pulse_end
  meas tran search_depth min v(xchan.xfront.sh) from = $&pulse_at to = $&pulse_end
  meas tran search_base avg v(xchan.xfront.sh) from = $&pulse_before to = $&pulse_at
  let charge_from = pulse_at - 15n
  let charge_to = pulse_at + 65n
  meas tran search_charge integ i(vcharge) from = $&charge_from to = $&charge_to
  let peaking_ns = (search_peak - search_step) * 1e9
  let gain = (search_base - search_depth) / abs(search_charge) * 1e-15
  let error_ns = abs(peaking_ns - 50)
  echo "tp search: code $code, peaking $&peaking_ns ns, gain $&gain V/fC"
  if error_ns < $error_best
    set error_best = "$&error_ns"
    set gain_best = "$&gain"
    set tp_best = $code
  end
end
echo "tp_code = $tp_best"

* apply it and run on
let tp0_level = const.vdd_level * ($tp_best - 2 * floor($tp_best / 2))
let tp1_level = const.vdd_level * (floor($tp_best / 2) - 2 * floor($tp_best / 4))
let tp2_level = const.vdd_level * floor($tp_best / 4)
alter vtp0 dc = $&tp0_level
alter vtp1 dc = $&tp1_level
alter vtp2 dc = $&tp2_level
resume
.endc
