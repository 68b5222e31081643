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
               VCM, VTH = VCM + kI*Rth, VS2, VDAC_HI/LO   |                      |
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
| obelus_bias | cells/obelus_bias.spice | bias of the degenerated 5 uA unit (NBIAS, NCASC), PMOS copy of kI into VCM through the threshold resistor (VTH), res_high_po divider with VCM, VS2, VDAC_HI, VDAC_LO and their MIM decoupling |
| obelus_int1 | cells/obelus_int1.spice | four degenerated 60/6 units steered below their cascodes into O1 or a dump, one-unit kI sink at VREF, preset of O1, Cs and Cf of 5 pF, B and X switches; drawn by scripts/layout.py |
| obelus_zcd | cells/obelus_zcd.spice | LVT preamplifier, its pair and mirror chopped by CHOP, into a threshold stage and a latch held until ARM falls; drawn by scripts/layout.py |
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

The figures in the first column of each corner come from one clean-clone CI run of this design (`.ci/run`, 2414 s):
`signoff run signoff/obelus.toml` runs the whole modulator with obelus_int1 and obelus_zcd simulated from their
extracted layouts and every other block from its schematic, and the block benches run beside it. The figures
marked "schematic" come from `signoff sim ... --schematic` runs of the same benches on the same design, with
every block on its schematic. signoff's own table labels every row of this configuration "on the schematic",
because the configuration is of kind models; its netlists carry the two extractions. The whole-modulator
benches run at 2.5 kOhm unless said otherwise.

### Specification rows

| row | limit | tt, 1.8 V, 27 C | ss, 1.62 V, -40 C | ff, 1.98 V, 125 C | run |
|---|---|---|---|---|---|
| mean_2k5 (transistors) | 0.67 to 0.73 | 0.7027 (schematic 0.7301, above the row) | | | `tran`, reltol 1e-4 |
| power (transistors) | below 250 uW | 196.9 uW (schematic 195.2 uW) | | | `tran` |
| preset_margin (transistors) | at least 50 mV | 273.1 mV (332.8) | 295.2 mV (285.3) | 284.4 mV (357.5) | `preset` |
| ramp_crossing (transistors) | at least 0 ns | 138.8 ns (159.9) | 166.6 ns (161.0) | 147.5 ns (159.3) | `preset` |
| trim_drift (transistors) | at most 3 % of range | its own trim condition | 1.94 % (0.73) | 2.03 % (1.11) | `trim`, charge-balanced readings |
| startup (transistors) | at most 20 us | 10.3 us | 12.4 us | 7.6 us | `startup`, obelus_bias on its schematic |
| resolution (model) | at least 12 bit | 10.71 bit (10.56) | 10.79 bit (10.41) | 10.48 bit (10.36) | `model`, unmet |
| nonlinearity (model) | at most 0.1 % of range | 0.028 % (0.027) | 0.025 % (0.024) | 0.047 % (0.039) | `model` |
| gain error, untrimmed (model) | stretch, within 3 % | -1.85 % | -0.37 % | -3.44 % | `model` |
| gain error over 16 mismatch samples (model) | stretch, within 3 % | -2.21 to -1.52 % | | | `model`, fixed seeds |
| model_agreement | within 1 % of range | not built | not built | not built | pending |

Schematic figures are in parentheses. The threshold resistor is centred on the drawn detector, whose overshoot
is 7.3 mV larger than its schematic's, so the schematic's mean sits 0.0001 above the row. The resolution is an estimate from .noise and kT/C: the model bench runs
five transfers of the first integrator with its detector in each chopper state (reltol 1e-5), the detector
bench, a `.noise` of the detector at fire, the kI, Cs and ramp-noise runs and a `.noise` of the first integrator
held at its crossing at the corner, then the loop equations and a sinc3 decimator at OSR 128 with the block
noise injected per decision and the slow in-band terms added to each output word. The noise terms are the
budget's own (`benches/noise.py`). At ff the output carries 9.7 uV of detector white noise (197 uV a decision in
all), 6.1 uV from the ramp source, 5.1 uV from the threshold (4.3 uV of it slow), 4.7 uV from the sensor,
2.3 uV of kT/Cs and 2.1 uV of chopped detector 1/f, against 4.9 uV for 12 bits (CI run).

The whole-modulator decks whose figure is a mean of the charge (`tran`, `trim` and their VREF pre-run) run at
reltol 1e-4 with a 1 ns step ceiling, because the default tolerance moved the 2.5 kOhm mean by 0.009 (see
`doc/design_notes.md`). `trim` reads each value from the first integrator's charge balance over 24 cycles after 4.

