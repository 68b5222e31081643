# Design notes

Failures met while building the first transistor-level modulator, with their cause and the fix.

## Modulator

- **Switch resistance in the sensor path.** Transmission gates from X to RS_A and from RS_B to Z1 measured
  110 Ohm each at tt, 1.8 V and 400 Ohm at ss, 1.62 V, -40 C (DC, 20 uA at VCM). The drift alone is about 12 % of
  range after a trim. Fix: the sensor is wired straight into the island (RS_A is the top plate of Cs, RS_B is Z1)
  and no switch sits in series with it.
- **B switch resistance read as sensor resistance.** The whole loop at ss, 1.62 V, -40 C fell into a slow limit
  cycle at 0.5 kOhm. The ramp current flows through the B switch at the crossing, so its resistance adds to Rs,
  and a 4 um switch at VCM (about 2 kOhm there) against one at VREF (about 300 Ohm) gave the two bits different
  references (about 35 mV against 5 mV of error a cycle). Fix: both B switches 160 um wide (about 50 Ohm at ss,
  17 Ohm at tt), driven by buf_4 behind a delay gate so that B always opens after XCM at the start of s0 and the
  precharge is frozen by the small switch.
- **Second integrator's DAC switch nearly open at ss.** At ss, 1.62 V, -40 C the switch to VDAC_HI (a regular
  PMOS and a 0.84 um LVT NMOS, gates at the rails, source at 0.99 V) carried the 1.25 uA ramp with a 0.2 V drop, so
  Z2 "crossed" while the bottom plate sagged and then rose back 0.35 V above VCM. Fix: LVT switches on both sides
  (8 um PMOS to VDAC_HI, 4 um NMOS to VDAC_LO and across the transfer gate).
- **Second integrator's ramp out of its window.** With 1.25 uA on about 0.25 pF a start 1 V above VCM took longer
  than s5 and s6 at ss. Fix: half a unit (2.5 uA).
- **Second integrator's swing at 4.5 kOhm, ss.** With Cs2/Cf2 = 1/2 the second state reaches 3.4 Vr, which takes O2
  down into the ramp source's headroom. Fix: Cs2/Cf2 = 1/4. The quantizer reads only the sign of that state, so the
  bit stream is unchanged.
- **kI read across a switching edge.** The pre-run read kI from the VREF pin over the second half of s5, which
  began at the MCLK edge where BCM makes. B's step couples into VREF through the 160 um switch's capacitance in
  the cycles with Y1 = 0, so kI read up to 1 % high with the bit pattern and the main run failed its bound of
  20 nA on the 0.1 uF (48.7 nA). Fix: the window starts 12 ns after the edge.
- **Reference events cut by the cycle boundary.** The first 0.1 uF check still failed (48.3 nA). Each bit's
  reference charge is drawn in the precharge slots of one cycle and the transfer of the next, so the VREF pin
  current averaged over whole cycles moved by 0.73 uA with the bit at each end of the window, and a 12-cycle
  pre-run read the switched load up to 0.06 uA wrong. Fix: every VREF window runs from the middle of one reset
  slot (s5) to another, which holds whole reference events only.
- **Bench time-out.** With nine simulations on eight cores an 80-cycle run passed its 20-minute limit, and
  `signoff run` starts every corner of every bench at once (20 simulations). Fix: 90 minutes for the transient,
  110 for the trim and 60 for the shorter command benches.
- **pfet_01v8_lvt below 0.35 um.** ngspice stops with "could not find a valid modelname" because the kit bins
  the LVT PMOS from L = 0.35 um. Fix: L = 0.35 um for every LVT PMOS.
- **Kit inverters of the testbench missing.** The netlist that signoff passes to a command bench holds only the
  kit cells that the listed cells use. Fix: the bench copies the definitions it needs from the kit's SPICE file.
- **Quantizer latch metastable at the start.** The operating point leaves the SR latch near mid-supply and the
  first bit depends on the simulator's time step. Fix: the testbench starts the latch in a defined state.
- **Time step.** A 0.5 ns step ceiling gave 20 s a cycle; without a ceiling ngspice takes the print step as its
  ceiling. Fix: a 1 ns print step with a 2 ns ceiling and the default relative tolerance, about 8 s a cycle.
- **VCM bounce at the preset.** The 0.1 uF across Rref ties VREF to VCM, so the only capacitance from the reference
  pair to ground is VCM's own decoupling. The preset lifts X by about 0.37 V with Cs on B, and VCM and VREF jump
  by about 12 mV together before the ramp returns the charge.

## Blocks

- **Detector bench.** A failed `meas` voids every figure of the run, including the expected one in a window where
  the input never crosses. Fix: that window takes the maximum of OUT and compares it with VDD/2.
- **Quantizer hysteresis.** NAND latch inputs straight on the StrongARM outputs load them unequally by state,
  and +2 mV was decided wrongly. Fix: inverters after the StrongARM, then a NOR latch.
- **All-LVT PMOS mirror in the bias.** At ff, 125 C the LVT threshold is too low for both devices of the cascode
  to saturate. Fix: regular PMOS bottoms under LVT cascodes, PCASC from a diode cascode and a resistor.
- **Quarter-unit sink.** Eight eighth-units in series came out 1.8 % low and moved with corner. Fix: four in
  series, with a 0.9 % width trim on the kI bottoms.
- **Bias start-up.** A cascoded quarter-unit sink allows a zero-current state, because NCASC needs PBIAS and
  PBIAS needs NCASC. Fix: the sink is left uncascoded, so it starts the loop.
- **Slot controller: Y1 against BCM and BREF.** Choosing the window directly by Y1 glitches BCM at the s6 edge,
  where Y1 and the window change together. Fix: Y1 is clocked by the counter bit that falls at s6, so it always
  moves after the window, and overlapping terms keep BCM on.
- **Slot controller: reset looked like s7.** XCM, STROBE and BCM came on during reset. Fix: a run flag clocked
  at the start of s0 gates the s4 to s7 windows.
- **Slot controller: preset and ramp on one edge.** The ramp could start while the preset was still on. Fix:
  the RAMP gate waits for the PRE_B output itself.

## Second design

- **Preset leakage at ff.** A 4/0.15 pfet_01v8 with gate and source at VDD leaked 109 nA into O1 at ff, 1.98 V,
  125 C. Fix: the presets are 6/0.5 and 2/0.5, which the leak bench reads at 0.035 nA and 0.012 nA there.
- **Transfer gate into Z2.** The LVT PMOS from T to Z2 sat at Vgs = 0 while T followed O1 to VDD in the preset.
  Fix: a regular 8/0.5 PMOS. The NMOS carries the crossing near VCM.
- **X switch and B switches at ss.** The 2/0.15 X switch was 8.8 kOhm at ss, and the two 160 um B switches
  differed by 42 Ohm there. Fix: X is 16/0.15, B is 800 um to VCM and 256 um to VREF, with a buf_8 on BCM. The
  wider B switches leak 11 nA to the substrate at ff, which stays listed until judged.
- **Leak bench load.** The stand-in for the second detector's input was drawn diode-connected, which pulled Z2
  down by 0.65 V in four slots. Fix: only its gate sits on Z2.
