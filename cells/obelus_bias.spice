.subckt obelus_bias VDD VSS IBIAS VCM VTH VDAC_HI VDAC_LO VS2 NBIAS NCASC PBIAS PCASC

* REFERENCE UNIT
XMrefc IBIAS NCASC ref_mid VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same as the unit cascode
XMref ref_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same as the unit
XRnbias IBIAS NBIAS VSS sky130_fd_pr__res_high_po w=1 l=30 ; about 10 kOhm, filters NBIAS with its capacitor
XCnbias NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; about 2 pF

* PMOS REFERENCE
* The sink has no cascode on purpose. While NCASC is still low at power-up the reference unit
* starves, IBIAS rises and this stack pulls PBIAS down, which starts the NCASC leg.
XMpref1 pref_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; L=2 for matching, regular Vth leaves room for the cascode
XMpref2 pref_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMprefc1 PCASC PCASC pref_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt diode keeps PCASC high
XMprefc2 PCASC PCASC pref_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRpcasc PCASC PBIAS VSS sky130_fd_pr__res_high_po w=1 l=400 ; about 130 kOhm, sets the bottom Vds of every PMOS copy
XMpsink1 PBIAS NBIAS pref_s1 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; four units in series sink a quarter unit
XMpsink2 pref_s1 NBIAS pref_s2 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMpsink3 pref_s2 NBIAS pref_s3 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMpsink4 pref_s3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NCASC LEG
XMpncas pncas_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; one PMOS copy, an eighth of a unit
XMpncasc NCASC PCASC pncas_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as the PMOS reference
XRncasc NCASC ncasc_diode VSS sky130_fd_pr__res_high_po w=1 l=560 ; about 180 kOhm, puts the unit bottom Vds near 0.2 V
XMndiode1 ncasc_diode ncasc_diode ncasc_s1 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; eight units in series, unit current density
XMndiode2 ncasc_s1 ncasc_diode ncasc_s2 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMndiode3 ncasc_s2 ncasc_diode ncasc_s3 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMndiode4 ncasc_s3 ncasc_diode ncasc_s4 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMndiode5 ncasc_s4 ncasc_diode ncasc_s5 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMndiode6 ncasc_s5 ncasc_diode ncasc_s6 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMndiode7 ncasc_s6 ncasc_diode ncasc_s7 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMndiode8 ncasc_s7 ncasc_diode VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCncasc NCASC VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; about 2 pF

* KI SOURCE INTO VCM
Cwire_pbias PBIAS VDD 10f ; wire to the copies
Cwire_pcasc PCASC VDD 10f ; wire to the copies
XMki1 ki_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8.07 l=2 ad=2.3403 as=2.3403 pd=16.72 ps=16.72 ; eight copies, 0.9 % wider to offset the quarter-unit sink shortfall
XMki2 ki_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8.07 l=2 ad=2.3403 as=2.3403 pd=16.72 ps=16.72
XMki3 ki_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8.07 l=2 ad=2.3403 as=2.3403 pd=16.72 ps=16.72
XMki4 ki_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8.07 l=2 ad=2.3403 as=2.3403 pd=16.72 ps=16.72
XMki5 ki_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8.07 l=2 ad=2.3403 as=2.3403 pd=16.72 ps=16.72
XMki6 ki_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8.07 l=2 ad=2.3403 as=2.3403 pd=16.72 ps=16.72
XMki7 ki_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8.07 l=2 ad=2.3403 as=2.3403 pd=16.72 ps=16.72
XMki8 ki_mid PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8.07 l=2 ad=2.3403 as=2.3403 pd=16.72 ps=16.72
XMkic1 VCM PCASC ki_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMkic2 VCM PCASC ki_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMkic3 VCM PCASC ki_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMkic4 VCM PCASC ki_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMkic5 VCM PCASC ki_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMkic6 VCM PCASC ki_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMkic7 VCM PCASC ki_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMkic8 VCM PCASC ki_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DIVIDER
* Two equal strings of 2.1 uA each share VDAC_HI and VDAC_LO. VS2 sits on the second string at
* the VCM position, so the charge it takes stays off VCM and VTH. Each length already includes the
* contact head resistance, so the taps land on their ratios.
XRlo_a VSS VDAC_LO VSS sky130_fd_pr__res_high_po w=1 l=967.88 ; w=1 keeps the area down, all segments equal width
XRmid_a VDAC_LO VCM VSS sky130_fd_pr__res_high_po w=1 l=320.8
XRth_a VCM VTH VSS sky130_fd_pr__res_high_po w=1 l=24.2 ; VTH = VCM + 17.5 mV, set from the whole loop at tt
XRhi_a VTH VDAC_HI VSS sky130_fd_pr__res_high_po w=1 l=295.4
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
XCvth VTH VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; about 2 pF

.ends
