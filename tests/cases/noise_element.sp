res_xhigh_po segment noise with its added twin against a plain resistor
.include corner.spice
.include xhigh_noise_source.spice
.param seglength=339

* kit segment, probed at a; the plain resistor at b
vbias top 0 dc 0
xseg a top 0 sky130_fd_pr__res_xhigh_po_0p35 l={seglength} mult=1
xtwin a top xhigh_noise_source r={(sw_sky130_fd_pr__res_xhigh_po_rs*(seglength-0.0592)/(0.35-0.056+2*sw_polycd-0.0672*0.34))+(2*188.2*sw_poly_head_res/((0.35-0.056+2*sw_polycd-0.0672*0.34)+1.41))}
vsilent top2 0 dc 0
xbare c top2 0 sky130_fd_pr__res_xhigh_po_0p35 l={seglength} mult=1
rplain b 0 1meg
vin in 0 dc 0 ac 1
rin in a 1e15
rin2 in b 1e15
rin3 in c 1e15
vdrive d 0 dc 0.1
xprobe d 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={seglength} mult=1

.control
op
let rseg = 0.1 / abs(i(vdrive))
echo "segment_ohm = $&rseg"
alter rplain = $&rseg
noise v(a) vin lin 2 1k 2k
noise v(b) vin lin 2 1k 2k
noise v(c) vin lin 2 1k 2k
let twin = noise1.onoise_spectrum[0]
let plain = noise3.onoise_spectrum[0]
let bare = noise5.onoise_spectrum[0]
echo "twin_density = $&twin"
echo "plain_density = $&plain"
echo "bare_density = $&bare"
.endc
.end
