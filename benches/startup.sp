obelus_bias start-up from a supply ramp

* SUPPLIES, 1 US AND 100 US RAMPS FROM 0 V
* The bias current comes from a source on the same supply, as a reference on the same board would, so it
* ramps with it. The diode stands for the pad's clamp to VDD.
Vfast vfast 0 DC {vdd} PWL(0 0 1u {vdd})
Vslow vslow 0 DC {vdd} PWL(0 0 100u {vdd})
Ifast vfast ibias_fast DC 5u PWL(0 0 1u 5u)
Islow vslow ibias_slow DC 5u PWL(0 0 100u 5u)
Dfast ibias_fast vfast dclamp
Dslow ibias_slow vslow dclamp
.model dclamp d is=1e-15

* DEVICES UNDER TEST
Xfast vfast 0 ibias_fast vcm_f vth_f hi_f lo_f vs2_f nbias_f ncasc_f pbias_f pcasc_f obelus_bias
Xslow vslow 0 ibias_slow vcm_s vth_s hi_s lo_s vs2_s nbias_s ncasc_s pbias_s pcasc_s obelus_bias

* BIAS LINE LOADS
Cnb_f nbias_f 0 15p ; gates of the unit copies and wire
Cnc_f ncasc_f 0 100f
Cnb_s nbias_s 0 15p
Cnc_s ncasc_s 0 100f

.control
set num_threads=1
save nbias_f ncasc_f pbias_f pcasc_f nbias_s ncasc_s pbias_s pcasc_s
tran 50n 160u 0 100n

* SETTLING
* Each line is within 1 % of its value at the end of the run from the last time its error crosses 1 %.
let settle_fast = 0
let settle_slow = 0
let settled = 1
foreach node nbias_f ncasc_f pbias_f pcasc_f
  let final = 0
  let final = v($node)[length(v($node)) - 1]
  if abs(final) < 0.1
    echo "ERROR: $node ends near 0 V or is missing, the bias loop did not start"
    let settled = 0
  end
  let error = abs(v($node) - final) / abs(final) - 0.01
  let tout = -1
  meas tran tout when error=0 cross=last
  if tout < 0
    echo "ERROR: no settling time for $node"
    let settled = 0
  end
  if tout - 1u > settle_fast
    let settle_fast = tout - 1u
  end
end
foreach node nbias_s ncasc_s pbias_s pcasc_s
  let final = 0
  let final = v($node)[length(v($node)) - 1]
  if abs(final) < 0.1
    echo "ERROR: $node ends near 0 V or is missing, the bias loop did not start"
    let settled = 0
  end
  let error = abs(v($node) - final) / abs(final) - 0.01
  let tout = -1
  meas tran tout when error=0 cross=last
  if tout < 0
    echo "ERROR: no settling time for $node"
    let settled = 0
  end
  if tout - 100u > settle_slow
    let settle_slow = tout - 100u
  end
end
* The ternary operator of ngspice's control language picked the wrong operand here, so take the larger by if.
let settle_us = 1e6 * settle_slow
if settle_fast > settle_slow
  let settle_us = 1e6 * settle_fast
end
let fast_us = 1e6 * settle_fast
let slow_us = 1e6 * settle_slow
echo "settle_fast_us = $&fast_us"
echo "settle_slow_us = $&slow_us"
echo "settled = $&settled"
if settled = 1
  echo "settle_us = $&settle_us"
end
.endc
.end
