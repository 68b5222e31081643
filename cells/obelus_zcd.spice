.subckt obelus_zcd VDD VSS IN REF EN ARM CHOP CHOP_B NBIAS NCASC OUT

* ENABLE
XENABLE EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1

* TAIL
* The tail has no cascode because the common source sits near 0.2 V at ss
* with 1.62 V.
* The tail is 1.4 times the unchopped detector's, which wins back the delay that the mirror
* chopper's drain capacitance costs and lowers the white noise.
XM1 tail NBIAS tail_src VSS sky130_fd_pr__nfet_01v8 w=56 l=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 ; about 30 uA from the degenerated NBIAS
XR1 tail_src VSS VSS sky130_fd_pr__res_high_po w=2 l=21.09 ; 3.6 kOhm, a full unit drop would leave the tail no room at ss
XM2 common EN tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide so it drops a few mV
XM2D VDD ENB tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tail current to VDD while off, so the slow NBIAS takes no kick

* INPUT CHOPPER
* IN always drives the device on the diode side of the mirror, whose drain barely moves when the
* detector fires, so the kickback into the virtual ground stays small in both states. The switches
* carry no current and only toggle while the detector is off.
XS1 IN CHOP_B gate_a VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; costs no delay, its noise under the pair's
XS2 REF CHOP_B gate_b VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3 IN CHOP gate_b VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4 REF CHOP gate_a VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR AND MIRROR
XM3 drain_a gate_a common VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; weak inversion, low Vgs for ss headroom
XM4 drain_b gate_b common VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches XM3
XM5 drain_a mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt for headroom at 1.62 V
XM6 drain_b mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches XM5

* MIRROR CHOPPER
* The mirror gate joins the drain that IN drives, and the threshold stage reads the other one.
* Transmission gates, because the drains sit from 0.7 V at ss to 1.5 V at ff.
XS5N drain_a CHOP_B mirror VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, its drain capacitance sets the delay
XS5P drain_a CHOP mirror VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6N drain_b CHOP mirror VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6P drain_b CHOP_B mirror VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7N drain_b CHOP_B pre VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7P drain_b CHOP pre VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS8N drain_a CHOP pre VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS8P drain_a CHOP_B pre VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7 pre EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, only parks pre high while off

* THRESHOLD STAGE
* XM8 runs at the current density of XM6 and trips where the pair balances.
XM8 fire pre VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same W/L and current as the mirror
XM9 fire EN sink VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small switch for 10 uA
XM10 sink NCASC foot VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; same as the unit cascode
XM11 foot NBIAS foot_src VSS sky130_fd_pr__nfet_01v8 w=42 l=1 ad=12.18 as=12.18 pd=84.58 ps=84.58 ; about 15 uA, scaled with the tail
XR11 foot_src VSS VSS sky130_fd_pr__res_high_po w=1 l=25.51 ; 8.6 kOhm
XM12 fire ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, only holds fire low while off

* LATCH, CLEARED WHILE ARM IS LOW
XLATCH fire OUT ARM VSS VSS VDD VDD OUT sky130_fd_sc_hd__o21a_1

.ends
