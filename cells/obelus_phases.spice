.subckt obelus_phases VDD VSS MCLK RSTN Q STOP1 STOP2 XCM BCM BREF PRE1_B RAMP1 RAMP1_B EN1 ARM1 SMP2T SMP2T_B SMP2B XF2 XF2_B DH2 DH2_B DL2 DL2_B PRE2_B RAMP2 RAMP2_B EN2 ARM2 STROBE Y1 BIT BIT_EN CHOP1 CHOP1_B

* CLOCK
Xclock_buffer MCLK VSS VSS VDD VDD clock sky130_fd_sc_hd__clkbuf_2 ; _2 for eight clock pins and their wire
Cclock clock VSS 10f ; wire to eight clock pins

* SLOT COUNTER
* Johnson ring. Only one bit changes per edge, so every decode of two bits below is free of
* glitches. Reset leaves it in s7 (0000), and the first rising edge after RSTN enters s0 (0001).
Xcount3_invert count3 VSS VSS VDD VDD count3_n sky130_fd_sc_hd__inv_1
Xcount0 clock count3_n RSTN VSS VSS VDD VDD count0 sky130_fd_sc_hd__dfrtp_1
Xcount1 clock count0 RSTN VSS VSS VDD VDD count1 sky130_fd_sc_hd__dfrtp_1
Xcount2 clock count1 RSTN VSS VSS VDD VDD count2 sky130_fd_sc_hd__dfrtp_1
Xcount3 clock count2 RSTN VSS VSS VDD VDD count3 sky130_fd_sc_hd__dfrtp_1
Ccount0 count0 VSS 5f ; wire to eleven loads

* HALF-SLOT COPY
* Latches open while MCLK is low. The ring moves a flop delay after the rising edge, when
* they have already closed.
Xlate0 count0 clock RSTN VSS VSS VDD VDD late0 sky130_fd_sc_hd__dlrtn_1 ; latch, eight transistors less than a flop
Xlate1 count1 clock RSTN VSS VSS VDD VDD late1 sky130_fd_sc_hd__dlrtn_1
Xlate2 count2 clock RSTN VSS VSS VDD VDD late2 sky130_fd_sc_hd__dlrtn_1
Xlate3 count3 clock RSTN VSS VSS VDD VDD late3 sky130_fd_sc_hd__dlrtn_1

* RUN FLAG
* The reset state decodes as s7, so every s4..s7 window is also gated by this flag. It is clocked
* by count0 itself, which keeps it consistent with the ring however RSTN meets MCLK.
Xrunning count0 VDD RSTN VSS VSS VDD VDD running sky130_fd_sc_hd__dfrtp_1
Xsecond_half count0 running VSS VSS VDD VDD second_half sky130_fd_sc_hd__nor2b_1

* BIT REGISTERS
* Clocked by ring edges so that BIT and Y1 always move after the windows they gate have closed.
Xbit count0 Q RSTN VSS VSS VDD VDD BIT sky130_fd_sc_hd__dfrtp_1
Xbit_invert BIT VSS VSS VDD VDD bit_n sky130_fd_sc_hd__inv_1
Xy1 count2 BIT RSTN VSS VSS VDD VDD Y1 sky130_fd_sc_hd__dfrtn_1
Xy1_invert Y1 VSS VSS VDD VDD y1_n sky130_fd_sc_hd__inv_1

* SAMPLE PHASE, MID S0 TO END S3
Xsample count0 late0 VSS VSS VDD VDD sample_n sky130_fd_sc_hd__nand2_1
Xen1 sample_n VSS VSS VDD VDD EN1 sky130_fd_sc_hd__inv_1
Xsmp2b sample_n VSS VSS VDD VDD SMP2B sky130_fd_sc_hd__inv_1
Xsmp2t SMP2B VSS VSS VDD VDD SMP2T sky130_fd_sc_hd__dlygate4sd3_1 ; about 0.5 ns, top plate opens last
Xsmp2t_b SMP2T VSS VSS VDD VDD SMP2T_B sky130_fd_sc_hd__inv_1

* TRANSFER PHASE, MID S4 TO END S7
Xtransfer late0 second_half VSS VSS VDD VDD transfer_n sky130_fd_sc_hd__nand2b_1
Xxcm transfer_n VSS VSS VDD VDD XCM sky130_fd_sc_hd__inv_2 ; _2 for 40 fF of gates and wire
Xxf2 transfer_n VSS VSS VDD VDD XF2 sky130_fd_sc_hd__inv_1
Xxf2_b XF2 VSS VSS VDD VDD XF2_B sky130_fd_sc_hd__inv_1
Xdh2 BIT transfer_n VSS VSS VDD VDD DH2 sky130_fd_sc_hd__nor2_1
Xdh2_b DH2 VSS VSS VDD VDD DH2_B sky130_fd_sc_hd__inv_1
Xdl2 bit_n transfer_n VSS VSS VDD VDD DL2 sky130_fd_sc_hd__nor2_1
Xdl2_b DL2 VSS VSS VDD VDD DL2_B sky130_fd_sc_hd__inv_1

