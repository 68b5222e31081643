obelus_phases slot controller, four cycles after reset against the slot table

* TIMING
.param period=122.0703125n
.param half={period/2}
.param tclk=30n
.param trelease={tclk+20n}
.param ts0={tclk+period}
.param tstop={ts0+31.5*period+10n}
.csparam vsupply={vdd}
.csparam period={period}
.csparam half={half}
.csparam ts0={ts0}
.csparam tstop={tstop}

* SUPPLY
Vdd vdd 0 {vdd}

* STIMULUS
* MCLK runs through reset. RSTN rises in a high phase, so one falling edge comes before s0.
Vmclk mclk_source 0 PULSE(0 {vdd} {tclk-0.1n} 0.2n 0.2n {half-0.2n} {period})
Rmclk mclk_source mclk 1k
Vrstn rstn_source 0 PWL(0 0 {trelease} 0 {trelease+0.2n} {vdd})
Rrstn rstn_source rstn 1k

* Q is 1, 1, 0, 0 at the four s0 edges and moves 5 ns after mid s7
Vq q_source 0 PWL(0 {vdd} {ts0+15.5*period+5n} {vdd} {ts0+15.5*period+5.2n} 0)
Rq q_source q 1k

* STOP1 fires early in cycle 0 and late in cycle 2, STOP2 in cycles 1 and 3
Vstop1 stop1_source 0 PWL(0 0
+ {ts0+1*period+40n} 0 {ts0+1*period+40.2n} {vdd} {ts0+4*period+3n} {vdd} {ts0+4*period+3.2n} 0
+ {ts0+19*period+100n} 0 {ts0+19*period+100.2n} {vdd} {ts0+20*period+3n} {vdd} {ts0+20*period+3.2n} 0)
Rstop1 stop1_source stop1 1k
Vstop2 stop2_source 0 PWL(0 0
+ {ts0+13*period+50n} 0 {ts0+13*period+50.2n} {vdd} {ts0+15*period+3n} {vdd} {ts0+15*period+3.2n} 0
+ {ts0+30*period+100n} 0 {ts0+30*period+100.2n} {vdd} {ts0+31*period+3n} {vdd} {ts0+31*period+3.2n} 0)
Rstop2 stop2_source stop2 1k

* DEVICE UNDER TEST
Xphases vdd 0 mclk rstn q stop1 stop2 xcm bcm bref pre1_b ramp1 ramp1_b en1 arm1 smp2t smp2t_b
+ smp2b xf2 xf2_b dh2 dh2_b dl2 dl2_b pre2_b ramp2 ramp2_b en2 arm2 strobe y1 bit bit_en chop1 chop1_b obelus_phases

* LOADS
Cxcm xcm 0 30f
Cbcm bcm 0 0.4p
Cbref bref 0 0.4p
Cpre1_b pre1_b 0 30f
Cramp1 ramp1 0 30f
Cramp1_b ramp1_b 0 30f
Cen1 en1 0 30f
Carm1 arm1 0 30f
Csmp2t smp2t 0 30f
Csmp2t_b smp2t_b 0 30f
Csmp2b smp2b 0 30f
Cxf2 xf2 0 30f
Cxf2_b xf2_b 0 30f
Cdh2 dh2 0 30f
Cdh2_b dh2_b 0 30f
Cdl2 dl2 0 30f
Cdl2_b dl2_b 0 30f
Cpre2_b pre2_b 0 30f
Cramp2 ramp2 0 30f
Cramp2_b ramp2_b 0 30f
Cen2 en2 0 30f
Carm2 arm2 0 30f
Cstrobe strobe 0 30f
Cy1 y1 0 30f
Cbit bit 0 30f
Cbit_en bit_en 0 30f
Cchop1 chop1 0 0.1p ; gates of the detector's chopper and wire
Cchop1_b chop1_b 0 0.1p

.control
set num_threads=1
set outputs = ( xcm bcm bref pre1_b ramp1 ramp1_b en1 arm1 smp2t smp2t_b smp2b xf2 xf2_b dh2 dh2_b dl2 dl2_b pre2_b ramp2 ramp2_b en2 arm2 strobe y1 bit bit_en chop1 chop1_b )
set high_switches = ( xcm bcm bref smp2b smp2t xf2 dh2 dl2 strobe )
set low_switches = ( smp2t_b xf2_b dh2_b dl2_b pre1_b pre2_b )
save mclk rstn q stop1 stop2 $outputs
* The ceiling keeps the step coarse between edges, where nothing moves
tran 1n $&tstop 0 10n
let vh = vsupply/2
let tolerance = 0.1*vsupply
let errors = 0

* RESET SAMPLES
* Before s0 every switch is open, BIT and Y1 are low and the active-low controls are high
foreach node $outputs
  let e_$node = 0
end
foreach node smp2t_b xf2_b dh2_b dl2_b pre1_b pre2_b ramp1_b ramp2_b chop1_b
  let e_$node = 1