- **Start-up deck.** A string comparison inside a ngspice `foreach` stopped the control block. Fix: one loop a
  ramp.
- **Start-up deck, larger of two.** Its stand-in test (a fast settling time of 3 us against a slow one of 9 us)
  printed 3 us: the control language's `a > b ? a : b` returned the wrong operand. A missing node also kept the
  last line's settling time. Fix: the larger is taken by an `if`, and a line that is missing or gives no
  crossing clears `settled`, so no `settle_us` is printed. The figures of this design did not change, because
  the slow ramp settles before its end at every corner.
- **Charge error of the transient at its default tolerance.** Part of the apparent bow at tt (the 2.5 kOhm
  trim reading 0.0038 below the line through the ends) came from the simulator. Read through the first integrator's state (O1 - Z1 in s5 of every cycle), each transfer of the whole modulator
  at the default reltol of 1e-3 and a 2 ns step ceiling was off by 2 mV rms and up to 5 mV at the virtual
  ground, and the mean at 2.5 kOhm by +0.009 (3 % of range) against a run at 1e-5. Fix: the decks whose
  figure is a mean of the charge (tran, trim and the VREF pre-run) run at reltol 1e-4 with a 1 ns ceiling,
  within 0.0005 of the 1e-5 run at 1.5 times the CPU time, and the linearity sweep at 3e-5. The trim readings
  use the first integrator's charge balance over 32 cycles, which also removes the window's own error.

## Layout of the first integrator

`scripts/layout.py` draws obelus_int1 with klayout.db into `build/gds/obelus_int1.gds` (134.3 by 139.3 um,
18,694 um2). The ramp and kI units fill the left column in seven slots of 9 um, in the order A A B A A with a tied
dummy at each end. Each slot holds, from the bottom up, the unit's 30 kOhm res_high_po, the 60/6 mirror turned over
so that its gate faces the resistor, and a 10/0.5 LVT cascode. The resistor's upper head reaches the mirror
source in met2 over the NBIAS strap, and its lower head sits on the substrate tie along the bottom edge, so the
resistors keep the mirrors' common centroid. The dummy slots have their resistor shorted to VSS. A p-tap strip
runs between every two mirrors, and a second tie runs above the cascodes.

Only the kI slot has a live cascode. Its share of the steering switch (XMKS, 1/0.15) sits beside it, fed by a met1
riser from the kI mirror's drain, with NKS crossing the cascode's drain strip in met2. XMKS is a regular device, so
the row's LVT implant stops short of it. The four ramp slots keep tied dummy cascodes, so the kI cascode sees the
same neighbours as before. The ramp mirrors' drains meet on the NI bus, which crosses the mirror row in met2 near
its top.

The steering is drawn by the `Steering` class in the gap between the columns, level with the kI cascode. The eight
cascodes are two four-finger devices on their own diffusions, the dump quad (XMD1 to XMD4) beside the O1 quad
(XMC1 to XMC4), 0.6 um apart with the same orientation. Each quad shares its drain strips pairwise, so O1 sees two
drain strips instead of four. The switches (XMSD, XMSO) are turned over below their quads, and each switch's drain
strip runs straight up into its quad's first source strip. NCASC and VDD reach the steering in met2 over the tied
dummies. The preset PMOS sits right of the O1 quad in its own well, and O1 rises in met4 between the two to the Cf
top plate.

The right column holds the X switch and the two B switches (100 and 32 fingers of 8 um) along the bottom, Cs
above them and Cf at the top, level with the cascodes, so that O1 reaches the Cf top plate in a short met4 strap.
Cs and Cf are two by two arrays of 25 um cap_mim_m3_1 units. RS_A comes up from the X switch in met4, B reaches
the Cs bottom plate through met3 straps over the B switches, and VREF drops in met3 between the columns to a met2
track above the switches.

Each device is drawn by `mos(name, w, l, fingers)` and each resistor by `resistor(name, w, l, legs)`, so a new
unit is a change of the arguments of `draw()`. The resistor is folded into three legs of 63.5 um. Magic reads the
length of a folded res_high_po as its body area over w, less w/2 at each inner corner, and the legs are sized for
that. It extracts l = 183.285 against 183.29 in the schematic, well inside the 1 % that LVS allows.

The schematic's wire-load estimates (CNI, CBB, CXW, CZB and COW) were ideal capacitors, which LVS refuses.
While the modulator still simulated the schematic, `make layout` wrote a copy without them for LVS. Now that
`signoff/obelus.toml` gives obelus_int1 its layout key, every modulator row simulates the extraction, so the
estimates are gone from the cell and the table below keeps them for reference.

| net | estimate | extracted to VSS | extracted in all |
|---|---|---|---|
| NI | 10 fF | 23.4 fF | 51.9 fF |
| B | 60 fF | 47.3 fF | 509 fF |
| RS_A | 20 fF | 8.3 fF | 244 fF |
| RS_B | 60 fF | 43.3 fF | 273 fF |
| O1 | 10 fF | 7.6 fF | 245 fF |

