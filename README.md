# OBELUS-RATIO

OBELUS-RATIO is a resistance-to-digital converter IP on SKY130 for a processor's thermal manager. It reads a
0.5 to 4.5 kOhm hot-spot sensor at 8 kS/s from 1.62 to 1.98 V and -40 to 125 C. The converter is a single-bit,
second-order delta-sigma modulator of zero-crossing-based (ZCB) switched-capacitor integrators with no OTA. The
first integrator's ramp current flows through the sensor while Cs gives up its charge, and the same mirror drives
k*I through the reference resistor, so the mean of the bit stream is 1/2 + Rs/(2*k*Rref), a ratio of resistances.
The principle follows Li et al., "A 13-bit 8-kS/s Delta-Sigma Readout IC Using ZCB Integrators With an Embedded
Resistive Sensor", IEEE Transactions on VLSI Systems, 2019, Section II.

Every analog block is a hand-written SPICE subcircuit of kit devices, and the slot controller is a netlist of
sky130_fd_sc_hd cells. The whole modulator runs in ngspice 45.

## Block diagram

```
 IBIAS 5 uA -> obelus_bias -- NBIAS, NCASC ---------------+----------------------+
               VCM, VTH, VS2, VDAC_HI/LO, kI into VCM       |                      |
                                                            v                      v
 RS_A (= X) --+-- Cs --B-- VCM or VREF        obelus_int1: I = 20 uA ramp   obelus_int2: Cs2 samples O1,
   Rs         |                               kI = 5 uA sink at VREF        I2 ramp, preset of O2
 RS_B (= Z1) -+-- Cf -- O1 ------------------------------------------------> Z2, O2
 VCM --Rref || 0.1 uF-- VREF                   |                              |
                                         obelus_zcd (Z1 vs VTH)         obelus_zcd (Z2 vs VCM)
                                               | STOP1                        | STOP2     O2 -> obelus_quant -> Q
 MCLK 8.192 MHz, RSTN -> obelus_phases (kit cells): slot controls, strobe, Y1, BIT, BIT_EN
```

The sensor is wired straight into the first integrator's island: RS_A is the top plate of Cs and RS_B is the
virtual ground Z1, so no switch resistance is read as sensor resistance.

| cell | file | contents |
|---|---|---|
| obelus_bias | cells/obelus_bias.spice | bias of the 5 uA unit (NBIAS, NCASC), PMOS copy of kI into VCM, res_high_po divider with VCM, VTH, VS2, VDAC_HI, VDAC_LO and their MIM decoupling |
| obelus_int1 | cells/obelus_int1.spice | four-unit ramp source with steering, one-unit kI sink at VREF, preset of O1, Cs and Cf of 5 pF, B and X switches |
| obelus_zcd | cells/obelus_zcd.spice | LVT preamplifier into a threshold stage and a latch held until ARM falls |
| obelus_int2 | cells/obelus_int2.spice | Cs2 of 0.2 pF sampling O1 against VS2, Cf2 of 0.8 pF, half-unit ramp, DAC switches to VDAC_HI and VDAC_LO |
| obelus_quant | cells/obelus_quant.spice | StrongARM latch with an SR latch |
| obelus_phases | cells/obelus_phases.spice | slot counter, half-slot copies, slot decoding with break-before-make, BIT and Y1 registers |
| obelus_mod | cells/obelus_mod.spice | the modulator top, included by the benches |

## Ports of obelus_mod

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IBIAS | input | bias current, 5 uA sourced into the pin |
| MCLK | input | 8.192 MHz master clock, eight slots a sample |
| RSTN | input | asynchronous reset, active low; the first rising MCLK edge after it starts slot s0 |
| VCM | output | common-mode level, 0.49*VDD; one end of Rref |
| VREF | inout | other end of Rref, with 0.1 uF across Rref |
| RS_A, RS_B | analog | sensor pins |
| BIT | output | modulator bit, changes at the start of s0 |
| BIT_EN | output | high for slot s4; a decimator clocked by MCLK takes BIT on the edge that ends it |

## Results

Figures below are from the schematic (no layout yet), from one `signoff run` of `signoff/obelus.toml` and one
`make blocks` on this design. Each names its bench, its corner and, for the whole-modulator benches, the sensor
value.

### Specification rows

Figures from `signoff sim signoff/obelus.toml BENCH --corner C` on the schematic of this design (no layout yet).