end
foreach node $outputs
  let changes_$node = 0
end
foreach tsample 10n 45n 80n 140n
  let k = floor(mean(time lt $tsample)*length(time) + 0.5)
  foreach node $outputs
    let level = v($node)[k]
    let wrong = abs(level - e_{$node}*vsupply) gt tolerance
    if wrong
      echo "wrong $node at $tsample"
    end
    let errors = errors + wrong
  end
end

* SLOT SAMPLES
* Each output is read at the first time point 6 ns after every MCLK edge and held against the
* slot table. Where the table says a switch opens at a slot start or closes at its middle, the
* crossing is timed.
* The controls behind the delay gates (BCM, BREF, SMP2T) and the DAC selects take 3 to 6 ns at
* ss, 1.62 V, -40 C. No switch acts on them sooner: the ramp that follows the preset is the
* earliest use, and its order is read below as preset_ramp_ns.
let least_gap = 1
let least_preset_gap = 1
let m = 0
while m < 64
  let n = floor(m/2)
  let h = m - 2*n
  let c = floor(n/8)
  let s = n - 8*c
  let te = ts0 + n*period
  let t = te + h*half + 6n
  foreach node $outputs
    let p_$node = e_$node
  end

  * inputs seen by the table
  let k = floor(mean(time lt t)*length(time) + 0.5)
  let stopped1 = v(stop1)[k] gt vh
  let stopped2 = v(stop2)[k] gt vh
  let kq = floor(mean(time lt ts0 + 8*c*period - 2n)*length(time) + 0.5)
  let bit_now = v(q)[kq] gt vh
  let bit_before = 0
  if c gt 0
    let kq = floor(mean(time lt ts0 + 8*(c-1)*period - 2n)*length(time) + 0.5)
    let bit_before = v(q)[kq] gt vh
  end
  let y1_now = (s ge 6)*bit_now + (s lt 6)*bit_before

  * windows that make at mid slot
  let w03 = (s le 3)*(1 - (s eq 0)*(h eq 0))
  let w47 = (s ge 4)*(1 - (s eq 4)*(h eq 0))
  let w46 = (s ge 4)*(s le 6)*(1 - (s eq 4)*(h eq 0))
  let w05 = (s le 5)*(1 - (s eq 0)*(h eq 0))
  let w57 = (s ge 5)*(1 - (s eq 5)*(h eq 0))
  let w67 = (s ge 6)*(1 - (s eq 6)*(h eq 0))
  let w04 = (s le 4)*(1 - (s eq 0)*(h eq 0))

  let e_en1 = w03
  let e_smp2b = w03
  let e_smp2t = w03
  let e_smp2t_b = 1 - w03
  let e_xcm = w47
  let e_xf2 = w47
  let e_xf2_b = 1 - w47
  let e_dh2 = w47*(1 - bit_now)
  let e_dh2_b = 1 - e_dh2
  let e_dl2 = w47*bit_now
  let e_dl2_b = 1 - e_dl2
  let e_bcm = y1_now*w05 + (1 - y1_now)*w57
  let e_bref = y1_now*w67 + (1 - y1_now)*w04
  let e_pre1_b = 1 - (s eq 0)*(h eq 1)
  let e_pre2_b = 1 - (s eq 4)*(h eq 1)
  let e_arm1 = (s ge 1)*(s le 3)
  let e_ramp1 = e_arm1*(1 - stopped1)
  let e_ramp1_b = 1 - e_ramp1
  let e_en2 = w46
  let e_arm2 = (s ge 5)*(s le 6)
  let e_ramp2 = e_arm2*(1 - stopped2)
  let e_ramp2_b = 1 - e_ramp2
  let e_strobe = (s eq 7)*(h eq 1)
  let e_y1 = y1_now
  let e_bit = bit_now
  let e_bit_en = s eq 4
  * The chopper steps at the start of every s7 and first toggles in cycle 3. It moves two flops
  * after the edge, so in the sample just after that edge its present level is taken as right.
  let moving = (c eq 3)*(s eq 7)*(h eq 0)
  let e_chop1 = (c eq 3)*(s eq 7)*(h eq 1) + moving*v(chop1)[k]/vsupply
  let e_chop1_b = (1 - moving)*(1 - e_chop1) + moving*v(chop1_b)[k]/vsupply

  foreach node $outputs
    let level = v($node)[k]
    let wrong = abs(level - e_{$node}*vsupply) gt tolerance
    if wrong
      echo "wrong $node in cycle $&c slot $&s half $&h"
    end
    let errors = errors + wrong
    let changes_$node = changes_$node + abs(e_{$node} - p_{$node})
  end

  * break at the slot start, make at its middle
  if h eq 0
    let opened = -1
    let preset_opened = -1
    let ramp_made = 1
    let td = te - 0.5n
    foreach node $high_switches
      let event = p_{$node}*(1 - e_{$node})
      if event
        meas tran tx when v($node)=$&vh fall=1 td=$&td > /dev/null
        let opened = (tx gt opened)*tx + (tx le opened)*opened
      end
    end
    foreach node $low_switches
      let event = (1 - p_{$node})*e_{$node}
      if event
        meas tran tx when v($node)=$&vh rise=1 td=$&td > /dev/null
        let opened = (tx gt opened)*tx + (tx le opened)*opened
      end
    end
    foreach node pre1_b pre2_b
      let event = (1 - p_{$node})*e_{$node}
      if event
        meas tran tx when v($node)=$&vh rise=1 td=$&td > /dev/null
        let preset_opened = (tx gt preset_opened)*tx + (tx le preset_opened)*preset_opened
      end
    end
    foreach node ramp1 ramp2
      let event = (1 - p_{$node})*e_{$node}
      if event
        meas tran tx when v($node)=$&vh rise=1 td=$&td > /dev/null
        let ramp_made = (tx lt ramp_made)*tx + (tx ge ramp_made)*ramp_made
      end
    end
  else
    let made = 1
    let td = te + half - 0.5n
    foreach node $high_switches
      let event = (1 - p_{$node})*e_{$node}
      if event
        meas tran tx when v($node)=$&vh rise=1 td=$&td > /dev/null
        let made = (tx lt made)*tx + (tx ge made)*made
      end
    end
    foreach node $low_switches
      let event = p_{$node}*(1 - e_{$node})
      if event
        meas tran tx when v($node)=$&vh fall=1 td=$&td > /dev/null
        let made = (tx lt made)*tx + (tx ge made)*made
      end
    end
    if opened gt 0
      if made lt 1
        let gap = made - opened
        let least_gap = (gap lt least_gap)*gap + (gap ge least_gap)*least_gap
      end
      if ramp_made lt 1
        let gap = ramp_made - preset_opened
        let least_preset_gap = (gap lt least_preset_gap)*gap + (gap ge least_preset_gap)*least_preset_gap
      end
    end
  end
  let m = m + 1
