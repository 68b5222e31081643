obelus_quant testbench

.param per=976.5625n
.param thigh=61n
.param t0=500n
.param vcm={0.49*vdd}

* SUPPLIES
Vcell vdd_cell 0 {vdd}
Vbench vdd_bench 0 {vdd}

* STROBE DRIVER
* The inverter input is low for exactly the evaluate phase.
Vclk strobe_in 0 PULSE({vdd} 0 {t0-0.2n} 0.2n 0.2n {thigh-0.2n} {per})
Xdrive strobe_in 0 0 vdd_bench vdd_bench strobe sky130_fd_sc_hd__inv_1

* INPUTS
* INN steps a quarter period after each strobe falls, so it is settled long before the next one.
.param ts={t0+thigh+per/4}
Vinp inp_src 0 {vcm}
Vinn inn_src 0 PWL(
+ 0 {vcm-2m}
+ {ts+0*per} {vcm-2m} {ts+0*per+1n} {vcm+2m}
+ {ts+1*per} {vcm+2m} {ts+1*per+1n} 0.3
+ {ts+2*per} 0.3 {ts+2*per+1n} {vcm+2m}
+ {ts+3*per} {vcm+2m} {ts+3*per+1n} {vcm-0.5}
+ {ts+4*per} {vcm-0.5} {ts+4*per+1n} {vcm+0.5}
+ {ts+5*per} {vcm+0.5} {ts+5*per+1n} {vcm-2m}
+ {ts+6*per} {vcm-2m} {ts+6*per+1n} 1.4
+ {ts+7*per} 1.4 {ts+7*per+1n} {vcm-2m}
+ {ts+8*per} {vcm-2m} {ts+8*per+1n} {vdd}
+ {ts+9*per} {vdd} {ts+9*per+1n} 0.2
+ {ts+10*per} 0.2 {ts+10*per+1n} {vcm-2m}
+ {ts+11*per} {vcm-2m} {ts+11*per+1n} {vcm+2m}
+ {ts+12*per} {vcm+2m} {ts+12*per+1n} 1.4
+ {ts+13*per} 1.4 {ts+13*per+1n} {vcm+2m}
+ {ts+14*per} {vcm+2m} {ts+14*per+1n} 0.3
+ {ts+15*per} 0.3 {ts+15*per+1n} {vcm-2m} )
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* DEVICE UNDER TEST
Xdut vdd_cell 0 inp inn strobe q obelus_quant

* OUTPUT LOAD
.ic v(q)=0
Xload 0 q 0 0 vdd_bench vdd_bench qload sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(vdd_cell) v(strobe) v(q) v(inn) i(Vcell)
tran 20p 17u 0 0.5n

* expected decision of each strobe, 1 for INP > INN
let expect = vector(16)
compose expect values 1 0 1 0 1 0 1 0 1 0 1 1 0 0 0 1
let n = length(expect)
let vdd = v(vdd_cell)[0]
let half = vdd/2
let per = 976.5625e-9
let t0 = 500e-9
let errors = 0
let worst = 0
let glitches = 0
let k = 0
let previous = 0
while k < n
  let tk = t0 + k*per
  let tend = tk + 55e-9
  let tnext = tk + per - 5e-9
  let qend = -10
  let qhold = -10
  meas tran qend find v(q) at=$&tend
  meas tran qhold find v(q) at=$&tnext
  if qend < -1 | qhold < -1
    echo "ERROR: Q not sampled at strobe $&k"
    quit 1
  end
  let bit = expect[k]
  if (bit = 1 & (qend < half | qhold < half)) | (bit = 0 & (qend > half | qhold > half))
    let errors = errors + 1
  end
  let tlow = tk - 5e-9
  if bit <> previous
    let dly = -1
    meas tran dly trig v(strobe) val=$&half rise=1 td=$&tlow targ v(q) val=$&half cross=1 td=$&tlow
    if dly < 0 | dly > 55e-9
      echo "ERROR: no Q edge after strobe $&k"
      quit 1
    end
    if dly > worst
      let worst = dly
    end
  else
    let qmin = -10
    let qmax = -10
    meas tran qmin min v(q) from=$&tlow to=$&tend
    meas tran qmax max v(q) from=$&tlow to=$&tend
    if (bit = 1 & qmin < half) | (bit = 0 & qmax > half)
      let glitches = glitches + 1
    end
  end
  let previous = bit
  let k = k + 1
end

* energy over every decision, leakage included
let tfrom = t0 - 5e-9
let tto = t0 + n*per - 5e-9
let charge = 1
meas tran charge integ i(Vcell) from=$&tfrom to=$&tto
if charge >= 0
  echo "ERROR: supply charge not measured"
  quit 1
end
let energy_fj = -charge*vdd/n*1e15

* static current late in each reset phase, after INN has stepped
let static = 0
let k = 0
while k < n
  let ta = t0 + k*per + 400e-9
  let tb = t0 + k*per + 900e-9
  let ileak = 1
  meas tran ileak avg i(Vcell) from=$&ta to=$&tb
  if ileak > 0.5
    echo "ERROR: reset current not measured after strobe $&k"
    quit 1
  end
  if abs(ileak) > static
    let static = abs(ileak)
  end
  let k = k + 1
end

let delay_ns = worst*1e9
let static_na = static*1e9
echo "errors = $&errors"
echo "glitches = $&glitches"
echo "delay_ns = $&delay_ns"
echo "energy_fj = $&energy_fj"
echo "static_na = $&static_na"
.endc

.end