The wiring of the whole cell comes to 1035 fF. Most of it lies beside the capacitors. Magic puts 232 fF between
RS_A and B and 230 fF between O1 and RS_B (about 4.5 % of Cs and of Cf), and 155 fF between B and VCM in the 800 um
switch. Beyond RS_B, O1 now sees 4.5 fF to SO (the quad's strips side by side), 1.6 fF to NCASC and 1.5 fF to VDD.
NI is mostly the four 60 um drain strips of the mirrors, which carried 13.7 fF each as separate nodes before, and
22.8 fF of it couples to NBIAS. The estimate of 10 fF covered only the wire from the units to the pair. NI barely
moves when the current changes sides, so the difference was left as it is.

G from `benches/int1_gain.sp` at 2.5 kOhm:

| corner | schematic | extraction |
|---|---|---|
| tt, 1.8 V, 27 C | 0.841 | 0.849 |
| ss, 1.62 V, -40 C | 0.858 | 0.866 |
| ff, 1.98 V, 125 C | 0.816 | 0.826 |

The extraction reads higher than the schematic because the wire-load estimates are pessimistic. The LVS copy
without them gives 0.852 at tt, and halving the drain junction of the O1 cascodes in the schematic gives 0.843. The
bench's bias repeats the reference of obelus_bias, which carries no share of the switch, so the bench needed no
change for the new steering.

With the O1 drains shared, the off leakage into O1 at ff, 1.98 V, 125 C (leak bench bias, obelus_int1 alone)
is 0.46 nA on the extraction against 0.85 nA on the schematic, which still gives every cascode its own drain.

- **Units split into fingers.** The first drawing had each 5/1 unit as two fingers of 2.5 um. On the extraction
  the `int1_gain` bench read G at 0.846, 0.828 and 0.818 (tt, ss, ff) against 0.884, 0.896 and 0.870 on the
  schematic. The kit's models are binned by finger width, and two 2.5/1 fingers carry 3.4 % less than one 5/1
  device at the same Vgs, while the reference unit in the bias is a single 5 um device. Fix: the units are drawn
  with one finger, as in the schematic. G on the extraction is now 0.880, 0.891 and 0.865, within 0.6 % of the
  schematic. The bias must use the same finger count for its reference unit when it is drawn.
- **Capacitance beside the MIM units.** The 229 fF between O1 and RS_B looked like met4 over met3 under the
  whole top plate. A met4 plate of stripes over the via3 rows only lowered it to 177 fF and left G unchanged, so
  the full plate stays.
- **Gain bench on the old reference.** After the move to 60/6 units over 30 kOhm, `benches/int1_gain.sp` still
  biased them from a 5/1 reference without degeneration. The units carried about 12 uA instead of 20 uA, and G
  read 0.53, 0.47 and 0.61 (tt, ss, ff) on the schematic itself. Fix: the bench's bias repeats obelus_bias, with
  the unit, its resistor and its cascode as the NBIAS reference and a 0.42/0.5 LVT diode over 156 kOhm at 1.25 uA
  for NCASC.
- **Long mirrors far from a tap.** Magic's full rules flagged 14 places (LU.2) where a mirror's diffusion lay more
  than 15 um from a p-tap, because the 60 um fingers reach far from the ties at the bottom and above the cascodes.
  KLayout's deck has no such rule. Fix: a tap strip between every two mirrors, tied to VSS on the mirror row's
  met2 bus, which widened the slot from 8 to 9 um.
- **Planted fault against the redrawn script.** `tests/faults/ki_drain.patch` still applied, but only with fuzz
  and 92 lines off. It is regenerated against the new script, and LVS still catches it.
- **Planted fault after the steering moved below the cascodes.** The patch wired the kI cascode's drain to the IR
  bus, which no longer exists, so it failed to apply and the run failed on the faults check. The fault now ties
  the kI cascode's drain to the VSS bus of the cascode row, and LVS reports VREF short of one drain.

## Layout of the detector

`scripts/layout.py --cell obelus_zcd` draws the detector with its chopper into `build/gds/obelus_zcd.gds` (35.3 by
27.3 um, 963 um2). The devices come from the table `ZCD_DEVICES`, one row a device with its kit name, W, L,
fingers, band, the x of each unit, the rise of its diffusion and the drain, gate and source nets. Every strip is
tied to the met2 bus of its net in its band, and the detector's buses are 0.2 um wide. Three bands are stacked:

- The tail band holds XM1 (five fingers of 11.2/1), XM11 (four of 10.5/1) and XM10 between the two degeneration
  resistors. Each res_high_po is folded into three legs, with its first head reached by the source bus in met2
  and its last head on the substrate tie along the bottom edge. The gate straps of XM1 and XM11 sit at different
  heights and meet in a met1 step between the two devices.
- The pair band holds XM2D and XM2 on the left, the input pair as D A B B A D (4/0.5 units, tied dummies on VSS),
  the four input switches beside the pair, XM9 and XM12, and the kit cells (tap, o21a_1, inv_1, tap) abutted at
  the right end.
- The mirror band lies turned over so that its gates face the pair. XM5, XM6 and XM8 are 2/1 units in the order
  D A B C C B A D, so the mirror and the threshold device share one centroid. The PMOS mirror switches and XM7
  follow in the same n-well, and the NMOS mirror switches sit just beyond the well's edge.

Each group of four switches is a chain, with 0.42 um between neighbours and the facing strips of one net joined
in met1. Switches named in `ZCD_TURNED` are placed turned left for right, so that their source faces their left
neighbour. The input chain reads gate_a, IN, gate_b, REF, gate_a from left to right, so IN and REF are each one
joined strip. Both mirror chains read mirror, drain_a, pre, drain_b, mirror, which puts the static mirror net at
the far ends of the buses.

gate_a comes down from the two XM3 gates in met3 risers and gate_b from the joined XM4 gates in met2, onto the top
two buses of the pair band. The drains rise to the mirror band in met3 at the drain strips of the first XM5 and
XM6 units. There the buses run, from the bottom, drain_a, pre, drain_b, mirror and fire. pre lies between the two
drains, so the drain that the chopper joins to pre has the other drain on one side only, and fire and the mirror
sit above the units, where the strips of XM8 and of the switches reach up to them. The mirror gates on both sides
of XM8 meet the mirror bus in met4, which runs just below the row. EN, ENB, CHOP and CHOP_B run in met2 between the
pair and the mirror, in that order from the bottom, and every gate drops onto its track with a met1 stub. A
grounded met1 strip stands between the input switches and XM9.

| port | layer | place |
|---|---|---|
| IN, REF | met1 | joined strips of the input chain |
| EN, CHOP, CHOP_B | met2 | control tracks |
| NBIAS, NCASC | met1 | gate straps of XM11 and XM10 |
| ARM, OUT | met1 | pins of the o21a_1 |
| VDD, VSS | met1 | n-tap strip at the top, p-tap strip at the bottom |

Wiring capacitance from the extraction (Magic, capacitance only):

| net | to VSS | in all |
|---|---|---|
| IN | 0.17 fF | 1.99 fF |
| REF | 0.17 fF | 1.95 fF |
| pre | 0.46 fF | 7.81 fF |
| drain_a | 0.95 fF | 11.19 fF |
| drain_b | 0.49 fF | 10.87 fF |
| mirror | 2.20 fF | 10.78 fF |
| gate_a | 2.02 fF | 7.24 fF |
| gate_b | 0.95 fF | 5.42 fF |
| fire | 1.11 fF | 6.06 fF |

The whole cell comes to 126.0 fF. With CHOP low the chopper joins pre to drain_b, and that node carries 14.6 fF
of wiring, against 9.4 fF on pre before the chopper. Its largest parts are 3.5 fF to VDD, 2.1 fF to drain_a,
2.0 fF to the mirror and 1.8 fF to common. The buses out to the switch chains add about 20 um of met2 to each of
the four nets. The detector bench on the extraction, with `signoff/obelus.toml` (bench
inverters from their schematic, CHOP low):

| figure | tt, 1.8 V, 27 C | ss, 1.62 V, -40 C | ff, 1.98 V, 125 C |
|---|---|---|---|
| t_d, schematic | 7.65 ns | 8.36 ns | 7.47 ns |
| t_d, extraction | 9.81 ns | 11.17 ns | 9.25 ns |
| delta, schematic | 26.0 mV | 28.4 mV | 25.4 mV |
| delta, extraction | 33.3 mV | 38.0 mV | 31.4 mV |
| input capacitance, schematic | 22.4 fF | 26.9 fF | 23.9 fF |
| input capacitance, extraction | 106 fF | 74 fF | 88 fF |

With CHOP high the extraction reads within 0.05 ns of these delays. At tt, removing every wiring capacitor on
pre takes 0.73 ns off t_d, on drain_b 1.01 ns, and on pre, drain_a, drain_b and the mirror together 1.89 ns.
The remaining 0.27 ns comes from the wiring on the other nets. The charge that a CHOP rise puts into IN grows from 5.7 fC on the
schematic to 8.4 fC at tt.

The input capacitance is measured at the trip point, where fire and sink move with the whole gain of the
detector. The 0.06 fF from fire and sink to IN, REF, gate_a and gate_b reads as about 100 fF there, and the
extraction reads 2.6 fF without it. A full swing of fire moves about 0.1 fC through it, which is small next to
the chopper's own charge.

The modulator's model bench at tt reads 10.77 bit with this extraction, against 10.78 bit with the unchopped
one. The preset bench has not been rerun on the chopped layout. On the unchopped one it read a margin of
274.3 mV at ss, and 3.9 mV with the preset fault planted.
`signoff/obelus_zcd.toml` bounds t_d at 12 ns at the three corners, on the extraction alone. There, the bench's own
kit inverters are simulated from their extraction too, and t_d reads 9.82, 11.19 and 9.26 ns, so the worst
corner has 0.8 ns left under the bound.

These failures came up while drawing the detector:

- **Implant gaps inside a band.** KLayout's deck reported nsdm.1 twice: the n implants of XM1 and XM11 were
  0.35 um apart and those of XM9 and XM12 0.07 um, against 0.38 um. Fix: one nsdm box over each n band.
- **Tap strip beside a resistor.** The p-tap strip between the bands ended 0.4 um from XR11, which broke poly.9
  in Magic (0.48 um from diffusion to a poly resistor) and psdm.1 in KLayout. Fix: the strip ends 0.7 um short of
  the resistor, and XM12's source and the kit cells' VGND reach it in met1. The shorter XR11 no longer reaches
  the strip.
- **XM7 off the pre bus.** Moving the pre bus of the mirror band to its top left XM7's short diffusion below it,
  and LVS reported pre split in two. Fix: XM7's rise in the table follows the bus, and LVS matched again. Strips
  in the mirror band now reach their highest bus by themselves.
- **Pre riser over the IN bar.** The first pre riser crossed the end of the IN bar in met3, which gave 0.23 fF
  from IN to pre. Pre moves with IN at about 50 times its swing, so the bench read 3.2 fF of input capacitance
  against 9.2 fF on the schematic. Fix: the riser moved to the gap between the two XM8 units.
- **Joints across bands.** The first joining of neighbouring strips sorted the strips of all bands together, so
  strips of other bands came between the switches and no joint was drawn. Fix: the joints are found band by band.
- **ENB labelled.** Every control track was labelled, and the port test failed on ENB, which is internal. Fix:
  ENB has no label.
- **Two stubs on one x.** XM12's gate and the first PMOS switch's gate had their stubs at the same x, with the
  vias on ENB and CHOP 0.11 um apart (m1.2). Fix: XM12 moved 0.4 um right.
- **Supply riser at the end of the row.** The riser from the kit cells' VPWR at the right end of the row came
  0.26 um from the ENB riser (m3.2) and 0.125 um from XM7's VDD strip (met1.2). Fix: it rises from the left
  tap cell.
- **Implant gap to the kit cells.** With the row 1.0 um closer to XM12, the band's nsdm box came 0.2 um from the
  tap cell's (nsdm.1). Fix: the row starts 0.97 um after XM12, as it did before.
- **Sink beside gate_a.** The first cut put XM9 0.42 um from the last input switch, with 0.11 fF from sink to
  gate_a, and the bench read 361 fF of input capacitance. Fix: XM9 and XM12 moved 1.0 um right and a grounded
  met1 strip stands between, which left 106 fF.
- **Fire between the drains.** The first cut ran the fire bus of the mirror band between the two drain buses,
  with 1.2 fF from fire to each drain, and pre next to drain_a. It read t_d = 10.28 ns at tt. Fix: fire and the
  mirror above the units, 0.2 um buses and pre between the drains, which gave 9.81 ns.

## Ramp source and kI units

The unit is now an nfet_01v8 of 60/6 over a 30 kOhm res_high_po (w=2, 0.15 V at 5 uA) under a 10/0.5 LVT
cascode. The reference, the four ramp units, the kI sink and the bias bench's test units all repeat it, so the
I/kI ratio rests on identical devices and resistors. We chose the unit from `.noise` runs of the ramp
with its reference at tt: smaller units (40/4) raise the in-band 1/f, larger ones (80/8) raise the noise above a
few MHz.

The ramp is steered below the cascodes. The four unit drains meet at NI, and a pair of 4/0.15 nfet_01v8
switches sends the 20 uA either to four cascodes whose drains are on O1 or to four identical cascodes whose
drains are on VDD. The switches have the whole supply on their gates and drop about 4 mV, so the kI sink and
the bias bench's test unit carry an always-on copy of a unit's share of that switch.

- **Noise rising above 5 MHz.** Large units with 30 kOhm of degeneration gave 2.6 pA/rtHz at 10 MHz against
  1.5 at 1 MHz. The unit's Cgs bypasses the resistor above about 1/(2 pi R Cgs), so the device noise returns
  undegenerated. Fix: no larger than 60/6, which keeps 4 kHz to 8 MHz at 20 uV for 4.5 kOhm.
- **Reference as a series-parallel array.** A 2x2 or 3x3 array of units for the reference and the kI sink cut
  the in-band 1/f by a third, but the series stacks carried 0.2 to 1 % more or less current than a single unit,
  and a single scaled device (W and L times 1.5 or 2) was off by 0.5 to 5 %. Fix: single identical units
  everywhere. The reference's 1/f then stays four times correlated in I, and it sets ramp_slow_uv.
- **Unit Vds at ff from a resistor alone.** The first NCASC leg (a cascode-density LVT diode over four unit
  resistors and 0.1 V) left the unit at Vds = 0.10 V against a Vdsat of 0.10 V at ff, 125 C. Fix: the leg's
  diode runs at six times the cascode's current density. The unit then sits at 0.112 to 0.121 V at every corner.
- **PMOS kI from an uncascoded quarter sink.** The quarter-unit sink sat at PBIAS (0.44 V at ss, 1.1 V at ff), so
  the PMOS kI came out 1.2, 0.7 and 2.6 % high at tt, ss and ff. Fix: an LVT cascode gated by NBIAS, not NCASC,
  so start-up is unchanged. The PMOS kI now matches the NMOS kI within 0.5 % without a width trim.
- **Detector tail without room at ss.** A scaled degenerated copy of four units in the detector tail lost 11 %
  at ss, where the common source sits at 0.17 V. Fix: a 40/1 device over 5 kOhm gives 21 to 22 uA at every
  corner. The threshold sink is 30/1 over 12 kOhm (about 10.6 uA).
- **Slow NBIAS takes the detector's kicks.** With degeneration and 20 pF, NBIAS settles in about 0.8 us instead
  of 44 ns, so the detector enable's kick (+1.8 mV, 0.7 % of the ramp) lasted through the ramp. Fix: the
  detector tail is steered to VDD while off, so its device never leaves saturation. Steering the threshold
  sink the same way made it worse (-1.6 mV on NBIAS, -4.8 mV on NCASC), because its node then swings from
  about 1 V to ground at enable, so that stage is left as it was.
- **Nonlinearity from the ramp's output admittance.** INL rose from 0.068 to 0.156 % of range. IR follows O1 down
  once the steering switch leaves saturation near 1 V, and the larger cascodes (about 100 fF more on IR, with an
  output conductance that grows above 1 MHz) take part of the ramp charge. An ideal 20 uA source in the same
  deck gives a second difference of 0.06 mV in u over 0.5, 2.5 and 4.5 kOhm, the new units 0.40 mV. Cascodes
  of 10/0.5 instead of 20/0.5 gave 0.26 mV and 0.103 %, 0.146 % at ff. Fix: the switches moved below the
  cascodes, so O1 sees only cascode drains. The second difference is now 0.04 mV at tt, and the model reads
  0.019, 0.060 and 0.032 % at tt, ss and ff. At O1 = 0.35 V the cascode keeps 13 mV above Vdsat at ss (it had
  -7 mV behind the old switch). The cascode drains add load on O1, and the `gain` bench reads G at 0.852, 0.862
  and 0.841 at tt, ss and ff (0.866 at tt before).
- **Source node pulled up between ramps.** A PMOS that held SO at VDD between ramps kept the O1 cascodes off
  from their source, but they then conducted backwards into O1 once O1 fell below NCASC less a threshold
  (0.8 nA at 0.6 V, 26 nA at 0.5 V and 0.7 uA at 0.4 V, tt). Fix: SO floats between ramps. It then rises about
  0.29 V after each stop through the O1 cascodes, which takes about 12 fC from O1, always the same. The offset
  of u moved from -3.3 to -7.8 mV at tt, and the model's reading at 2.5 kOhm from 0.681 to 0.659, below the
  0.67 of the mean row if the transient agrees. A half-size dummy switch on SO won back only 0.4 mV, so the
  threshold must be centred again with the new detector.
- **NCASC kick.** With SO alone pulled up, the two sides swung by different amounts at each edge and NCASC sat
  6 mV low through the ramp. With both source nodes floating the switching edges nearly cancel, but the gate-drain
  overlap of the four O1 cascodes now couples O1 into NCASC. The preset lifts NCASC by 3 to 5 mV (0.1 to 0.3 mV
  before), and NCASC then falls with O1 through the ramp, to between -0.4 and -3.7 mV at the end. The model
  includes it, and more decoupling on NCASC would cut it at the cost of start-up time.
- **Nonlinearity left at ss.** An ideal 20 uA source in place of the ramp source reads 0.071 % at ss (curvature
  -21 uV/kOhm2), so the 0.060 % that remains there comes from outside the ramp source.
- **Leakage into O1 at ff.** The leak bench reads -0.85 nA at ff, 1.98 V, 125 C (0.035 nA before). It is the
  junction leakage of the four O1 cascodes, about 0.11 nA at each drain and each floating source, and does not
  change with the switch length. The layout shares the drains pairwise, and the extraction reads 0.46 nA.
- **Unit output resistance at ff.** The bias bench's test unit, now with its share of the switch, gives 47 MOhm
  at 0.9 V at ff (target 100) and 7.6 mV of least headroom, because the unit sits only 8 to 10 mV above Vdsat
  there. Cascodes of 20/0.5 for the whole I/kI family give 129 MOhm, but leave the cascode at O1 = 0.35 V
  without margin (-1 mV at ff) unless NCASC is lowered, which the second integrator and the detector share.
  We judged the unit by its term in the budget instead of the 100 MOhm target. `make budget CORNER=ff`
  reads the ramp source's output admittance as 4.9 uV at Z, 0.007 % of range, against the 0.05 % that the
  architecture allots to it and the 0.1 % of the nonlinearity row, so the units stay as they are.
- **Test unit below the ramp's reach.** The crossings read the bias bench's least headroom at -53 mV at ss,
  1.62 V, 125 C and -34 mV at ff with the passives high. It was the test cascode with its drain at 0.35 V,
  the lowest O1 of a whole cycle, which O1 reaches only at slots 0.5 and 6 while the ramp is steered to VDD.
  The preset bench now prints the lowest output inside each ramp window: O1 at 0.47 V (ss, 1.62 V, 125 C),
  0.59 V (ss_1v62_m40), 0.62 V (ff, 1.62 V, 125 C) and 0.67 V (ff_1v98_125, passives high), and O2 at
  0.66 V or more, all with the unchopped detector. With the chopped detector drawn the CI run reads O1 at 0.57 V
  and O2 at 0.49 V (tt) as the lowest. Fix: the test drain sits at 0.45 V. The least headroom there is 34 mV at ss, 1.62 V,
  125 C and 23 mV at ff with the passives high (single operating points of the bias bench).

## First detector, first redesign attempt (not adopted)

We tried a chopped first detector with a narrow noise band: a three-stage preamplifier whose first two
stages end in equal RC poles of res_high_po and MIM (t_d of 29 ns, delta near 98 mV at tt), chopped at fs/8
from a two-bit cycle counter in the slot controller, and a trip offset of about 90 mV made by an offset
current of 57 uA through the source resistors of the input pair, so that delay and offset follow the same
resistor. It ran at every corner (no missed or early decision, NBIAS moved under 1 uV, mean 0.705 and
217 uW at tt), but the model read 8.21, 8.01 and 8.45 bits at tt, ss and ff against 8.86, 8.69 and 8.98
before, and it was not adopted.

- **In-band noise of the offset current.** The offset current is steered with the chopper, so its own 1/f
  is not chopped. Its unit copy, mirror and device gave 52 uV at the input from 10 Hz to 4 kHz at tt,
  against 1 uV for the whole in-band budget. An offset of 90 mV made as a current through a resistor needs a
  current whose relative in-band noise is near 1e-5.
- **White floor.** 18 to 22 nV/rtHz against 8 to 10, from the offset current's relative noise times the
  offset and from the source resistors (each halving of their noise power doubles the offset current).
- **Tracking.** The net overshoot moved 4.9 mV at ss and 0.9 mV at ff against tt (design number 0.5 mV),
  and the model's offset moved by -7.4 mV at ss. The offset current fell 2 % at ss through the local
  mirror, the small MIM plates of the poles gained more from their edge term than the 25 um plates that set
  the slope, and about 4 ns of the delay came from stages that follow no RC product.
- **Delay against start level.** The poles had not settled when the ramp reached the trip point, so the delay
  moved from 28.4 to 29.7 ns between starts at +200 and +600 mV (0.11 % nonlinearity at tt, 0.14 % at ss).

A large overshoot needs an offset that is quiet in band and follows it within 0.5 mV. The next attempt will
take the offset from a charge (a MIM ratio with a reference step sampled while the detector is idle) or
from a chopped current, or stop the ramp in two steps so that the fine slope, and with it the overshoot, is
small.

## Noise terms of the model

The model bench and `make budget` now take their noise terms from one function, `noise_terms` in
`benches/noise.py`, fed by the same three runs at the corner:

- the detector bench's input spectrum, fitted as W^2 + K/f up to its band top 1/(2 t_d),
- the ramp-source deck, which gives the ramp current and I - 4 kI densities,
- a new `.noise` deck of the first integrator and its detector held at the crossing (X released, B at VCM, Z1
  and O1 held at their levels by 1e12 H inductors that are open in every noise run), one run for each of the
  five sensor values.

Each term is split into a part per decision, which the sinc3 passes with a noise gain of 0.55/128, and a slow
part below 4 kHz, which it passes whole. The model feeds each sensor value's own decision noise to the loop and
adds the slow total to each output word. It prints each term at the sensor value where it is largest, as
NAME_uv (a decision), NAME_slow_uv and NAME_output_uv.

| term | per decision | slow |
|---|---|---|
| kT/Cs | kT/Cs of the AC-measured Cs | none |
| detector white | W over the detector band | none |
| detector 1/f, outside the chopper or unchopped | 4 kHz to the band | 1 Hz to 4 kHz |
| detector 1/f, pair and mirror chopped at fs/8 | 1 Hz to the band | sampled residual below |
| sensor | across Rs, from its own contribution in the held deck, 4 kHz to the band | none |
| ramp source | ramp density times the held deck's transfer from O1 to across Rs | G*Rs times the I - 4 kI and ramp densities, as before |
| threshold | VTH - VCM, 4 kHz to the band | VTH - VCM, 1 Hz to 4 kHz |
| VCM | VCM times its transfer to the detector input times 2 sin(pi f T), T = 4 slots | same, 1 Hz to 4 kHz |
| VREF | VCM - VREF, 4 kHz to the band | u/Vr times VCM - VREF from the Rref corner to 4 kHz |

The detector is taken as chopped exactly when the CHOP port of XZCD1 is wired to a port of XPH that a kit cell
inside obelus_phases drives. Its spectrum comes from a `.noise` run of the detector bench's circuit held at the
DC trip point of fire (EN high, CHOP low), read at fire from 1 Hz to 200 MHz, so the threshold stage is
included. ngspice's contribution of every device splits the 1/f in two. The transistors with a drain or
source on drain_a or drain_b (the pair, the mirror and the mirror switches) are inside both choppers and
count as chopped. Every other source (tail, threshold stage, NBIAS and NCASC) counts as unchopped slow noise.
The white floor W is still fitted as W^2 + K/f above 1 kHz on the whole input spectrum.

The decisions read the detector once a cycle, so the chopper is a sequence of period P = 8 decisions, four
at +1 and four at -1. Its lines at m fs/8 have the power

    |C_m|^2 = 4 / (P^2 sin^2(pi m / P)) for odd m, 0 for even m

which repeats every 8 lines. Sampling folds the 1/f near k fs +- m fs/8 onto the same lines, so the density
left near DC is

    S_slow(0) = 2 * sum over odd m with m fs/8 <= band of |C_m|^2 * S(m fs/8)

with S the one-sided density of the chopped transistors at the detector input, read on its sweep. For S = K/f
the sum grows with log(band), where the old rule for a chopper in continuous time, (8/pi^2) * sum K/(n^3 f_ch),
settles at 0.85 K/f_ch. `tests/test_noise.py` holds the weights against an FFT of the sequence, the known sums
for one and four lines, white noise (2 W^2 band/fs with or without the chopper) and the ratio to the old rule
(2.458 in power at a 65 MHz band, 1.903 at 10 MHz).

The chopped path was run once on the cells of the first redesign attempt (branch `zcd`) in a scratch copy of
this tree. The rule found CHOP1 on the controller's flop and took the detector as chopped at 128 kHz, the held
deck wired CHOP1 and CHOP1_B in one state, and the detector's slow 1/f fell from 106 to 6.0 uV. That mix of cells
gives no rising u(Rs), so it printed no resolution.

Failures met:

- **Island read at the detector input.** The first held deck read the noise of Z1 - VTH. With the island
  floating, a current into O1 charges Cs, so the transfer for the ramp current was 6 MOhm at 4 kHz (1400 Rs) and
  rising towards low frequencies. The part common to X and Z1 only moves the crossing in time, and the charge
  left on Cs is set by X - Z1 at the crossing. Fix: the sensor and ramp terms are read across Rs. The ramp's
  transfer is then 0.865 Rs at 4 kHz, close to G, and 0.98 Rs at 10 MHz. The sensor's transfer peaks at 1.04
  near 16 MHz and falls to 0.76 at 100 MHz (4.5 kOhm, tt), so the island narrows the band only near its top.
- **VCM through the held island.** Below about 300 Hz the ramp source's output resistance holds O1, so Cf acts
  as a capacitor to ground and the held island follows VCM by half. VCM carries 1.1 uV/rtHz of 1/f at 1 kHz,
  so counted as it stands it gave 44 uV of slow noise at tt. In the transfer X, B and VTH all start from the
  same VCM when X is released, so only the change of VCM up to the crossing counts. Fix: the transfer is taken
  times 2 sin(pi f T), with T = 4 slots from the release of X to the end of s3. VCM is then 0.1 uV at the
  output.
- **Band edges.** The rms of a spectrum between two frequencies used only the sweep points inside the band. At
  20 points a decade that dropped up to 11 % of a white band's power (the sensor at ff read 76.8 uV a decision
  instead of 78.7). Fix: the square of the density is interpolated at both edges.
