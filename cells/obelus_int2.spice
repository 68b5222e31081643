.subckt obelus_int2 VDD VSS NBIAS NCASC VS2 VDAC_HI VDAC_LO O1 Z2 O2 SMP2T SMP2T_B SMP2B XF2 XF2_B DH2 DH2_B DL2 DL2_B PRE2_B RAMP2 RAMP2_B

* RAMP SOURCE, HALF A UNIT
XMI NI NBIAS SI VSS sky130_fd_pr__nfet_01v8 w=30 l=6 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 2.5 uA, about 10 V/us on 0.25 pF, so a 1 V start crosses within s5
XRI SI VSS VSS sky130_fd_pr__res_high_po w=1 l=183.26 ; 60 kOhm, the unit's drop at half its current
XMC IR NCASC NI VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSO O2 RAMP2 IR VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSD VDD RAMP2_B IR VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PRESET OF O2
XMP O2 PRE2_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; L=0.5 for the leakage at ff, 125 C

* CAPACITORS, CS2/CF2 = 1/4
* The quantizer reads only the sign of the second state, so its gain sets the swing of O2 and not the bit
* stream. A quarter keeps O2 above the ramp source's headroom at 4.5 kOhm at ss, 1.62 V, -40 C.
XCS T B sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                   ; 0.21 pF, O1 load stays near 0.2 pF
XCF1 O2 Z2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF2 O2 Z2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF3 O2 Z2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF4 O2 Z2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
CTB B VSS 5f                                                                                    ; bottom plate to substrate, estimate
CZB Z2 VSS 10f

* SAMPLING OF O1, BOTTOM PLATE OPENS FIRST
XMTN T SMP2T O1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; O1 spans 0.3 V to VDD
XMTP T SMP2T_B O1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBS B SMP2B VS2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRANSFER INTO Z2
* The ramp current flows through these switches at the crossing, so they are LVT on both sides: a regular
* PMOS and a 0.84 um NMOS left VDAC_HI almost open at ss, 1.62 V, -40 C.
XMXN T XF2 Z2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXP T XF2_B Z2 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; regular, T reaches VDD in the preset with this gate at VDD
XMHN B DH2 VDAC_HI VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHP B DH2_B VDAC_HI VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; carries VDAC_HI at ss
XMLN B DL2 VDAC_LO VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; carries VDAC_LO
XMLP B DL2_B VDAC_LO VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
