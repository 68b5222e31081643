.subckt obelus_quant VDD VSS INP INN STROBE Q

* TAIL AND INPUT PAIR
XMtail tail STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sets the regeneration current
XMinp stackp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt for overdrive at 0.79 V common mode
XMinn stackn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt for overdrive at 0.79 V common mode

* CROSS-COUPLED PAIRS
XMnp outn outp stackp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum L for speed
XMnn outp outn stackn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum L for speed
XMpp outn outp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate swings rail to rail
XMpn outp outn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate swings rail to rail

* PRECHARGE
XMrop outp STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; small, has the whole reset phase
XMron outn STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; small, has the whole reset phase
XMrsp stackp STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; clears the last decision from the stack
XMrsn stackn STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; clears the last decision from the stack

* OUTPUT LATCH
* Buffer both sides before the latch to avoid a state-dependent load on the regenerating nodes,
* which would give the comparator hysteresis. Both buffers rest low in reset, so the NOR pair holds.
Xbufp outp VSS VSS VDD VDD clear sky130_fd_sc_hd__inv_1
Xbufn outn VSS VSS VDD VDD set sky130_fd_sc_hd__inv_1
Xhold clear qb VSS VSS VDD VDD Q sky130_fd_sc_hd__nor2_1
Xholdb set Q VSS VSS VDD VDD qb sky130_fd_sc_hd__nor2_1

.ends