- **Two frequency grids.** ngspice steps `ac` and `noise` sweeps differently, 0.24 % apart at 200 MHz, so the
  VCM transfer from `ac` is interpolated onto the noise frequencies.

Resolution before and after (model bench, `signoff sim signoff/obelus.toml model --samples 0`, runs in
`build/model-before-CORNER` and `build/model-CORNER`):

| | tt | ss_1v62_m40 | ff_1v98_125 |
|---|---|---|---|
| resolution_bits before | 10.673 | 10.855 | 10.369 |
| resolution_bits after | 10.122 | 10.182 | 9.924 |
| noise at the output after | 18.12 uV | 16.95 uV | 20.65 uV |
| inl_pct, gain_error_pct | 0.0210, -1.499 | 0.0357, 0.123 | 0.0326, -3.027 |
| CPU time of one run, before and after | 57 and 69 s | 59 and 67 s | 59 and 73 s |

Each term at the output, in uV, with per decision and slow in parentheses:

| term | tt | ss_1v62_m40 | ff_1v98_125 |
|---|---|---|---|
| kT/Cs | 1.88 (28.6, 0) | 1.56 (23.8, 0) | 2.30 (35.1, 0) |
| detector white | 9.10 (138.7, 0) | 7.32 (111.7, 0) | 11.85 (180.7, 0) |
| detector 1/f | 12.41 (13.4, 12.38) | 11.85 (12.8, 11.82) | 13.79 (14.9, 13.75) |
| sensor | 4.52 (69.0, 0) | 4.29 (65.4, 0) | 5.16 (78.7, 0) |
| ramp source | 6.83 (101.8, 1.47) | 6.82 (102.1, 1.35) | 6.80 (100.8, 1.62) |
| threshold | 4.57 (33.0, 4.03) | 5.07 (31.1, 4.64) | 4.20 (36.2, 3.46) |
| VCM | 0.11 (0.78, 0.10) | 0.11 (1.03, 0.09) | 0.14 (1.16, 0.12) |
| VREF | 0.40 (0.04, 0.40) | 0.40 (0.03, 0.40) | 0.40 (0.04, 0.40) |

