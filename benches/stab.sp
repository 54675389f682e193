Despik preamplifier and shaper loop stability

.include ../spice/channel.spice
* Cf, Rf, R7 and C7 sit inside the cells, so neither loop can be opened at a pin. The
* generated copies carry the probe between each amplifier's output devices and OUT.
.include ../build/benches/stab_loops.inc

.param vref=0.675 vth_shift=-0.02 code=16 trim_on=1
.csparam vdd_level = {vdd}

* supply and references through their source impedance
vsupply vdd 0 {vdd}
vref_source vref_drive 0 {vref}
rvref vref_drive vref 1k
vth_source vth_drive 0 {vref + vth_shift}
rvth vth_drive vth 1k

* peaking code 0 until the control section steps it
vtp0 tp0_drive 0 0
vtp1 tp1_drive 0 0
vtp2 tp2_drive 0 0
rtp0 tp0_drive tp0 1k
rtp1 tp1_drive tp1 1k
rtp2 tp2_drive tp2 1k

* trim DAC at mid-code and enabled
vd0 d0_drive 0 {vdd * (code - 2 * floor(code / 2))}
vd1 d1_drive 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vd2 d2_drive 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vd3 d3_drive 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vd4 d4_drive 0 {vdd * floor(code / 16)}
vhalf half_drive 0 0
ven en_drive 0 {vdd * trim_on}
rd0 d0_drive d0 1k
rd1 d1_drive d1 1k
rd2 d2_drive d2 1k
rd3 d3_drive d3 1k
rd4 d4_drive d4 1k
rhalf half_drive half 1k
ren en_drive trim_en 1k
vhyst hyst_drive 0 0
rhyst hyst_drive hyst 1k

* reset open
vreset rst_drive 0 {vdd}
rreset rst_drive rst_n 1k

* detector and idle injection capacitor on the input
vstep step_drive 0 0
rstep step_drive step 50
vcharge step inj 0
xcinj in inj sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1
cdetector in 0 1p

* front end with a probe in each loop, its hit bit loaded by the logic's input cell
xfront vdd 0 in vref vth rst_n tp0 tp1 tp2 d0 d1 d2 d3 d4 half trim_en hyst hit stab_front
xhitload hit 0 0 vdd vdd hit_load sky130_fd_sc_hd__buf_1

.control
* Tian's loop gain from a voltage-injection run (1) and a current-injection run (2)
define tian(vx1, ix1, vx2, ix2) -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))

foreach code 0 7
  * set the peaking code
  let bit = $code - 2 * floor($code / 2)
  alter vtp0 dc = $&vdd_level * $&bit
  let bit = floor($code / 2) - 2 * floor($code / 4)
  alter vtp1 dc = $&vdd_level * $&bit
  let bit = floor($code / 4)
  alter vtp2 dc = $&vdd_level * $&bit

  foreach amplifier xcsa xshaper
    * inject a voltage in series with the amplifier's output
    alter @v.xfront.{$amplifier}.vprobe[acmag] = 1
    alter @i.xfront.{$amplifier}.iprobe[acmag] = 0
    ac dec 50 10 10g
    let vx = v(xfront.{$amplifier}.drive)
    let ix = i(v.xfront.{$amplifier}.vprobe)
    set voltage_run = $curplot

    * inject a current into the amplifier's output
    alter @v.xfront.{$amplifier}.vprobe[acmag] = 0
    alter @i.xfront.{$amplifier}.iprobe[acmag] = 1
    ac dec 50 10 10g
    alter @i.xfront.{$amplifier}.iprobe[acmag] = 0

    * phase margin, the worse of the first and last unity-gain crossings
    * The loop is +A beta at 10 Hz, so the unwrapped phase starts near 0 and the margin is 180 plus it.
    let loop = tian({$voltage_run}.vx, {$voltage_run}.ix, v(xfront.{$amplifier}.drive), i(v.xfront.{$amplifier}.vprobe))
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
    let dc_db = loop_db[0]
    set margin_{$amplifier}_{$code} = "$&margin"
    set unity_{$amplifier}_{$code} = "$&unity_mhz"
    set dc_{$amplifier}_{$code} = "$&dc_db"
  end
end

* report each loop at each code, then the worse code
echo "csa_pm0_deg = $margin_xcsa_0"
echo "csa_pm7_deg = $margin_xcsa_7"
echo "csa_unity0_mhz = $unity_xcsa_0"
echo "csa_unity7_mhz = $unity_xcsa_7"
echo "csa_dc0_db = $dc_xcsa_0"
echo "shaper_pm0_deg = $margin_xshaper_0"
echo "shaper_pm7_deg = $margin_xshaper_7"
echo "shaper_unity0_mhz = $unity_xshaper_0"
echo "shaper_unity7_mhz = $unity_xshaper_7"
echo "shaper_dc0_db = $dc_xshaper_0"
let csa_pm_deg = $margin_xcsa_0
if $margin_xcsa_7 < $margin_xcsa_0
  let csa_pm_deg = $margin_xcsa_7
end
let shaper_pm_deg = $margin_xshaper_0
if $margin_xshaper_7 < $margin_xshaper_0
  let shaper_pm_deg = $margin_xshaper_7
end
echo "csa_pm_deg = $&csa_pm_deg"
echo "shaper_pm_deg = $&shaper_pm_deg"
.endc
.end