| row | limit | tt, 1.8 V, 27 C | ss, 1.62 V, -40 C | ff, 1.98 V, 125 C | run |
|---|---|---|---|---|---|
| mean_2k5 (transistors) | 0.67 to 0.73 | 0.698 | | | `tran` at 2.5 kOhm |
| power (transistors) | below 250 uW | 110.2 uW | | | `tran` at 2.5 kOhm, bench current counted once |
| preset_margin (transistors) | at least 50 mV | 273.3 mV | 259.5 mV | 349.6 mV | `preset` |
| ramp_crossing (transistors) | at least 0 ns | 150.6 ns | 158.3 ns | 158.6 ns | `preset` |
| trim_drift (transistors) | at most 3 % of range | not run (its own trim condition) | 0.91 % | 3.82 % (unmet, pending) | `trim` |
| startup (transistors) | at most 20 us | 2.46 us | 2.52 us | 2.32 us | `startup`, worst of a 1 us and a 100 us supply ramp |
| resolution (model) | at least 12 bit | 8.86 bit (unmet) | 8.69 bit (unmet) | 8.98 bit (unmet) | `model` |
| nonlinearity (model) | at most 0.1 % of range | 0.068 % | 0.025 % | 0.072 % | `model` |
| gain error, untrimmed (model) | stretch, within 3 % | -0.79 % | 0.69 % | -2.11 % | `model` |

The model bench runs five transfers of the first integrator with its detector (reltol 1e-5), the detector bench
and the kI and Cs runs at the corner, then the loop equations and a sinc3 decimator at OSR 128. Its resolution is
an estimate from .noise and kT/C. At tt a decision carries 152 uV from the detector (its .noise integral with
the 1/f), 141 uV from the ramp-source units, 77 uV from the sensor through the detector's band and 29 uV of
kT/Cs, and the ramp source adds 41 uV of in-band 1/f at the output, against 4.9 uV for 12 bits.

### Block figures

| figure | tt | ss, 1.62 V, -40 C | ff, 1.98 V, 125 C | run |
|---|---|---|---|---|
| sampling gain G | 0.869 | 0.877 | 0.857 | `gain` (voltage across the sensor over I*Rs in mid ramp) |
| detector delay t_d at 3.4 V/us | 6.36 ns | 6.24 ns | 6.46 ns | `zcd` |
| overshoot delta at 3.4 V/us | 21.5 mV | 21.1 mV | 21.9 mV | `zcd` |
| detector input noise, 1 kHz to 1/(2 t_d) | 152 uV | 128 uV | 200 uV | `zcd`, from .noise (an estimate; ngspice has no periodic noise) |
| detector tail current while active | 22.0 uA | 22.8 uA | 21.4 uA | `zcd` |
| VCM | 0.878 V | 0.795 V | 0.970 V | `bias` |
| kI * Rref, unloaded | 125.0 mV | 125.0 mV | 125.1 mV | `bias` |
| least stack headroom (Vds - Vdsat) | 78 mV | 95 mV | 51 mV | `bias` |
| loaded Vr, 2.5 kOhm | 110.3 mV | 112.0 mV | 112.1 mV | `tran` pre-run |
| recovery from O1 = O2 = 0 V | 0 cycles | 6 cycles | 0 cycles | `recover` (cycles until every ramp starts above VCM and crosses in its window) |


## Use

    make sim RS=2500 CORNER=ss VDD=1.62 TEMP=-40    # 80 cycles of the whole modulator, windowed mean
    make model CORNER=ff_1v98_125                   # model bench at one corner
    make budget CORNER=ff                           # noise, nonlinearity and drift split, drift against tt
    make layout                                     # obelus_int1's GDS, doc/layout_int1.png and extraction
    make test                                       # pytest, block benches at three corners, signoff run

`make sim` takes the corner by process (tt, ss or ff) and defaults to tt, that corner's supply and temperature,
and 2.5 kOhm. An unknown corner or a sensor outside 0.5 to 4.5 kOhm stops with an error. The run starts VREF at
its loaded value from a 16-cycle pre-run, then drops 16 cycles and averages 64 under a triangular window.

## Budget

`make budget` runs the `budget` bench through signoff at tt and at the chosen corner (tt, ss, ff or a full corner
name), one corner after the other, and prints every term in uV at Z, in % of the range at Z and as the bits that
it alone would allow (range/(value*sqrt(12)), the rule of the resolution row). The bench takes every number from
the cells and block benches as they are. A run at ff takes about 2 CPU-minutes for both corners. `signoff run`
does not run the bench, because no row uses its figures.

