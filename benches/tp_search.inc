* Peaking-time trim search

* Try every tp code on the first 4 fC pulse and keep the one whose peaking time
* lies nearest 50 ns, as a wafer test would. The deck exports t_search (the
* pulse's step) and step_4fc (its height) with .csparam and names the nodes step
* and xfront.sh.
.control
set tp_best = 0
set error_best = 1000
let search_stop = t_search + 200n
let search_level = -0.5 * step_4fc
foreach code 0 1 2 3 4 5 6 7
  alterparam tp = $code
  reset
  tran 0.5n $&const.search_stop
  meas tran search_step when v(step) = $&const.search_level fall = 1
  meas tran search_peak min_at v(xfront.sh) from = $&const.t_search to = $&const.search_stop
  let peaking_ns = (search_peak - search_step) * 1e9
  let error_ns = abs(peaking_ns - 50)
  echo "tp search: code $code, peaking $&peaking_ns ns"
  if error_ns < $error_best
    set error_best = "$&error_ns"
    set tp_best = $code
  end
  destroy
end
alterparam tp = $tp_best
reset
echo "tp_code = $tp_best"
.endc
