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

* CHOPPER
* Held with CHOP low, the state that the model's transfer decks hold, unless the control block
* gives the pulse a second level. The source feeds a kit inverter, so it runs inverted.
Vchopsrc chopsrc 0 pulse({vdd} {vdd} 60n 0.2n 0.2n 2889.8n 10u)
XINVCHOP chopsrc 0 0 vdd vdd chop sky130_fd_sc_hd__inv_2
XINVCHOPB chop 0 0 vdd vdd chop_b sky130_fd_sc_hd__inv_2
Cchop chop 0 10f ; wire
Cchop_b chop_b 0 10f ; wire

* DETECTOR
XZCD vzcd 0 in ref en arm chop chop_b nbias ncasc out obelus_zcd

* LOAD
XLOAD out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_2
Cout out 0 10f

.control
set num_threads=1
save vdd in ref out en arm chop vzcd#branch voffset#branch xzcd.pre xzcd.fire

* BOTH CHOPPER STATES
* The state with CHOP low runs first and alone carries the dc, ac and noise runs. The second
* transient flips CHOP 60 ns in, before the first enable, and back 50 ns after the last window,
* so every window runs in the other state and both toggles land on a flat input.
foreach state 0 1
  if $state = 1
    alter vforce dc = 0
    alter voffset dc = 0
    alter @vchopsrc[pulse] = [ $vddv 0 60n 0.2n 0.2n 2889.8n 10u ]
    set tag = "swapped_"
  else
    set tag = ""
  end
  tran 0.02n 3000n 0 0.2n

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

  set ftop_ok = 0
  if fail = 0
    let td_ns = td[0]*1e9
    let delta_mv = dv[0]*1e3
    let td_fast_ns = td[1]*1e9
    let delta_fast_mv = dv[1]*1e3
    let td_preset_ns = td[2]*1e9
    let td_50mv_ns = td[3]*1e9
    let td_750mv_ns = td[4]*1e9
    echo "{$tag}td_ns = $&td_ns"
    echo "{$tag}delta_mv = $&delta_mv"
    echo "{$tag}td_fast_ns = $&td_fast_ns"
    echo "{$tag}delta_fast_mv = $&delta_fast_mv"
    echo "{$tag}td_preset_ns = $&td_preset_ns"
    echo "{$tag}td_50mv_ns = $&td_50mv_ns"
    echo "{$tag}td_750mv_ns = $&td_750mv_ns"
    echo "{$tag}out_held = $&held"
    let ftop = 0.5/td[0]
    set ftop = $&ftop
    set ftop_ok = 1
  end
  echo "{$tag}missed = $&fail"
  echo "{$tag}early_fire = $&early"
  set vddv = $&vddv
  set half = $&half

  if $state = 0
    * SUPPLY CURRENT AND CHARGE
    let iactive = 0
    meas tran iactive avg vzcd#branch from=171n to=211n
    let ioff = 0
    meas tran ioff avg vzcd#branch from=50n to=90n
    let qwindow = 0
    meas tran qwindow integ vzcd#branch from=90n to=410n
    let i_tail_ua = -iactive*1e6
    let i_off_na = -ioff*1e9
    let charge_pc = -qwindow*1e12
    echo "i_tail_ua = $&i_tail_ua"
    echo "i_off_na = $&i_off_na"
    echo "charge_pc = $&charge_pc"

    * KICKBACK INTO IN
    * IN is flat around both enable edges of the first window, so the charge
    * drawn through the input resistor is what the detector pushes into IN.
    let qrise = 0
    meas tran qrise integ voffset#branch from=95n to=140n
    let qfall = 0
    meas tran qfall integ voffset#branch from=395n to=415n
    let kick_en_rise_fc = qrise*1e15
    let kick_en_fall_fc = qfall*1e15
    echo "kick_en_rise_fc = $&kick_en_rise_fc"
    echo "kick_en_fall_fc = $&kick_en_fall_fc"
  else
    * CHARGE OF THE CHOPPER TOGGLES INTO IN
    let qchop = 0
    meas tran qchop integ voffset#branch from=55n to=95n
    let kick_chop_rise_fc = qchop*1e15
    meas tran qchop integ voffset#branch from=2940n to=2990n
    let kick_chop_fall_fc = qchop*1e15
    echo "kick_chop_rise_fc = $&kick_chop_rise_fc"
    echo "kick_chop_fall_fc = $&kick_chop_fall_fc"
  end

  * STATIC TRIP POINT
  alter vforce dc = -$vddv
  if $state = 1
    alter @vchopsrc[pulse] = [ 0 0 60n 0.2n 0.2n 2889.8n 10u ]
  end
  save all
  dc voffset -10m 10m 0.02m
  let vtrip = 1
  meas dc vtrip when xzcd.fire=$half
  if vtrip < 0.01
    let offset_mv = vtrip*1e3
    echo "{$tag}offset_mv = $&offset_mv"
    if $state = 0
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
      if $ftop_ok = 1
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
  end
end
.endc

.end