`make budget CORNER=ff` (runs in `build/budget-tt` and `build/budget-ff_1v98_125`) gives the same figures for
every term, 20.65 uV in all (9.90 bit alone), with three small differences that come from the gain it uses. The
budget takes G from the `gain` bench (0.851) and u as G*I*Rs, while the model takes G and u from its own
transfers (0.867). The ramp's slow term is therefore 1.59 against 1.62 uV, VREF's slow term 0.395 against 0.400
uV, and the range at Z 68.15 against 69.54 mV.

The model now agrees with the budget, and resolution reads 0.45 to 0.67 bit lower than before at each corner. The
detector's in-band 1/f is the largest term at every corner, and the threshold is the largest slow term after it
(3.5 to 4.6 uV).

### Chopped detector

We reran the model on the chopped detector and met three failures:

- **Chop residual without the sampled lines.** The residual kept only the lines of a chopper in continuous
  time. The decisions sample the detector once a cycle, so the 1/f near every k fs +- m fs/8 up to the
  detector's band lands on the chop lines, with weights that repeat every eight lines instead of falling as
  1/m^2. With K/f this reads 2.39 times the old power at the 51 MHz band of the extracted detector at tt. Fix:
  the sampled sum above, on the chopped transistors' own spectrum. That spectrum falls a little faster than
  1/f (f S is 8.6e-11 V^2 at 1 Hz and 1.5e-11 V^2 at 1 MHz at tt), so the fitted K over-reads the chop lines
  by about 25 % in power, and the residual at tt is 1.01 uV against 1.12 uV from the fit.
