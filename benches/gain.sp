OBELUS-RATIO sampling gain G of the first integrator
* One transfer of the first integrator at 2.5 kOhm with a fixed ramp: G is the voltage across the sensor in
* the middle of the ramp over I*Rs, with the detector and the second integrator's sampling switch as loads.

VDD vdd 0 {vdd}
IB vdd ibias 5u
XBIAS vdd 0 ibias vcm vth vdac_hi vdac_lo vs2 nbias ncasc pbias pcasc obelus_bias
RREF vcm vref 25k
CREF vcm vref 0.1u

* SENSOR
RS rs_a rs_b 2500
CRA rs_a 0 0.2p
CRB rs_b 0 0.2p

* CONTROLS, Y1 = 1, THROUGH 500 OHM
.param t0=122.07n
VXCM xcm_s 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
VBCM bcm_s 0 pwl(0 0 {t0/2} 0 {t0/2+0.2n} {vdd})
VPRE pre_s 0 pwl(0 {vdd} {t0/2} {vdd} {t0/2+0.2n} 0 {t0} 0 {t0+0.2n} {vdd})
VRAMP ramp_s 0 pwl(0 0 {t0} 0 {t0+0.2n} {vdd} {t0+150n} {vdd} {t0+150.2n} 0)
VRAMPB rampb_s 0 pwl(0 {vdd} {t0} {vdd} {t0+0.2n} 0 {t0+150n} 0 {t0+150.2n} {vdd})
VSMP smp_s 0 pwl(0 0 {t0/2} 0 {t0/2+0.2n} {vdd})
VSMPB smpb_s 0 pwl(0 {vdd} {t0/2} {vdd} {t0/2+0.2n} 0)
RXCM xcm_s xcm 500
RBCM bcm_s bcm 500
RPRE pre_s pre_b 500
RRAMP ramp_s ramp 500
RRAMPB rampb_s ramp_b 500
RSMP smp_s smp 500
RSMPB smpb_s smp_b 500

* FIRST INTEGRATOR WITH ITS LOADS
XINT1 vdd 0 nbias ncasc vcm vref rs_a rs_b o1 xcm bcm 0 pre_b ramp ramp_b obelus_int1
XZCD1 vdd 0 rs_b vth 0 0 0 vdd nbias ncasc stop1 obelus_zcd
XINT2 vdd 0 nbias ncasc vs2 vdac_hi vdac_lo o1 z2 o2 smp smp_b smp 0 vdd 0 vdd 0 vdd vdd 0 vdd obelus_int2
CSTOP stop1 0 5f

.ic v(rs_a)={0.49*vdd} v(rs_b)={0.49*vdd+0.02} v(o1)={0.49*vdd} v(xint1.b)={0.49*vdd-0.111} v(vref)={0.49*vdd-0.111}

.control
set num_threads=1
save v(rs_a) v(rs_b) v(o1)
tran 0.1n 300n
meas tran va find v(rs_a) at=222n
meas tran vb find v(rs_b) at=222n
meas tran slope_a find v(rs_a) at=200n
meas tran slope_b find v(rs_a) at=240n
let g = (va - vb) / (20u * 2500)
let slope = (slope_a - slope_b) / 40n / 1e6
echo "g = $&g"
echo "ramp_slope_v_per_us = $&slope"
.endc
.end
