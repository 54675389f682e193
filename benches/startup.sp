* Bias start-up

* set the ramps, the settling origins and the averaging window
.param ramp_fast=1u ramp_slow=1m
.csparam origin_a = {0.99 * ramp_fast}
.csparam origin_b = {0.99 * ramp_slow}
.csparam origin_c = 0
.csparam window = 20u

* fast ramp, slow ramp, and full supply from t = 0 with the loop held dead
vsupply_a vdd_a 0 pwl(0 0 {ramp_fast} {vdd})
vsupply_b vdd_b 0 pwl(0 0 {ramp_slow} {vdd})
vsupply_c vdd_c 0 {vdd}

xbias_a vdd_a 0 ib_a1 ib_a2 ib_a3 ib_a4 bias
xbias_b vdd_b 0 ib_b1 ib_b2 ib_b3 ib_b4 bias
xbias_c vdd_c 0 ib_c1 ib_c2 ib_c3 ib_c4 bias

* Start case c with the mirror gates at the supply and the NMOS gates at ground, so that only the
* start-up circuit can bring the loop up.
.ic v(xbias_c.gp)={vdd} v(xbias_c.gn)=0 v(xbias_c.cn)=0

* receive each output in a diode-connected PMOS, as the blocks do
vsense_a1 vdd_a source_a1 0
xload_a1 ib_a1 ib_a1 source_a1 vdd_a sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vsense_a2 vdd_a source_a2 0
xload_a2 ib_a2 ib_a2 source_a2 vdd_a sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vsense_a3 vdd_a source_a3 0
xload_a3 ib_a3 ib_a3 source_a3 vdd_a sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vsense_a4 vdd_a source_a4 0
xload_a4 ib_a4 ib_a4 source_a4 vdd_a sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

vsense_b1 vdd_b source_b1 0
xload_b1 ib_b1 ib_b1 source_b1 vdd_b sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vsense_b2 vdd_b source_b2 0
xload_b2 ib_b2 ib_b2 source_b2 vdd_b sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vsense_b3 vdd_b source_b3 0
xload_b3 ib_b3 ib_b3 source_b3 vdd_b sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vsense_b4 vdd_b source_b4 0
xload_b4 ib_b4 ib_b4 source_b4 vdd_b sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

vsense_c1 vdd_c source_c1 0
xload_c1 ib_c1 ib_c1 source_c1 vdd_c sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vsense_c2 vdd_c source_c2 0
xload_c2 ib_c2 ib_c2 source_c2 vdd_c sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vsense_c3 vdd_c source_c3 0
xload_c3 ib_c3 ib_c3 source_c3 vdd_c sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vsense_c4 vdd_c source_c4 0
xload_c4 ib_c4 ib_c4 source_c4 vdd_c sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Gear integration: with trapezoidal steps, the sense sources feeding junction capacitance ring from step to step.
.options method=gear
.control
save vdd_a ib_a1 ib_a4 vsense_a1#branch vsense_a2#branch vsense_a3#branch vsense_a4#branch
save vsense_b1#branch vsense_b2#branch vsense_b3#branch vsense_b4#branch
save vsense_c1#branch vsense_c2#branch vsense_c3#branch vsense_c4#branch
tran 10n 1.06m 0 1u uic

* Settling is timed from 99 % of the supply (case c from t = 0). The final value is the mean over
* the last window; an output below 1 uA there is dead, and one still moving in the window never
* settled. Either gives 1e6 so that the row fails.
let stop = time[length(time) - 1]
let average_from = stop - window
let worst = 0
foreach case a b c
  let origin = origin_$case
  foreach output 1 2 3 4
    let current = i(vsense_$case$output)
    meas tran final avg current from=$&average_from to=$&stop
    let bad = abs(current - final) gt 0.02 * abs(final)
    let last_bad = vecmax(bad * (time ge origin) * time)
    let settle = last_bad - origin
    if last_bad le origin
      let settle = 0
    end
    if (abs(final) lt 1u) or (last_bad gt stop - window)
      let settle = 1
    end
    echo case $case output $output final $&final settle_s $&settle
    if settle gt worst
      let worst = settle
    end
  end
end
let settle_us = worst * 1e6
echo settle_us = $&settle_us
.endc

.end