- **Unchopped sources counted as chopped.** The detector bench reads its noise at pre, which leaves out the
  threshold stage, and all of its 1/f was taken as chopped. The tail, NBIAS and NCASC reach pre unmodulated.
  Fix: the `.noise` at fire described above. At tt the unchopped 1/f below 4 kHz is 0.21 uV from XM8, 0.13 uV
  from XM11, 0.14 uV from the tail and 0.14 uV from the bias diodes, 0.32 uV in all.
- **Transfers in one chopper state.** The transfer decks held CHOP low, so the detector offset of that state
  went into u. Fix: every sensor value runs its transfer deck twice, with CHOP held low and high, from the same
  start, and u and the reference gain are their means. A first try that toggled CHOP in s7 between two pairs of
  transfers in one deck read a split that grew with Rs (-0.14 to +0.26 mV at tt with no mismatch), because the
  second pair starts 2u higher on the integrator. The model prints the mean split as chop_split_mv. With
  mismatch at tt (`--samples 3`, run in `build/model-mc-tt`) it is -2.48, -5.98 and +0.10 mV at Z. The
  detector bench draws its own mismatch, which differs from the transfer deck's for the same seed, so only the
  transfer decks' split is used.

Each figure before and after (`signoff sim signoff/obelus.toml model --corner C --samples 0`, runs in
`build/model-before-C` and `build/model-C`, obelus_int1 and obelus_zcd on their extraction):

