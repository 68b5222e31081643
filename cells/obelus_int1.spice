.subckt obelus_int1 VDD VSS NBIAS NCASC VCM VREF RS_A RS_B O1 XCM BCM BREF PRE1_B RAMP1 RAMP1_B

* RAMP SOURCE, FOUR UNITS OF 5 UA
XMI1 NI NBIAS SI1 VSS sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; large area for 1/f noise and matching
XMI2 NI NBIAS SI2 VSS sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMI3 NI NBIAS SI3 VSS sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMI4 NI NBIAS SI4 VSS sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XRI1 SI1 VSS VSS sky130_fd_pr__res_high_po w=2 l=183.29 ; 30 kOhm, 0.15 V of degeneration
XRI2 SI2 VSS VSS sky130_fd_pr__res_high_po w=2 l=183.29
XRI3 SI3 VSS VSS sky130_fd_pr__res_high_po w=2 l=183.29
XRI4 SI4 VSS VSS sky130_fd_pr__res_high_po w=2 l=183.29

* STEERING BELOW THE CASCODES
* The pair sits at the unit drains, where it has the whole gate drive and drops about 4 mV, so O1 sees only the
* cascode drains and no switched node follows O1 down at the end of a long ramp.
XMSO SO RAMP1 NI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; regular Vth, held off 0.27 V below its source
XMSD SD RAMP1_B NI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CASCODES INTO O1 AND THE DUMP
* Both sides repeat the unit cascode, so NI stays put when the current changes sides. SO floats between ramps
* on purpose. Pulled up to VDD it turned the O1 cascodes on backwards once O1 fell below NCASC less a threshold
* (26 nA at 0.5 V, tt).
XMC1 O1 NCASC SO VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; LVT cascode keeps O1 down to 0.35 V
XMC2 O1 NCASC SO VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC3 O1 NCASC SO VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC4 O1 NCASC SO VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD1 VDD NCASC SD VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD2 VDD NCASC SD VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD3 VDD NCASC SD VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD4 VDD NCASC SD VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* KI SINK AT VREF, ONE UNIT
XMK VREF NCASC NKS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMKS NKS VDD NK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; always on, a unit's share of the steering drop keeps I/kI exact
XMKI NK NBIAS SK VSS sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XRKI SK VSS VSS sky130_fd_pr__res_high_po w=2 l=183.29

* PRESET OF O1
XMP O1 PRE1_B VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58        ; L=0.5 keeps the off leakage under 1 nA at ff, 125 C

* SENSOR IN THE ISLAND
* X is the sensor pin RS_A and the virtual ground Z1 is the pin RS_B, so no switch resistance is read as
* sensor resistance. Between transfers X is held at VCM and Z1 follows it through Rs, dragging the floating
* O1 along, so Cf keeps its charge.

* SAMPLING CAPACITOR CS, TOP PLATE ON X
XCS1 RS_A B sky130_fd_pr__cap_mim_m3_1 w=25 l=25                                               ; four 1.27 pF units make 5.06 pF
XCS2 RS_A B sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS3 RS_A B sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS4 RS_A B sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* INTEGRATING CAPACITOR CF, TOP PLATE ON O1
XCF1 O1 RS_B sky130_fd_pr__cap_mim_m3_1 w=25 l=25                                              ; bottom plate on Z1 keeps O1 light for G
XCF2 O1 RS_B sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCF3 O1 RS_B sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCF4 O1 RS_B sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* TOP-UP, RESET AND PRECHARGE SWITCHES
XMXC RS_A XCM VCM VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; about 1 kOhm at ss, X settles within the top-up
* The ramp current flows through the B switch at the crossing, so its resistance adds to Rs. VCM leaves
* less gate drive than VREF, so the switch to VCM is the wider one and the two match at ss, 1.62 V, -40 C.
XMBC B BCM VCM VSS sky130_fd_pr__nfet_01v8_lvt w=800 l=0.15 ad=232 as=232 pd=1600.58 ps=1600.58
XMBR B BREF VREF VSS sky130_fd_pr__nfet_01v8_lvt w=256 l=0.15 ad=74.24 as=74.24 pd=512.58 ps=512.58

.ends