`make linearity` read the whole modulator at five sensor values at tt with both drawn blocks extracted
(`doc/linearity.md`): 0.042 % of range from the best line, against the model's 0.028 %, with an untrimmed gain
error of -5.75 % against the model's -1.87 %. It ran before the threshold resistor was re-centred, which moves
every reading by the same offset, and it was not rerun.

### Block figures

From the block benches of the CI run, with obelus_int1 and obelus_zcd extracted.

| figure | tt | ss, 1.62 V, -40 C | ff, 1.98 V, 125 C | run |
|---|---|---|---|---|
| sampling gain G (extracted obelus_int1) | 0.858 | 0.863 | 0.848 | `gain` |
| detector delay t_d (extracted obelus_zcd, CHOP low) | 9.81 ns | 11.17 ns | 9.25 ns | `zcd` |
| overshoot delta (extracted obelus_zcd, CHOP low) | 33.3 mV | 38.0 mV | 31.4 mV | `zcd` |
| detector tail current while active | 30.1 uA | 31.4 uA | 28.9 uA | `zcd` |
| detector input noise a decision (one chopper state) | 118 uV | 106 uV | 151 uV | `zcd` |
| VCM | 0.882 V | 0.794 V | 0.973 V | `bias` |
| kI * Rref, unloaded | 125.0 mV | 125.0 mV | 125.1 mV | `bias` |
| least stack headroom (Vds - Vdsat), test unit at 0.45 V | 39.1 mV | 60.0 mV | 12.1 mV | `bias` |
| unit output resistance at 0.9 V | 120 MOhm | 232 MOhm | 47 MOhm | `bias` |
| leakage into O1 (extracted) | 0.003 nA | 0.002 nA | 0.46 nA | `leak` |
| recovery from O1 = O2 = 0 V | 0 cycles | 6 cycles | 0 cycles | `recover` |

`make crossings` ran the block benches and the preset bench at five crossing corners on this design;
`doc/crossings.md` holds the table, with every check met.

## Use

    make sim RS=2500 CORNER=ss VDD=1.62 TEMP=-40    # 80 cycles of the whole modulator, windowed mean
    make model CORNER=ff_1v98_125                   # model bench at one corner
    make budget CORNER=ff                           # noise, nonlinearity and drift split, drift against tt
    make layout                                     # both GDS files, their pictures in doc/ and extractions
    make extract-sim CORNER=tt                      # tran on the drawn blocks' extractions
    make linearity                                  # five sensor values, charge-balanced, doc/linearity.md
    make crossings                                  # block benches at the crossing corners, doc/crossings.md
    make test                                       # pytest, block benches at three corners, signoff run

`make sim` takes the corner by process (tt, ss or ff) and defaults to tt, that corner's supply and temperature,
and 2.5 kOhm. An unknown corner or a sensor outside 0.5 to 4.5 kOhm stops with an error. After power-up,
readings are valid once the 0.1 uF across Rref has charged from 0 V to within one part in 4096 of its loaded
value, about 21 ms (Rref x 0.1 uF x ln 4096 = 2.5 ms x 8.32, from the specification's values; the Cs switched
onto VREF only shortens it); until then the reference is small and the readings are high. The run skips this
time: it starts VREF at its loaded value from an 8-cycle pre-run, then drops 16 cycles and averages 64 under a
triangular window.

## Budget

`make budget` runs the `budget` bench through signoff at tt and at the chosen corner (tt, ss, ff or a full corner
name), one corner after the other, and prints every term in uV at Z, in % of the range at Z and as the bits that
it alone would allow (range/(value*sqrt(12)), the rule of the resolution row). The bench takes every number from
the cells and block benches as they are. A run at ff takes about 3.5 CPU-minutes for both corners. `signoff run`
does not run the bench, because no row uses its figures.