* PRESETS AND STROBE
Xpre1_b count1 late0 VSS VSS VDD VDD PRE1_B sky130_fd_sc_hd__nand2b_1
Xpre2_b late0 count1 VSS VSS VDD VDD PRE2_B sky130_fd_sc_hd__nand2b_1
Xstrobe late3 second_half VSS VSS VDD VDD STROBE sky130_fd_sc_hd__nor2b_1
Xbit_en count0 count1 VSS VSS VDD VDD BIT_EN sky130_fd_sc_hd__nor2b_1

* FIRST RAMP
Xarm1_n count0 count1 VSS VSS VDD VDD arm1_n sky130_fd_sc_hd__nand2_1
Xarm1 arm1_n VSS VSS VDD VDD ARM1 sky130_fd_sc_hd__inv_1
* The ramp waits for the preset switch to open, because PRE1_B rises on the same edge
Xramp1_gate count0 count1 PRE1_B VSS VSS VDD VDD ramp1_gate_n sky130_fd_sc_hd__nand3_1
Xramp1 ramp1_gate_n STOP1 VSS VSS VDD VDD RAMP1 sky130_fd_sc_hd__nor2_2 ; _2 for a fast rise, one gate from STOP1
Xramp1_b RAMP1 VSS VSS VDD VDD RAMP1_B sky130_fd_sc_hd__inv_1

* SECOND RAMP
Xarm2_n count1 count3 VSS VSS VDD VDD arm2_n sky130_fd_sc_hd__nand2b_1
Xarm2 arm2_n VSS VSS VDD VDD ARM2 sky130_fd_sc_hd__inv_1
Xen2 late0 count3 VSS VSS VDD VDD EN2 sky130_fd_sc_hd__and2b_1
Xramp2_gate count1 count3 PRE2_B VSS VSS VDD VDD ramp2_gate_n sky130_fd_sc_hd__nand3b_1
Xramp2 ramp2_gate_n STOP2 VSS VSS VDD VDD RAMP2 sky130_fd_sc_hd__nor2_2 ; _2 for a fast rise, one gate from STOP2
Xramp2_b RAMP2 VSS VSS VDD VDD RAMP2_B sky130_fd_sc_hd__inv_1

* CHOPPER OF THE FIRST DETECTOR
* A two-bit Johnson counter steps at the start of every s7 and CHOP1 toggles on every fourth step, so
* each state lasts four cycles (fs/8). In s7 the first detector is off and X is held at VCM, so the
* charge of the input switches at the toggle leaves RS_B through Rs before the next transfer.
Xcycle0 count3_n cycle1_n RSTN VSS VSS VDD VDD cycle0 sky130_fd_sc_hd__dfrtp_1
Xcycle1 count3_n cycle0 RSTN VSS VSS VDD VDD cycle1 sky130_fd_sc_hd__dfrtp_1
Xcycle1_invert cycle1 VSS VSS VDD VDD cycle1_n sky130_fd_sc_hd__inv_1
Xchop_step cycle0 cycle1 VSS VSS VDD VDD chop_step sky130_fd_sc_hd__and2b_1
Xchop_next chop_step CHOP1 VSS VSS VDD VDD chop_next sky130_fd_sc_hd__xor2_1
Xchop count3_n chop_next RSTN VSS VSS VDD VDD CHOP1 sky130_fd_sc_hd__dfrtp_1
Xchop_b CHOP1 VSS VSS VDD VDD CHOP1_B sky130_fd_sc_hd__inv_2 ; _2 for the gates of six switches

* B TO VCM
* The terms overlap across s4/s5 (Y1 = 1) and s5/s6 (new Y1 = 0), so the output never drops
* between them.
Xbcm_zero BIT second_half VSS VSS VDD VDD bcm_zero sky130_fd_sc_hd__nor2b_1
Xbcm_tail count2 bcm_zero late1 VSS VSS VDD VDD bcm_tail_n sky130_fd_sc_hd__o21bai_1
Xbcm_one count0 count2 late0 late2 Y1 VSS VSS VDD VDD bcm_one_n sky130_fd_sc_hd__o221ai_1
Xbcm bcm_one_n bcm_tail_n VSS VSS VDD VDD bcm_early sky130_fd_sc_hd__nand2_1
Xbcm_delay bcm_early VSS VSS VDD VDD bcm_late sky130_fd_sc_hd__dlygate4sd3_1 ; B opens after XCM at the start of s0
Xbcm_drive bcm_late VSS VSS VDD VDD BCM sky130_fd_sc_hd__buf_8 ; 1.2 pF of switch gate

* B TO VREF
Xbref_zero count0 count1 late0 late1 y1_n VSS VSS VDD VDD bref_zero_n sky130_fd_sc_hd__o221ai_1
Xbref_one late2 Y1 second_half VSS VSS VDD VDD bref_one_n sky130_fd_sc_hd__nand3b_1
Xbref bref_zero_n bref_one_n VSS VSS VDD VDD bref_early sky130_fd_sc_hd__nand2_1
Xbref_delay bref_early VSS VSS VDD VDD bref_late sky130_fd_sc_hd__dlygate4sd3_1 ; B opens after XCM at the start of s0
Xbref_drive bref_late VSS VSS VDD VDD BREF sky130_fd_sc_hd__buf_4 ; 0.4 pF of switch gate
.ends obelus_phases
