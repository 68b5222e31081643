.subckt obelus_zcd VDD VSS IN REF EN ARM NBIAS NCASC OUT

* ENABLE
XENABLE EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1

* TAIL
* The tail has no cascode because the common source sits near 0.2 V at ss
* with 1.62 V.
XM1 tail NBIAS tail_src VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; about 22 uA from the degenerated NBIAS
XR1 tail_src VSS VSS sky130_fd_pr__res_high_po w=2 l=29.52 ; 5 kOhm, a full unit drop would leave the tail no room at ss
XM2 common EN tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide so it drops a few mV
XM2D VDD ENB tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tail current to VDD while off, so the slow NBIAS takes no kick

* INPUT PAIR AND MIRROR
* IN sits on the diode side of the mirror, whose drain barely moves when the
* detector fires, so the kickback into the virtual ground stays small.
XM3 diode IN common VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; weak inversion, low Vgs for ss headroom
XM4 pre REF common VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches XM3
XM5 diode diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt for headroom at 1.62 V
XM6 pre diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches XM5
XM7 pre EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, only parks pre high while off

* THRESHOLD STAGE
* XM8 runs at the current density of XM6 and trips where the pair balances.
XM8 fire pre VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same W/L and current as XM6
XM9 fire EN sink VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small switch for 10 uA
XM10 sink NCASC foot VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; same as the unit cascode
XM11 foot NBIAS foot_src VSS sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; about 10 uA from the degenerated NBIAS
XR11 foot_src VSS VSS sky130_fd_pr__res_high_po w=1 l=35.72 ; 12 kOhm
XM12 fire ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, only holds fire low while off

* LATCH, CLEARED WHILE ARM IS LOW
XLATCH fire OUT ARM VSS VSS VDD VDD OUT sky130_fd_sc_hd__o21a_1

.ends
