.subckt obelus_mod VDD VSS IBIAS MCLK RSTN VCM VREF RS_A RS_B BIT BIT_EN

XBIAS VDD VSS IBIAS VCM VTH VDAC_HI VDAC_LO VS2 NBIAS NCASC PBIAS PCASC obelus_bias

XINT1 VDD VSS NBIAS NCASC VCM VREF RS_A RS_B O1 XCM BCM BREF PRE1_B RAMP1 RAMP1_B obelus_int1
XZCD1 VDD VSS RS_B VTH EN1 ARM1 CHOP1 CHOP1_B NBIAS NCASC STOP1 obelus_zcd

XINT2 VDD VSS NBIAS NCASC VS2 VDAC_HI VDAC_LO O1 Z2 O2 SMP2T SMP2T_B SMP2B XF2 XF2_B DH2 DH2_B DL2 DL2_B PRE2_B RAMP2 RAMP2_B obelus_int2
* The second detector is the same cell, held in one chopper state
XZCD2 VDD VSS Z2 VCM EN2 ARM2 VSS VDD NBIAS NCASC STOP2 obelus_zcd

XQ VDD VSS VCM O2 STROBE Q obelus_quant

XPH VDD VSS MCLK RSTN Q STOP1 STOP2 XCM BCM BREF PRE1_B RAMP1 RAMP1_B EN1 ARM1
+ SMP2T SMP2T_B SMP2B XF2 XF2_B DH2 DH2_B DL2 DL2_B PRE2_B RAMP2 RAMP2_B EN2 ARM2 STROBE Y1 BIT BIT_EN CHOP1 CHOP1_B obelus_phases

.ends
