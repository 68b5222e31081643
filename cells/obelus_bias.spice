.subckt obelus_bias VDD VSS IBIAS VCM VTH VDAC_HI VDAC_LO VS2 NBIAS NCASC PBIAS PCASC

* REFERENCE UNIT
* Every NMOS copy of the unit repeats this device, resistor and cascode, so the copies share its 0.15 V of
* source degeneration and the mirror ratio rests on the device and resistor ratios together.
XMrefc IBIAS NCASC ref_mid VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; same as the unit cascode
XMref ref_mid IBIAS ref_src VSS sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; same as the unit
XRref ref_src VSS VSS sky130_fd_pr__res_high_po w=2 l=183.29 ; 30 kOhm, same as the unit
XRnbias IBIAS NBIAS VSS sky130_fd_pr__res_high_po w=1 l=1.91 ; 1 kOhm, a larger one adds its own noise to every copy
XCnbias NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 ; 20 pF, filters the reference above about 200 kHz

* PMOS REFERENCE
* The sink's cascode takes its gate from NBIAS, not NCASC, on purpose. While NCASC is still low at
* power-up the reference unit starves, IBIAS rises and this sink pulls PBIAS down, which starts the
* NCASC leg.
XMpref1 pref_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; L=2 for matching, regular Vth leaves room for the cascode
XMpref2 pref_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMprefc1 PCASC PCASC pref_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt diode keeps PCASC high
XMprefc2 PCASC PCASC pref_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRpcasc PCASC PBIAS VSS sky130_fd_pr__res_high_po w=1 l=400 ; about 130 kOhm, sets the bottom Vds of every PMOS copy
XMpsinkc PBIAS NBIAS psink_mid VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; holds the sink drain near the unit drains, NBIAS alone turns it on
XMpsink psink_mid NBIAS psink_src VSS sky130_fd_pr__nfet_01v8 w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; a quarter of the unit width
XRpsink psink_src VSS VSS sky130_fd_pr__res_high_po w=1 l=367.69 ; 120 kOhm, four unit resistors

* NCASC LEG
* The resistor holds four unit drops plus 45 mV, and the diode runs at six times the cascode's current
* density, which adds about 75 mV. Every unit then sees about 0.12 V across its device at each corner.
XMpncas1 pncas_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; two PMOS copies, a quarter of a unit
XMpncas2 pncas_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpncasc1 NCASC PCASC pncas_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as the PMOS reference
XMpncasc2 NCASC PCASC pncas_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMncasc NCASC NCASC ncasc_src VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; six times the cascode's current density
XRncasc ncasc_src VSS VSS sky130_fd_pr__res_high_po w=1 l=478.35 ; 156 kOhm
XCncasc NCASC VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; about 2 pF

* KI SOURCE INTO VCM THROUGH THE THRESHOLD RESISTOR
* The detector's overshoot does not move with supply, so its threshold offset is kI through a resistor
* rather than a divider tap. The same current then flows on through Rref.
XRvth VTH VCM VSS sky130_fd_pr__res_high_po w=1 l=21.05 ; 7.2 kOhm, VTH = VCM + 36 mV at 27 C, centres the mean at 2.5 kOhm with the drawn detector's overshoot
Cwire_pbias PBIAS VDD 10f ; wire to the copies
Cwire_pcasc PCASC VDD 10f ; wire to the copies
XMki1 ki_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; eight copies of the quarter-unit reference
XMki2 ki_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMki3 ki_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMki4 ki_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMki5 ki_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMki6 ki_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMki7 ki_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMki8 ki_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMkic1 VTH PCASC ki_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMkic2 VTH PCASC ki_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMkic3 VTH PCASC ki_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMkic4 VTH PCASC ki_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMkic5 VTH PCASC ki_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMkic6 VTH PCASC ki_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMkic7 VTH PCASC ki_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMkic8 VTH PCASC ki_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DIVIDER
* Two equal strings of 2.1 uA each share VDAC_HI and VDAC_LO. VS2 sits on the second string at
* the VCM position, so the charge it takes stays off VCM and VTH. Each length already includes the
* contact head resistance, so the taps land on their ratios.
XRlo_a VSS VDAC_LO VSS sky130_fd_pr__res_high_po w=1 l=967.88 ; w=1 keeps the area down, all segments equal width
XRmid_a VDAC_LO VCM VSS sky130_fd_pr__res_high_po w=1 l=320.8
XRth_a VCM vth_a VSS sky130_fd_pr__res_high_po w=1 l=24.2 ; keeps the taps of string a where string b has them
XRhi_a vth_a VDAC_HI VSS sky130_fd_pr__res_high_po w=1 l=295.4
XRtop_a VDAC_HI VDD VSS sky130_fd_pr__res_high_po w=1 l=1020.58
XRlo_b VSS VDAC_LO VSS sky130_fd_pr__res_high_po w=1 l=967.88
XRmid_b VDAC_LO VS2 VSS sky130_fd_pr__res_high_po w=1 l=320.8
XRth_b VS2 vth_b VSS sky130_fd_pr__res_high_po w=1 l=24.2
XRhi_b vth_b VDAC_HI VSS sky130_fd_pr__res_high_po w=1 l=295.4
XRtop_b VDAC_HI VDD VSS sky130_fd_pr__res_high_po w=1 l=1020.58

* DECOUPLING
XCvcm1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 ; 20 pF each
XCvcm2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCvcm3 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCvcm4 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCvcm5 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCvcm6 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCvcm7 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCvcm8 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCvcm9 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCvcm10 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCvs2 VS2 VSS sky130_fd_pr__cap_mim_m3_1 w=71 l=71 ; about 10 pF
XCvdachi VDAC_HI VSS sky130_fd_pr__cap_mim_m3_1 w=71 l=71 ; about 10 pF
XCvdaclo VDAC_LO VSS sky130_fd_pr__cap_mim_m3_1 w=71 l=71 ; about 10 pF
XCvth VTH VCM sky130_fd_pr__cap_mim_m3_1 w=71 l=71 ; about 10 pF, VTH follows VCM's own steps

.ends
