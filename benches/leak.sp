obelus_int1 and obelus_int2 leakage of the off switches

* SUPPLY AND LEVELS
* The ramp and kI units are held off (NBIAS and NCASC at 0 V), so each held node reads leakage alone. The kI
* unit conducts in operation, so the leakage into VREF is taken from B, whose switch to VCM sits at Vds = 0.
Vdd vdd 0 {vdd}
Vvcm vcm 0 {0.49*vdd}
Vvref vref 0 {0.49*vdd - 0.11}
Vvs2 vs2 0 {0.49*vdd}
Vhi vdac_hi 0 {0.67*vdd}
Vlo vdac_lo 0 {0.40*vdd}
Vnbias nbias 0 0
Vncasc ncasc 0 0

* FIRST INTEGRATOR, PRESET OFF, RAMP TO THE DUMP, X AND B SWITCHES OFF
Vo1 o1 0 {0.55*vdd}
Vx x 0 {0.49*vdd + 0.05}
Vz1 z1 0 {0.49*vdd}
Vb b 0 {0.49*vdd}
Vint1_b xint1.b b 0
XINT1 vdd 0 nbias ncasc vcm vref x z1 o1 0 0 0 vdd 0 vdd obelus_int1

* SECOND INTEGRATOR IN S0 TO S3, O1 PRESET TO VDD AND SAMPLED ONTO T
Vo1p o1p 0 {vdd}
Vz2 z2 0 {0.49*vdd}
Vo2 o2 0 {0.55*vdd}
XINT2 vdd 0 nbias ncasc vs2 vdac_hi vdac_lo o1p z2 o2 vdd 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 vdd obelus_int2

* SAME, Z2 AND O2 FLOATING FOR THE FOUR SLOTS
XINT2F vdd 0 nbias ncasc vs2 vdac_hi vdac_lo o1p z2f o2f vdd 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 vdd obelus_int2
XZCD2IN 0 z2f 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; detector input gate
Co2f o2f 0 20f ; quantizer input and wire
.ic v(z2f)={0.49*vdd} v(o2f)={0.55*vdd}

.control
set num_threads=1
op
let cycle_charge = 5.06e-12 * 0.1108 * 1.024e6
let leak_o1_na = 1e9 * i(vo1)
let leak_island_na = 1e9 * (i(vx) + i(vz1))
let leak_vref_na = -1e9 * i(vb)
let leak_z2_na = 1e9 * i(vz2)
let leak_o2_na = 1e9 * i(vo2)
echo "leak_o1_na = $&leak_o1_na"
echo "leak_island_na = $&leak_island_na"
echo "leak_vref_na = $&leak_vref_na"
echo "leak_z2_na = $&leak_z2_na"
echo "leak_o2_na = $&leak_o2_na"
foreach name leak_o1 leak_island leak_vref leak_z2 leak_o2
  let pct = 100 * {$name}_na * 1e-9 / cycle_charge
  echo "{$name}_pct = $&pct"
end

tran 1n 488n
let z2_move = abs(v(z2f) - v(z2f)[0])
meas tran z2_peak max z2_move
let z2_excursion_mv = 1e3 * z2_peak
echo "z2_excursion_mv = $&z2_excursion_mv"
.endc
.end