| figure | tt | ss_1v62_m40 | ff_1v98_125 |
|---|---|---|---|
| detector 1/f slow, before | 0.728 uV | 0.687 uV | 0.807 uV |
| chopped residual, after | 1.006 uV | 1.017 uV | 1.041 uV |
| unchopped slow, after | 0.320 uV | 0.273 uV | 0.582 uV |
| detector 1/f slow, after | 1.056 uV | 1.053 uV | 1.192 uV |
| detector 1/f per decision, before and after | 18.8 and 23.0 uV | 17.7 and 21.2 uV | 20.9 and 25.7 uV |
| detector 1/f at the output, before and after | 1.43 and 1.84 uV | 1.35 and 1.74 uV | 1.59 and 2.06 uV |
| detector white, before and after | 15.76 and 15.77 nV/rtHz | 15.12 and 15.12 nV/rtHz | 20.20 and 20.22 nV/rtHz |
| slow total, before and after | 4.36 and 4.43 uV | 4.87 and 4.93 uV | 3.92 and 4.02 uV |
| noise at the output, before and after | 11.44 and 11.50 uV | 9.63 and 9.69 uV | 13.38 and 13.45 uV |
| chop_split_mv, after | 0.008 mV | -0.178 mV | 0.066 mV |
| offset_mv, before and after | -4.488 and -4.472 | -1.167 and -1.235 | -7.867 and -7.829 |
| inl_pct, before and after | 0.0268 and 0.0278 | 0.0353 and 0.0344 | 0.0475 and 0.0473 |
| resolution_bits, before and after | 10.767 and 10.764 | 10.983 and 10.978 | 10.524 and 10.521 |
| CPU time of one run, before and after | 95 and 169 s | 94 and 159 s | 113 and 182 s |

The other terms did not change. The per-decision 1/f rose because it is now integrated on the spectrum from
1 Hz, where the fit took K/f from 1 kHz. The corrected slow term stays far below the threshold's (3.5 to
4.6 uV), so resolution moves by 0.01 bit at most. The second transfer deck at each sensor value costs about
50 CPU-seconds a run, and the trip sweeps and `.noise` at fire about 10.

## Chopped fast detector, third resolution attempt

We kept the fast detector and chopped its input pair and its PMOS mirror at fs/8, as in Li et al., Section III,
so that their offset and 1/f noise move to 128 kHz, where the sinc3 decimator at OSR 128 has a notch. Four
nfet_01v8_lvt switches (4/0.15) put IN and REF on the two gates in either order. Four transmission gates
(nfet_01v8_lvt 1/0.15 with pfet_01v8_lvt 1/0.35) join the mirror gate to the drain that IN drives and give the
other drain to the threshold stage. IN therefore always drives the diode side, so the kickback stays as it was
and IN falling through REF fires OUT in both states. The tail, the threshold stage, the latch, the steering of
the tail to VDD while off and VTH are unchanged, except that the tail and the threshold sink are 1.4 times larger.
The second detector is the same cell with CHOP at VSS and CHOP_B at VDD.

CHOP1 comes from obelus_phases. A two-bit Johnson counter on the falling edge of the slot counter's last bit
steps at the start of every s7, and CHOP1 toggles on every fourth step, so each state lasts four cycles. In s7 the
first detector is off and X is held at VCM, so RS_B is tied to VCM through Rs and the charge of the toggle
leaves it before the next transfer. The first toggle after reset comes in s7 of cycle 3.

| figure | tt | ss_1v62_m40 | ff_1v98_125 | run |
|---|---|---|---|---|
| t_d, CHOP low (high) | 7.65 (7.59) ns | 8.36 (8.36) ns | 7.47 (7.45) ns | `build/zcd-*` |
| delta, CHOP low (high) | 26.0 (25.9) mV | 28.4 (28.4) mV | 25.4 (25.3) mV | `build/zcd-*` |
| t_d of the unchopped detector, same bench | 7.30 ns | 7.60 ns | 7.35 ns | |
| tail current while active | 30.3 uA | 31.6 uA | 29.0 uA | `build/zcd-*` |
| white density (unchopped detector) | 15.6 (16.8) nV/rtHz | 14.9 (13.9) nV/rtHz | 20.1 (22.1) nV/rtHz | spectrum of the `zcd` noise run, fitted as W^2 + K/f |
| 1/f at 1 kHz, one state | 140 nV/rtHz | 132 nV/rtHz | 156 nV/rtHz | same |
| 1/f corner, one state | 80 kHz | 78 kHz | 60 kHz | same |
| input noise a decision, band | 131 uV, 65 MHz | 117 uV, 60 MHz | 168 uV, 67 MHz | `build/zcd-*` |
| input capacitance | 22 fF | 27 fF | 24 fF | `build/zcd-*` |
| resolution (present model) | 10.72 bit | 10.87 bit | 10.45 bit | `build/model-*` |
| nonlinearity | 0.026 % | 0.033 % | 0.038 % | `build/model-*` |
| gain error | -1.79 % | -0.29 % | -3.36 % | `build/model-*` |

