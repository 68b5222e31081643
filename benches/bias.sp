obelus_bias testbench

* SUPPLY AND REFERENCE CURRENT
* The ramps serve the power-up run only, the operating point and sweep use the DC values.
Vsupply vdd 0 DC {vdd} PWL(0 0 1u {vdd})
Ibias vdd ibias DC 5u PWL(0 0 1u 5u)

* DEVICE UNDER TEST
Xdut vdd 0 ibias vcm vth vdac_hi vdac_lo vs2 nbias ncasc pbias pcasc obelus_bias

* BIAS LINE LOADS
Cnbias nbias 0 50f ; gates and wire to the integrators
Cncasc ncasc 0 50f ; gates and wire to the integrators

* KI SINK OF THE FIRST INTEGRATOR
Rref vcm vref 25k
Cref vcm vref 0.1u
XMkib ki_mid nbias ki_src 0 sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XRkib ki_src 0 0 sky130_fd_pr__res_high_po w=2 l=183.29
XMkic vref ncasc ki_mid 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* TEST UNIT
* The drain sits at 0.45 V, below the lowest output that a ramp reaches while it carries current (O1 at
* 0.47 V, ss, 1.62 V, 125 C, 0.5 kOhm, preset bench). O1 falls lower only while the ramp is steered to VDD.
Vdrain drain 0 0.45
XMub unit_mid nbias unit_src 0 sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XRub unit_src 0 0 sky130_fd_pr__res_high_po w=2 l=183.29
XMus unit_on vdd unit_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a unit's share of the steering switch
XMuc drain ncasc unit_on 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1

* OPERATING POINT, TEST UNIT AT 0.45 V
op
let vdd = v(vdd)
if abs(v(nbias) - 0.65) > 0.2 | abs(v(ncasc) - 0.75) > 0.2
  echo "ERROR: bias operating point out of range"
  quit 1
end
let vcm = v(vcm)
let vref = v(vref)
let vr_mv = (v(vcm) - v(vref))*1e3
let vdac_hi = v(vdac_hi)
let vdac_lo = v(vdac_lo)
let vth = v(vth)
let vs2 = v(vs2)
let start_nbias = v(nbias)
let start_ncasc = v(ncasc)
let start_pbias = v(pbias)
let start_pcasc = v(pcasc)

let pki = @m.xdut.xmkic1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xmkic2.msky130_fd_pr__pfet_01v8_lvt[id]
let pki = pki + @m.xdut.xmkic3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xmkic4.msky130_fd_pr__pfet_01v8_lvt[id]
let pki = pki + @m.xdut.xmkic5.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xmkic6.msky130_fd_pr__pfet_01v8_lvt[id]
let pki = pki + @m.xdut.xmkic7.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xmkic8.msky130_fd_pr__pfet_01v8_lvt[id]
let pkI_ua = abs(pki)*1e6
let power_uw = vdd*(-i(Vsupply) - abs(pki))*1e6

* headroom of every device meant to be saturated
let margin = vector(15)
let margin[0] = @m.xdut.xmref.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmref.msky130_fd_pr__nfet_01v8[vdsat]
let margin[1] = @m.xdut.xmrefc.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmrefc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin[2] = abs(@m.xdut.xmpref1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpref1.msky130_fd_pr__pfet_01v8[vdsat])
let margin[3] = abs(@m.xdut.xmprefc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmprefc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[4] = @m.xdut.xmpsink.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmpsink.msky130_fd_pr__nfet_01v8[vdsat]
let margin[5] = abs(@m.xdut.xmpncas1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpncas1.msky130_fd_pr__pfet_01v8[vdsat])
let margin[6] = abs(@m.xdut.xmpncasc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpncasc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[7] = @m.xdut.xmncasc.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmncasc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin[8] = abs(@m.xdut.xmki1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmki1.msky130_fd_pr__pfet_01v8[vdsat])
let margin[9] = abs(@m.xdut.xmkic1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmkic1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[10] = @m.xmkib.msky130_fd_pr__nfet_01v8[vds] - @m.xmkib.msky130_fd_pr__nfet_01v8[vdsat]
let margin[11] = @m.xmkic.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xmkic.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin[12] = @m.xmub.msky130_fd_pr__nfet_01v8[vds] - @m.xmub.msky130_fd_pr__nfet_01v8[vdsat]
let margin[13] = @m.xmuc.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xmuc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin[14] = @m.xdut.xmpsinkc.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmpsinkc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let headroom_mv = vecmin(margin)*1e3
echo "vcm = $&vcm"
echo "vref = $&vref"
echo "vr_mv = $&vr_mv"
echo "vdac_hi = $&vdac_hi"
echo "vdac_lo = $&vdac_lo"
echo "vth = $&vth"
echo "vs2 = $&vs2"
echo "headroom_mv = $&headroom_mv"
echo "pkI_ua = $&pkI_ua"
echo "power_uw = $&power_uw"

* TEST UNIT DRAIN SWEEP
dc Vdrain 0.45 $&vdd 0.005
let unit = -i(Vdrain)
let error = abs(unit - 5e-6)/5e-6*100
let copy_err_pct = vecmax(error)
let iunit = -1
let ilow = -1
let ihigh = -1
meas dc iunit find unit at=0.9
meas dc ilow find unit at=0.85
meas dc ihigh find unit at=0.95
if iunit < 0 | ilow < 0 | ihigh < 0
  echo "ERROR: unit current not found at 0.9 V"
  quit 1
end
let unit_ua = iunit*1e6
let rout_mohm = 0.1/(ihigh - ilow)/1e6
let rout = 1/deriv(unit)/1e6
let rmin = -1
meas dc rmin min rout from=0.4 to=1.5
if rmin < 0
  echo "ERROR: output resistance not found"
  quit 1
end
let rout_min_mohm = rmin
echo "unit_ua = $&unit_ua"
echo "copy_err_pct = $&copy_err_pct"
echo "rout_mohm = $&rout_mohm"
echo "rout_min_mohm = $&rout_min_mohm"

* POWER-UP FROM ZERO
* The supply and IBIAS ramp from zero with every node discharged. The NMOS and PMOS references
* feed each other, so startup_mv reports how far the bias lines end from the operating point.
tran 20n 20u uic
let tend = 19.9e-6
let late_nbias = -10
let late_ncasc = -10
let late_pbias = -10
let late_pcasc = -10
meas tran late_nbias find v(nbias) at=$&tend
meas tran late_ncasc find v(ncasc) at=$&tend
meas tran late_pbias find v(pbias) at=$&tend
meas tran late_pcasc find v(pcasc) at=$&tend
if late_nbias < -1 | late_ncasc < -1 | late_pbias < -1 | late_pcasc < -1
  echo "ERROR: power-up run did not reach its end"
  quit 1
end
let drift = vector(4)
let drift[0] = abs(late_nbias - op1.start_nbias)
let drift[1] = abs(late_ncasc - op1.start_ncasc)
let drift[2] = abs(late_pbias - op1.start_pbias)
let drift[3] = abs(late_pcasc - op1.start_pcasc)
let startup_mv = vecmax(drift)*1e3

echo "startup_mv = $&startup_mv"
.endc

.end