| term | measured by | reaches Z as |
|---|---|---|
| kT/Cs | Cs from an AC run of its own MIM units | per decision |
| detector white, detector 1/f | `zcd` bench spectrum fitted as W^2 + K/f | W over the bench's band per decision; K/f from 4 kHz to the band per decision and from 1 Hz to 4 kHz at the output |
| sensor | 4kT*4.5 kOhm over the detector band | per decision |
| ramp source | the model bench's I and I - 4 kI spectra | as in the model bench |
| VCM | .noise of the threshold net against VCM, int1 and bias held | per decision above 4 kHz, at the output below |
| VREF | .noise of VCM - VREF with Rref and 0.1 uF, from their corner up | times u/Vr at 4.5 kOhm |
| ramp-source output resistance | ramp current swept against O1, O1 at the threshold plus the loop's states | deviation of G*Rs*I from a line |
| reference charge by bit pair | VREF charge in each cycle of six forced transfers at 2.5 kOhm | Vr moved by the pair weights of the loop's bit stream |
| junctions on the island | charge of X along a ramp, switch open | charge given up from G*I*Rs above the settled level |
| drift terms | `zcd` delta, threshold net, `gain` G, I and kI, `leak`, B and X switch resistance under the ramp current | at 2.5 kOhm, corner less tt |

A seeded transient (40 ramps of the detector bench with a PWL white noise of the fitted density in series with
its input) checks the detector's per-decision noise from the spread of the firing time times the slope. It agrees
with .noise within 20 % at tt (ratio 1.085), ss (0.960) and ff (1.023), so the table keeps the .noise figures.

Figures of this design:

| | tt | ss, 1.62 V, -40 C | ff, 1.98 V, 125 C |
|---|---|---|---|
| noise at the output, all terms | 47.7 uV (8.72 bit) | 52.6 uV (8.59 bit) | 43.9 uV (8.82 bit) |
| largest noise terms at the output | ramp source 41.9, detector 1/f 12.6, VCM 11.1, VREF 10.5 uV | ramp source 47.1, VCM 13.2, detector 1/f 12.0, VREF 12.0 uV | ramp source 36.8, detector 1/f 14.2, detector white 12.9 uV |
| nonlinearity, sum of magnitudes | 18.2 uV (0.026 %) | 9.2 uV (0.013 %) | 26.0 uV (0.038 %) |
| largest nonlinearity term | reference charge by bit pair, 15.7 uV | reference charge by bit pair, 8.2 uV | reference charge by bit pair, 21.7 uV |
| drift from tt, sum of magnitudes | | 3.4 mV (5.0 % of range) | 3.2 mV (4.6 % of range) |
| largest drift terms | | threshold offset -1.88 mV, Cs load on Rref' +0.62 mV, delta +0.41 mV, G +0.39 mV | threshold offset +1.67 mV, Cs load on Rref' -0.58 mV, G -0.51 mV, delta -0.39 mV |

Some terms are bounds rather than estimates:

- The VREF row counts the noise of kI above the corner of Rref and its 0.1 uF as independent of the ramp
  current. Both come from NBIAS, so they partly cancel near that corner.
- The detector's 1/f is extrapolated below 1 kHz, where the `zcd` bench's .noise starts, and no chopping is
  modelled.
- Drift is taken against tt, as the budget of the architecture is written. A trim at 1.8 V and 27 C on the same
  die removes the process part (Cs at its cap corner, most of G), so the `trim` row sees less.
- Leakage into O1 and the island is taken at its magnitude, and leakage from B as if B sat at VREF for the whole
  cycle.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`). `make test` runs
`signoff run` on each configuration in `signoff/`; only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list below, and CI accepts it.
`signoff/obelus.limits.toml` is an equal copy of the locked limits and is never edited.

`signoff/obelus_int1.toml` judges the drawn first integrator (kind analog): DRC in KLayout and Magic, LVS, the
extraction, and the sampling gain G of `benches/int1_gain.sp` at least 0.80 at the three corners on that
extraction. A planted fault ties the kI cascode's drain to VSS, which LVS must catch. It has no locked limits of
its own, so its corners are copied from the modulator's. `make signoff`
builds the layout first (about 3 s). The modulator's configuration still simulates the schematic of
obelus_int1, wire-load estimates included. Layout notes are in `doc/design_notes.md`.

![obelus_int1](doc/layout_int1.png)

## Pending

`signoff/pending` lists every row that is not met, with its figure and reason, and every part of the
specification that is not built yet. CI prints it on every run. Not met yet: resolution at every corner (8.7 to
9.0 bits against 12, the detector and the ramp-source units are the largest terms) and trim_drift at ff, 1.98 V,
125 C (3.82 % of range against 3). Not built yet: the chopped detector, quieter ramp-source units, the linearity
and crossing sweeps, the decimator with its flow, the detector's layout, the modulator's rerun on the
extracted first integrator, the planted faults and the datasheet. The 16-sample mismatch run at tt gives untrimmed gain errors from -7.9 to
2.6 % (CI's `signoff run`), six samples outside the 3 % stretch goal.

CI took 1192 s on eight cores on a clean clone of this design, with an empty HOME.

## Notes

- `doc/design_review.rst` keeps the findings of the plan reviews and of this design, with the bench that covers each.
- `doc/design_notes.md` keeps each design failure met, with its cause and fix.
- Python packages: numpy, scipy, pytest and matplotlib from PyPI.
