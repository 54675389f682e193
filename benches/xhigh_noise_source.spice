* Noise-only twin of a resistor

* Inject the thermal noise current of r between a and b with no conductance
* between them. The twin sits in a loop shorted by vsense, so it loads nothing;
* fcopy repeats its noise current across the segment.
.subckt xhigh_noise_source a b r=1e6
vsense loop 0 0
rtwin loop 0 {r}
fcopy a b vsense 1
.ends xhigh_noise_source