| term | measured by | reaches Z as |
|---|---|---|
| kT/Cs | Cs from an AC run of its own MIM units | per decision |
| detector white, detector 1/f | `.noise` of the `zcd` bench's circuit at fire, held at its trip point; W fitted above 1 kHz, 1/f split by device into chopped (pair, mirror) and unchopped | W over the bench's band per decision; unchopped 1/f from 4 kHz to the band per decision and from 1 Hz to 4 kHz at the output; chopped 1/f from 1 Hz to the band per decision and its sampled residual at the output |
| sensor | its own contribution across Rs in a `.noise` of int1 and the detector held at the crossing | per decision, 4 kHz to the detector band |
| ramp source | the model bench's I and I - 4 kI spectra, and the held deck's transfer from O1 to across Rs | per decision through that transfer; G*Rs at the output |
| threshold | .noise of the threshold net against VCM in the held deck | per decision above 4 kHz, at the output below |
| VCM | .noise of VCM and its transfer to the detector input in the held deck | its change from the release of X to the crossing |
| VREF | .noise of VCM - VREF with Rref and 0.1 uF in the held deck | per decision above 4 kHz; times u/Vr from their corner to 4 kHz |
| ramp-source output resistance | ramp current swept against O1, O1 at the threshold plus the loop's states | deviation of G*Rs*I from a line |
| reference charge by bit pair | VREF charge in each cycle of six forced transfers at 2.5 kOhm | Vr moved by the pair weights of the loop's bit stream |
| junctions on the island | charge of X along a ramp, switch open | charge given up from G*I*Rs above the settled level |
| drift terms | `zcd` delta, threshold net, `gain` G, I and kI, `leak`, B and X switch resistance under the ramp current | at 2.5 kOhm, corner less tt |

A seeded transient (40 ramps of the detector bench with a PWL white noise of the fitted density in series with
its input) checks the detector's per-decision noise from the spread of the firing time times the slope. It agrees
with .noise within 20 % at tt (ratio 1.085), ss (0.960) and ff (1.023), so the table keeps the .noise figures.

Figures of this design at ff, 1.98 V, 125 C (`make budget CORNER=ff_1v98_125`, obelus_int1 and obelus_zcd on
their extraction, before the threshold resistor was re-centred):

| part | total | largest terms |
|---|---|---|
| noise at the output | 13.5 uV (10.51 bit) | detector white 9.7 (149 uV a decision), ramp source 6.1, sensor 4.7, threshold 4.2 (3.5 of it slow), kT/Cs 2.3, detector 1/f 2.1 uV |
| nonlinearity, sum of magnitudes | 28.9 uV (0.043 % of range) | reference charge by bit pair 23.4 uV |
| drift from tt, sum of magnitudes | 5.5 mV (8.0 % of range) | threshold offset -2.37 mV, overshoot delta +1.93 mV, Cs load on Rref' -0.57 mV, G -0.50 mV |

The seeded transient check of the detector reads 172.0 uV a decision against 148.7 uV from .noise (ratio
1.16). The model prints the same terms, each at the sensor value where it is largest.

Some terms are bounds rather than estimates:

- The VREF row counts the noise of kI above the corner of Rref and its 0.1 uF as independent of the ramp
  current. Both come from NBIAS, so they partly cancel near that corner.
- The detector's 1/f is taken as chopped at fs/8 only when XZCD1's CHOP port is wired to an output of the slot
  controller, and then only for the transistors inside both choppers. Their residual (the 1/f at every odd
  line of 128 kHz up to the detector's band, sampled once a cycle) is the slow term, with the 1/f of the
  tail, threshold stage and bias below 4 kHz.
- The sensor and ramp terms are read across Rs without the charge sharing after the stop, which lowers them by
  a few % at Z.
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
its own, so its corners are copied from the modulator's. `make signoff` builds the layouts first (about 8 s).
`signoff/obelus.toml` gives obelus_int1 its layout key, so every modulator row simulates its extraction, and a
second planted fault (the preset switch with a 4 um channel, in schematic and layout) must fail the start margin.
`signoff/obelus_zcd.toml` judges the drawn detector the same way, with its delay t_d from `benches/zcd.sp` at
most 12 ns at the three corners on its extraction, and `signoff/obelus.toml` gives it its layout key too.
Layout notes are in `doc/design_notes.md`.

![obelus_int1](doc/layout_int1.png)

![obelus_zcd](doc/layout_zcd.png)

## Pending

`signoff/pending` lists every row that is not met, with its figure and reason, and every part of the
specification that is not built yet. CI prints it on every run. Not met: resolution at every corner (10.5 to
11.0 bits against 12 after three recorded attempts, with the detector's white noise through its wide band, the
ramp source, the sensor and the threshold's slow floor the largest terms). Not built yet: model_agreement, the
decimator with its flow and fault, the detector-tail fault (it must move the resolution past its limit, which
is not met) and the datasheet.

CI took 2414 s on eight cores on a clean clone of this design, with an empty HOME, against the 30 minutes
aimed at. The spec check took 2056 s. Its longest chain is `tran` at tt, whose 80 charge-accurate cycles took
30 CPU-minutes on a core of their own, and the preset fault took 258 s after it.

## Notes

- `doc/design_review.rst` keeps the findings of the plan reviews and of this design, with the bench that covers each.
- `doc/design_notes.md` keeps each design failure met, with its cause and fix.
- Python packages: numpy, scipy, pytest and matplotlib from PyPI.
