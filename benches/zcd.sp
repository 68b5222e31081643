obelus_zcd zero-crossing detector testbench

.param vref = {0.49*vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Vzcd vzcd 0 {vdd}

* BIAS UNIT
Inbias vdd nbias 5u
XB1 nbias ncasc bmid 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XB2 bmid nbias bsrc 0 sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XRB bsrc 0 0 sky130_fd_pr__res_high_po w=2 l=183.29
Incasc vdd ncasc 5u
XB3 ncasc ncasc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* THRESHOLD
Vrefsrc refsrc 0 {vref}
Rref refsrc ref 20k noisy=0
Cref ref 0 20p

* INPUT RAMPS
* The ramp is stacked on the threshold source, so its value at time zero
* (and in the dc and noise runs) puts IN exactly at REF.
* Windows start every 500 ns from 100 ns: slow ramp from +300 mV, fast ramp
* from +300 mV, preset from -40 mV, slow from +50 mV, slow from +750 mV, and
* a ramp that stops 20 mV short of the threshold.
Vramp ramp refsrc pwl(
+ 0 0 40n 0.3 161n 0.3 293.35n -0.15
+ 420n -0.15 450n 0.3 661n 0.3 717.25n -0.15
+ 920n -0.15 950n -0.04 1100n -0.04 1105n 0.26 1161n 0.26 1281.59n -0.15
+ 1420n -0.15 1450n 0.05 1661n 0.05 1719.82n -0.15
+ 1920n -0.15 1950n 0.75 2161n 0.75 2396.29n -0.05
+ 2420n -0.05 2450n 0.3 2661n 0.3 2743.35n 0.02 )
Voffset drive ramp dc 0 ac 1
* Both bench resistors are noiseless so the noise run sees the detector alone.
Rin drive in 1k noisy=0
Cin in 0 0.1p ; integrator node

* ENABLE AND ARM
* The pulse sources feed kit inverters, so they run inverted. Vforce is
* moved to -VDD for the dc and noise runs to hold EN high.
Vensrc ensrc 0 pulse({vdd} 0 100n 0.2n 0.2n 299.8n 500n)
Vforce enforce ensrc dc 0
XINVEN enforce 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
Varmsrc armsrc 0 pulse({vdd} 0 161n 0.2n 0.2n 238.8n 500n)
XINVARM armsrc 0 0 vdd vdd arm sky130_fd_sc_hd__inv_2
Cen en 0 10f ; wire
Carm arm 0 10f ; wire

* DETECTOR
XZCD vzcd 0 in ref en arm nbias ncasc out obelus_zcd

* LOAD
XLOAD out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_2
Cout out 0 10f

.control
set num_threads=1
save vdd in ref out en arm vzcd#branch voffset#branch xzcd.pre xzcd.fire
tran 0.1n 3000n 0 0.5n

let vddv = v(vdd)[0]
let half = vddv/2
let margin = in - ref
let fail = 0
let early = 0
let held = 1
let td = vector(5)
let dv = vector(5)

* CROSSING AND FIRING PER WINDOW
let k = 0
while k < 5
  let start = 100e-9 + 500e-9*k
  let stop = start + 300e-9
  let tcross = -1
  let tfire = -1
  meas tran tcross when margin=0 fall=1 td=$&start
  meas tran tfire when out=$&half rise=1 td=$&start
  if tcross < start | tcross > stop | tfire < start | tfire > stop
    let fail = 1
  else
    if tfire < tcross
      let early = 1
    end
    let td[k] = tfire - tcross
    let vfire = -1
    meas tran vfire find margin at=$&tfire
    let dv[k] = -vfire
    let vend = -1
    let tend = stop - 1e-9
    meas tran vend find out at=$&tend
    if vend < 0.9*vddv
      let held = 0
    end
  end
  let k = k + 1
end

* WINDOW WITHOUT A CROSSING
let start = 2600e-9
let stop = start + 300e-9
let vpeak = vddv
meas tran vpeak max out from=$&start to=$&stop
if vpeak > half
  let early = 1
end

* SUPPLY CURRENT AND CHARGE
let iactive = 0
meas tran iactive avg vzcd#branch from=171n to=211n
let ioff = 0
meas tran ioff avg vzcd#branch from=50n to=90n
let qwindow = 0
meas tran qwindow integ vzcd#branch from=90n to=410n

* KICKBACK INTO IN
* IN is flat around both enable edges of the first window, so the charge
* drawn through the input resistor is what the detector pushes into IN.
let qrise = 0
meas tran qrise integ voffset#branch from=95n to=140n
let qfall = 0
meas tran qfall integ voffset#branch from=395n to=415n

if fail = 0
  let td_ns = td[0]*1e9
  let delta_mv = dv[0]*1e3
  let td_fast_ns = td[1]*1e9
  let delta_fast_mv = dv[1]*1e3
  let td_preset_ns = td[2]*1e9
  let td_50mv_ns = td[3]*1e9
  let td_750mv_ns = td[4]*1e9
  echo "td_ns = $&td_ns"
  echo "delta_mv = $&delta_mv"
  echo "td_fast_ns = $&td_fast_ns"
  echo "delta_fast_mv = $&delta_fast_mv"
  echo "td_preset_ns = $&td_preset_ns"
  echo "td_50mv_ns = $&td_50mv_ns"
  echo "td_750mv_ns = $&td_750mv_ns"
  echo "out_held = $&held"
  let ftop = 0.5/td[0]
  set ftop = $&ftop
end
echo "missed = $&fail"
echo "early_fire = $&early"
let i_tail_ua = -iactive*1e6
let i_off_na = -ioff*1e9
let charge_pc = -qwindow*1e12
echo "i_tail_ua = $&i_tail_ua"
echo "i_off_na = $&i_off_na"
echo "charge_pc = $&charge_pc"
let kick_en_rise_fc = qrise*1e15
let kick_en_fall_fc = qfall*1e15
echo "kick_en_rise_fc = $&kick_en_rise_fc"
echo "kick_en_fall_fc = $&kick_en_fall_fc"

* STATIC TRIP POINT
set half = $&half
set vddv = $&vddv
alter vforce dc = -$vddv
save all
dc voffset -10m 10m 0.02m
let vtrip = 1
meas dc vtrip when xzcd.fire=$half
if vtrip < 0.01
  let offset_mv = vtrip*1e3
  echo "offset_mv = $&offset_mv"
  alter voffset dc = $&vtrip

* PREAMPLIFIER GAIN AND INPUT CAPACITANCE
  ac dec 10 1k 1g
  let gain = db(v(xzcd.pre)/v(drive))
  let gain_db = gain[0]
  echo "gain_db = $&gain_db"
  let cin = abs(imag(voffset#branch)/(2*pi*frequency)) - 100e-15
  let cin_ff = cin[30]*1e15
  echo "cin_ff = $&cin_ff"

* INPUT NOISE
* Band from 1 kHz to 1/(2 td), with td taken from the slow ramp above
* (about 80 MHz for td = 6 ns).
  if $?ftop
    noise v(xzcd.pre) voffset dec 20 1k $ftop
    setplot noise2
    let noise_uv = inoise_total*1e6
    let noise_band_mhz = $ftop/1e6
    echo "noise_uv = $&noise_uv"
    * Per-decision noise for the model: the same integral, so the in-band 1/f is counted as if it were white.
    echo "noise_decision_uv = $&noise_uv"
    echo "noise_band_mhz = $&noise_band_mhz"
  end
end
.endc

.end
