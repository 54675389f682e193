Tian probe on two-pole behavioural loops

* The tests in tests/stab_probe.test hold the same values.
.param gain=1e4 pole1=10k pole2=10meg
.param rtop=9k rbottom=1k
.param rout=2k cload=2p rfeed=100k cfeed=0.2p cinput=2p rinput=10k

* two-pole inverting amplifier, dc gain and poles as above
.subckt two_pole control output
gone 0 one control 0 1
rone one 0 1
cone one 0 {1 / (6.283185307179586 * pole1)}
gtwo 0 two one 0 1
rtwo two 0 1
ctwo two 0 {1 / (6.283185307179586 * pole2)}
eout output 0 two 0 {-gain}
.ends two_pole

* ideal loop, feedback by a resistive divider of 0.1
xideal ideal_m ideal_drive two_pole
videal ideal_drive ideal_load dc 0 ac 0
iideal 0 ideal_drive dc 0 ac 0
rideal_top ideal_load ideal_m {rtop}
rideal_bottom ideal_m 0 {rbottom}

* loaded loop, with output resistance, a capacitive load and an RC feedback network
xloaded loaded_m loaded_source two_pole
rloaded_out loaded_source loaded_drive {rout}
vloaded loaded_drive loaded_load dc 0 ac 0
iloaded 0 loaded_drive dc 0 ac 0
cloaded_load loaded_load 0 {cload}
rloaded_feed loaded_load loaded_m {rfeed}
cloaded_feed loaded_load loaded_m {cfeed}
cloaded_input loaded_m 0 {cinput}
rloaded_input loaded_m 0 {rinput}

* The same loaded loop opened at the controlled source gives its exact return ratio.
vreference_drive reference_control 0 dc 0 ac 1
xreference reference_control reference_source two_pole
rreference_out reference_source reference_load {rout}
creference_load reference_load 0 {cload}
rreference_feed reference_load reference_m {rfeed}
creference_feed reference_load reference_m {cfeed}
creference_input reference_m 0 {cinput}
rreference_input reference_m 0 {rinput}

.control
define tian(vx1, ix1, vx2, ix2) -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))

* inject voltages in series with both amplifiers' outputs
alter @videal[acmag] = 1
alter @vloaded[acmag] = 1
ac dec 50 10 10g
let ideal_vx = v(ideal_drive)
let ideal_ix = i(videal)
let loaded_vx = v(loaded_drive)
let loaded_ix = i(vloaded)
set voltage_run = $curplot

* inject currents into both outputs
alter @videal[acmag] = 0
alter @vloaded[acmag] = 0
alter @iideal[acmag] = 1
alter @iloaded[acmag] = 1
ac dec 50 10 10g

* combine each probe's runs; the reference needs no probe
let ideal = tian({$voltage_run}.ideal_vx, {$voltage_run}.ideal_ix, v(ideal_drive), i(videal))
let loaded = tian({$voltage_run}.loaded_vx, {$voltage_run}.loaded_ix, v(loaded_drive), i(vloaded))
let reference = -v(reference_m)
let dc_sign = real(ideal[0])
echo "ideal_dc_real = $&dc_sign"

* phase margin, the worse of the first and last unity-gain crossings
foreach name ideal loaded reference
  let loop = {$name}
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac first_hz when loop_db=0 cross=1
  meas ac first_deg find loop_deg at=first_hz
  meas ac last_hz when loop_db=0 cross=last
  meas ac last_deg find loop_deg at=last_hz
  let margin = 180 + last_deg
  let unity_mhz = last_hz / 1e6
  if first_deg < last_deg
    let margin = 180 + first_deg
    let unity_mhz = first_hz / 1e6
  end
  echo "{$name}_pm_deg = $&margin"
  echo "{$name}_unity_mhz = $&unity_mhz"
end
.endc
.end