The budget bench at ff_1v98_125 (`build/budget-ff_1v98_125`) splits the output noise into detector 1/f 14.2 uV,
detector white 10.8 uV (164 uV a decision, 11.8 and 181 before), ramp source 6.3, sensor 5.3, VCM 4.2 and
kT/Cs 2.3 uV, 20.2 uV in all against 4.8 uV for 12.0 bits. Its detector check agrees within 0.3 %. The budget
still counts the detector's 1/f unchopped. Without it the total would be 14.4 uV, about 10.4 bits, with the
white term the largest.

The `.noise` run holds one state, so its 1/f is the unchopped one. The model of that time still counted that 1/f
as white noise a decision, which is why its resolution barely moved (10.67, 10.86 and 10.37 bit before). The
white density falls by the square root of the tail current at tt and ff. At ss the input switches, whose
on-resistance is highest there, add about as much as the larger tail removes.

The slot controller passes its bench at ss_1v62_m40 with no error or glitch (`build/phases-ss_1v62_m40`). The
preset bench there reads a start margin of 295 mV and a slack of 166 ns (`build/preset-ss_1v62_m40`). The
transient at tt reads a mean of 0.7008 at 2.5 kOhm and 195.3 uW (`build/tran-tt`, 32 CPU-minutes), 32.5 uW more
than before, from the larger tails of both detectors.

We read a 12-cycle run of the whole modulator at ss_1v62_m40 and 4.5 kOhm with a 0.2 ns step ceiling. The first
detector fired 8.48 ns after Z1 crossed VTH with CHOP low and 8.51 ns with CHOP high (spread under 0.02 ns in
each state), with no early or missed decision there or in a 24-cycle run at the usual step. The toggle moves Z1
by +5.4 or -5.5 mV for about 0.3 ns, while O1 follows through Cf. Z1 is back within 0.1 mV of VCM after 5 ns
and within 10 uV after 30 ns. Across s7 the state O1 - Z1 moves by -55.4 uV in the toggle cycles and by -55.2 uV
in the others, and the charge that leaves Z1 through Rs in s7 differs by 0.02 fC, the same in every toggle.

- **Mirror chopper slows the detector.** The transmission gates load both drains of the pair, and t_d rose from
  7.30 to 8.44 ns at tt (8.91 at ss). Delta rose by 3.9 mV, an offset of about 0.017 in the mean at 2.5 kOhm
  that VTH would have had to take back. Wider gates were slower (9.3 ns with 2 um devices), and gates of 0.42 um still
  gave 7.97, 8.51 and 7.96 ns. A 2/0.5 mirror with a 2/0.5 threshold device gave 5.85 ns, but its systematic
  offset moved from 0.46 mV at tt to 1.79 mV at ff. Fix: 1 um gates and 1.4 times the tail current, which
  also lowers the white noise. Power allows it.
- **Threshold stage left at its old current.** With the tail alone raised (1.27 times), the threshold stage sank
  10 uA against 14 uA in the mirror, and the trip moved to 0.88 mV at tt and 1.52 mV at ff. Fix: the threshold
  sink is scaled with the tail.
- **Detector delay read in steps.** With the bench's 0.5 ns step ceiling the latch output crosses in one step, so
  t_d came out in steps of about 0.5 ns and hid the differences between sizes. A 0.1 ns ceiling stops with
  "timestep too small" at the last ARM edge at tt and ff. Fix: a 0.2 ns ceiling, which runs at every corner.
- **Noise plots renamed.** ngspice numbers its plots across analyses, so a second transient and dc run before the
  noise run renamed noise1 and noise2, which the budget's spectrum reader names. Fix: the state with CHOP high
  runs after the noise run.

Delta now moves more over the corners than before: +2.4 mV at ss and -0.6 mV at ff against tt (+1.0 and +0.1
before). The chopper alone gave +1.6 mV at ss, and the larger tail adds the rest. At ss the larger overshoot
lowers the reading, against a drift that raised it, and the trim bench now reads -0.002 % of range there
(+2.36 % before; `build/trim-ss_1v62_m40`, 88 CPU-minutes). That is a cancellation, not tracking. At ff the
smaller overshoot raises the reading, and the drift is +0.66 % of range (+0.11 % before;
`build/trim-ff_1v98_125`, 69 CPU-minutes). The trim and
transient windows hold whole chopper periods (24 cycles from cycle 4 and 64 from cycle 16), so a chopped offset averages out
of the trim readings and, up to the weights of the triangular window, out of the mean.

### Drawn and adopted

The chopper was then drawn into obelus_zcd (see the detector's layout above), and every modulator row now
simulates that extraction. Its wiring on pre and the drains slows the detector to 9.81, 11.17 and 9.25 ns at tt,
ss_1v62_m40 and ff_1v98_125, with delta at 33.3, 38.0 and 31.4 mV (`zcd` bench, CHOP low). With the model's
chopped terms (sampled chopper lines, unchopped sources read at fire, transfers in both states) it reads 10.76,
10.98 and 10.52 bit, against 10.12, 10.18 and 9.92 for the unchopped detector under the same model, so we
adopted it. It stays 1.2 to 1.5 bit short of the resolution row, which is unmet after three recorded attempts.

- **Mean low with the drawn detector.** The charge-balanced reading at 2.5 kOhm fell to 0.6666 (`make
  linearity`, reltol 3e-5), below the 0.67 of the mean row, because the extraction's overshoot is 7.3 mV larger
  than the schematic's and the threshold offset was centred on the schematic. The reading moves by about -0.0045
  for each mV of overshoot. Fix: the threshold resistor grows from 16.5 to 21.05 um, so VTH - VCM is 36.1 mV at
  tt (28.7 before). The clean-clone CI run then read a mean of 0.7027. The trim bench on the drawn detector read
  -1.30 % of range at ss_1v62_m40 and +1.40 % at ff_1v98_125 before that change, and 1.94 and 2.03 % after it
  (CI run), so the threshold's own drift with temperature outweighs the overshoot it now cancels. The larger
  resistor also raises the threshold's slow noise in the same ratio, to 5.1, 5.8 and 4.3 uV at the output at tt,
  ss and ff, and the resolution falls by 0.05, 0.19 and 0.05 bit to 10.71, 10.79 and 10.48 bit.
- **Linearity sweep before the re-centring.** `make linearity` ran with the old threshold resistor. A threshold
  offset moves every reading of the sweep by the same amount, so its deviation from the line (0.042 % of range
  against the model's 0.028 %) stands, and the sweep was not rerun.
