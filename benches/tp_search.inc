* Peaking-time trim search

* Pick the tp code whose peaking time on the first 4 fC pulse lies nearest
* 50 ns, as a wafer test would. Peaking time rises with the code (each code
* bit adds R3a and R7 segments), so a binary search finds the first code at
* or above 50 ns in three runs, and that code's lower neighbour is the only
* other candidate. The deck exports t_search (the pulse's step) and step_4fc
* (its height) with .csparam and names the nodes step and xfront.sh.
.control
setplot const
let tried = vector(8) * 0 - 1
let search_stop = t_search + 200n
let search_level = -0.5 * step_4fc
let low = 0
let high = 7
let runs = 0
let peaking_ns = 0
while runs < 5
  * next code: the bisection while it is open, then the candidates left
  if low < high
    let next = floor((low + high) / 2)
  else
    let next = low
    if tried[low] >= 0
      let next = low - 1
    end
    if next < 0
      break
    end
    if tried[next] >= 0
      break
    end
  end
  set code = "$&next"
  alterparam tp = $code
  reset
  tran 0.5n $&const.search_stop
  meas tran search_step when v(step) = $&const.search_level fall = 1
  meas tran search_peak min_at v(xfront.sh) from = $&const.t_search to = $&const.search_stop
  let const.peaking_ns = (search_peak - search_step) * 1e9
  destroy
  setplot const
  echo "tp search: code $code, peaking $&peaking_ns ns"
  let tried[$code] = peaking_ns
  let runs = runs + 1
  if low < high
    if peaking_ns < 50
      let low = $code + 1
    else
      let high = $code
    end
  end
end

* nearest of the first code at or above 50 ns and its lower neighbour
set tp_best = "$&low"
if low > 0
  let below = low - 1
  if abs(tried[below] - 50) <= abs(tried[low] - 50)
    set tp_best = "$&below"
  end
end
alterparam tp = $tp_best
reset
echo "tp_code = $tp_best"
.endc