end
echo "errors = $&errors"
if least_gap lt 1
  let switch_gap_ns = least_gap/1n
  echo "switch_gap_ns = $&switch_gap_ns"
end
let least_gap = (least_preset_gap lt least_gap)*least_preset_gap + (least_preset_gap ge least_gap)*least_gap
if least_gap lt 1
  let overlap_ns = least_gap/1n
  echo "overlap_ns = $&overlap_ns"
end
if least_preset_gap lt 1
  let preset_ramp_ns = least_preset_gap/1n
  echo "preset_ramp_ns = $&preset_ramp_ns"
end

* GLITCHES
* Every change in the table crosses 10 % and 90 % of the supply once, and a glitch crosses one
* of them twice
let glitches = 0
let last = length(time) - 1
foreach node $outputs
  let low = v($node) gt 0.1*vsupply
  let high = v($node) gt 0.9*vsupply
  let crossings = mean(abs(low[1,last] - low[0,last-1]))*last + mean(abs(high[1,last] - high[0,last-1]))*last
  let extra = abs(crossings - 2*changes_{$node})
  if extra gt 0.5
    echo "glitch on $node"
  end
  let glitches = glitches + floor(extra + 0.5)
end
echo "glitches = $&glitches"

* STOP TO RAMP
* Worst of the four STOP rises, two on each detector
let worst = -1
foreach edge 1 2
  meas tran tx when v(stop1)=$&vh rise=$edge > /dev/null
  meas tran ty when v(ramp1)=$&vh fall=1 td=$&tx > /dev/null
  let worst = ((ty - tx) gt worst)*(ty - tx) + ((ty - tx) le worst)*worst
  meas tran tx when v(stop2)=$&vh rise=$edge > /dev/null
  meas tran ty when v(ramp2)=$&vh fall=1 td=$&tx > /dev/null
  let worst = ((ty - tx) gt worst)*(ty - tx) + ((ty - tx) le worst)*worst
end
let stop_delay_ns = worst/1n
echo "stop_delay_ns = $&stop_delay_ns"

* SAMPLING SKEW
* SMP2T must open after SMP2B at every s4 edge
let least_lag = 1
let most_lag = -1
foreach cycle 0 1 2 3
  let td = ts0 + (8*$cycle + 4)*period - 0.5n
  meas tran tx when v(smp2b)=$&vh fall=1 td=$&td > /dev/null
  meas tran ty when v(smp2t)=$&vh fall=1 td=$&td > /dev/null
  let lag = ty - tx
  let least_lag = (lag lt least_lag)*lag + (lag ge least_lag)*least_lag
  let most_lag = (lag gt most_lag)*lag + (lag le most_lag)*most_lag
end
let smp2t_lag_min_ns = least_lag/1n
let smp2t_lag_max_ns = most_lag/1n
echo "smp2t_lag_min_ns = $&smp2t_lag_min_ns"
echo "smp2t_lag_max_ns = $&smp2t_lag_max_ns"
.endc
.end
