OBELUS-RATIO sampling gain G of the first integrator alone
* One transfer at 2.5 kOhm with a fixed ramp, as in the gain bench, but with obelus_int1 the only block: the
* bias is a reference unit and a cascode leg of kit devices, VCM and VREF are sources, and the detector and
* the second integrator's sampling capacitor are capacitors.

VDD vdd 0 {vdd}
VCM vcm 0 {0.49*vdd}
VREF vref vcm -0.111

* BIAS, AS IN OBELUS_BIAS
IB vdd nbias 5u
XMREFC nbias ncasc ref_mid 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMREF ref_mid nbias ref_src 0 sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XRREF ref_src 0 0 sky130_fd_pr__res_high_po w=2 l=183.29
IC vdd ncasc 1.25u
XMCASC ncasc ncasc casc_low 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRCASC casc_low 0 0 sky130_fd_pr__res_high_po w=1 l=478.35

* SENSOR
RS rs_a rs_b 2500
CRA rs_a 0 0.2p
CRB rs_b 0 0.2p

* LOADS
CZCD rs_b 0 40f
CS2 o1 vcm 0.21p

* CONTROLS, Y1 = 1, THROUGH 500 OHM
.param t0=122.07n
VXCM xcm_s 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
VBCM bcm_s 0 pwl(0 0 {t0/2} 0 {t0/2+0.2n} {vdd})
VPRE pre_s 0 pwl(0 {vdd} {t0/2} {vdd} {t0/2+0.2n} 0 {t0} 0 {t0+0.2n} {vdd})
VRAMP ramp_s 0 pwl(0 0 {t0} 0 {t0+0.2n} {vdd} {t0+150n} {vdd} {t0+150.2n} 0)
VRAMPB rampb_s 0 pwl(0 {vdd} {t0} {vdd} {t0+0.2n} 0 {t0+150n} 0 {t0+150.2n} {vdd})
RXCM xcm_s xcm 500
RBCM bcm_s bcm 500
RPRE pre_s pre_b 500
RRAMP ramp_s ramp 500
RRAMPB rampb_s ramp_b 500

XINT1 vdd 0 nbias ncasc vcm vref rs_a rs_b o1 xcm bcm 0 pre_b ramp ramp_b obelus_int1

.ic v(rs_a)={0.49*vdd} v(rs_b)={0.49*vdd+0.02} v(o1)={0.49*vdd}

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
