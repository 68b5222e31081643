Design review
=============

The plan was reviewed twice before circuit work, by reading the specification and the plan and by
behavioural runs of the loop equations. Each finding below gives its failing case, its severity, the fix
that the design now carries, and the bench or test that covers it. Where the covering part is not built yet,
the finding is listed in ``signoff/pending`` under the part's key.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - O1 was preset while Z1 was isolated and released before Cs joined. With Y1 = 0 the ramp then starts
       30 to 150 mV below VCM and the loop settles far from Rs/Rref or locks up.
     - serious
     - O1 is preset in s0 with Cs connected (and O2 in s4 with Cs2 connected); eight slots from the
       8.192 MHz master clock.
     - ``preset`` (margin_mv over both bits, 0.5 and 4.5 kOhm, every corner); ``tran``
   * - 2
     - The VCM divider supplied kI, so VCM sagged to 0.52 V at ss and starved every stack.
     - serious
     - A PMOS cascode copy of the mirror sources kI into VCM; the divider carries only the mismatch.
     - ``bias`` (VCM, VREF and stack headroom at each corner)
   * - 3
     - The noise budget missed the detector's second device, the sensor noise in the detector bandwidth and
       Cs at its low corner, giving about 11.5 bits at 125 C and 4.5 kOhm.
     - serious
     - t_d near 10 ns and every term budgeted at 125 C and 4.5 kOhm.
     - pending: the model bench (``model``); ``zcd`` prints the detector's noise
   * - 4
     - A PTAT threshold offset cannot follow an overshoot that moves as the square root of T.
     - serious
     - Flat t_d from a PTAT tail, with a fixed threshold offset.
     - ``zcd`` prints t_d and the overshoot at each corner; the PTAT tail and its start-up bench are pending
   * - 5
     - Row 1 and row 2 budgets summed past their limits.
     - moderate
     - Gain window 0.96 to 1.04 with Cd sized from the simulated G; drift split into offset, gain and
       measurement shares.
     - ``tran`` (mean_2k5), ``trim`` (drift_pct), ``gain``
   * - 6
     - The first-order formula for G left out the detector's input capacitance (0.74 against 0.85).
     - moderate
     - G from the charge transfer with every load on Z1 and O1.
     - ``gain``
   * - 7
     - A single VREF update in the 16-cycle pre-run leaves Vr 1.8 mV low.
     - moderate
     - The pre-run solves Vr from kI and the measured switched conductance; the main run fails if the
       0.1 uF still carries more than 20 nA on average.
     - ``tran`` and ``trim`` pre-runs; ``tests/test_measure.py`` (solver)
   * - 8
     - Y1 changed on the edge that ended the top-up, a 0.1 ns race that draws pattern-dependent charge.
     - moderate
     - Y1 takes the bit at the start of s6, after the reset; every switch breaks at a slot edge and makes half
       a slot later.
     - ``phases`` (window and overlap check); ``tran``
   * - 9
     - Switches near Z1 carried 1.2 to 1.45 V, more than an LVT NMOS passes.
     - moderate
     - The sensor switches are gone (see finding A below); the preset PMOS sees the whole supply on its gate,
       and the remaining switches at VCM and VREF are LVT NMOS.
     - ``preset`` at ss, 1.62 V, -40 C
   * - 10
     - CI time was undercounted.
     - moderate
     - Agreement inside ``tran``, trim runs in parallel, a slot counter instead of delay cells.
     - CI wall time reported with each landing
   * - 11
     - A minimum-width preset switch cannot move the start margin.
     - moderate
     - Plant a preset switch of the wrong type instead.
     - pending: planted faults

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At 4.5 kOhm the I*Rs step at the ramp start eats most of the start margin while the detector, enabled
       on the same edge, has not settled.
     - serious
     - The detector's preamplifier is enabled half a slot before the ramp (EN at mid s0) and its latch is
       armed at the ramp start (ARM at s1). The start margin is measured 5 ns after the ramp starts, so the
       step is inside it. The model's delay against ramp length comes with the model.
     - ``preset`` (margin_mv); ``zcd`` (early_fire); the model term is pending
   * - 2
     - Switch resistance in series with the sensor is read as sensor resistance and drifts over supply and
       temperature (two transmission gates measured 220 Ohm at tt and 800 Ohm at ss, 1.62 V, -40 C).
     - serious
     - No switch is in series with the sensor (finding A).
     - ``gain``, ``trim``
   * - 3
     - No bit clock or enable joins the modulator to the decimator.
     - moderate
     - The slot controller outputs BIT_EN, high for slot s4, so a decimator clocked by MCLK takes BIT at the
       start of s5 while it is stable.
     - ``phases``; the decimator bench on the same timing is pending
   * - 4
     - The plan's state correction assumes a uniform window, but the readings use a triangular one, so it can
       add up to 11 % of range.
     - serious
     - The benches apply no state correction; every mean is the plain triangular-window mean.
     - ``tran``, ``trim``

Findings during design
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - Transmission gates from X to RS_A and from RS_B to Z1 add 220 to 800 Ohm that moves with supply,
       temperature and node voltage, about 12 % of range of trimmed drift.
     - serious
     - The sensor is wired straight into the island: RS_A is the top plate of Cs and RS_B is Z1. Between
       transfers X is held at VCM and Z1 follows through Rs, dragging the floating O1, so Cf keeps its charge.
       What is lost is the charge of O1's own parasitics, a gain term of about Cpo/Cf.
     - ``gain``, ``tran``, ``trim``
   * - B
     - The ramp current flows through the B switch at the crossing, so its resistance adds to Rs. A 4 um LVT
       switch gave about 2 kOhm at VCM and 300 Ohm at VREF at ss, 1.62 V, -40 C, two different references for the
       two bits, and a slow limit cycle at 0.5 kOhm.
     - serious
     - Both B switches are 160 um wide (about 50 Ohm at ss, 17 Ohm at tt) and open after XCM, so the precharge
       is frozen by the small switch. A bootstrapped gate would hold the resistance over corners and is left for
       the corner work.
     - ``preset`` at ss, 1.62 V, -40 C; ``trim``
   * - C
     - The second integrator's DAC switch to VDAC_HI was nearly open at ss, 1.62 V, -40 C, its ramp did not fit
       its window, and with Cs2/Cf2 = 1/2 its output swung into the ramp source's headroom at 4.5 kOhm, so the
       loop fell into long runs of equal bits.
     - serious
     - LVT switches on both sides of the DAC and transfer gate, a half-unit ramp, and Cs2/Cf2 = 1/4 (the quantizer
       reads only the sign of the second state).
     - ``preset`` at ss, 1.62 V, -40 C; ``recover``
   * - D
     - From 0 V at power-up, the 0.1 uF across Rref takes about 21 ms to settle within one part in 4096;
       no document gave this time.
     - moderate
     - README (Use) states it.
     - Computed; no bench runs the charging.

Review of the first transistor design
-------------------------------------

The figures in the fix column come from ``signoff sim`` runs of the named bench on the schematic at the corner
given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The 4/0.15 preset PMOS of O1 leaks 109 nA at ff, 1.98 V, 125 C, and the 4/0.35 LVT PMOS from T to Z2
       leaks 1.6 uA while T sits at VDD in the preset, so Z2 and O2 rise about 0.8 V in s0 to s3.
     - serious
     - Presets are pfet_01v8 6/0.5 (O1) and 2/0.5 (O2); the T to Z2 PMOS is a regular 8/0.5. On the drawn
       first integrator ``leak`` at ff reads 0.46 nA into O1 (junctions of the O1 cascodes, drains shared
       pairwise), 0.018 nA into Z2, 0.21 mV of Z2 excursion over four slots and 3.5 nA from B while it sits at
       VREF. ``trim`` at ff, which carries all of these, reads 0.11 % of range.
     - ``leak``, ``preset``, ``trim``
   * - 2
     - The detector is about 2 bits short: white 17.5 nV/rtHz, 1/f corner near 100 kHz.
     - serious
     - Open. The ramp and kI units are now 60/6 over 30 kOhm of res_high_po, steered below their cascodes:
       the ramp's slow term fell from 41 to 1.5 uV at the output and the model from 8.86 to 10.67 bit at tt
       (10.86 at ss, 10.37 at ff). A chopped narrow-band detector with a current-made trip offset was tried and
       not adopted (8.21 bit: its offset current's in-band noise and drift); see the design notes. The fast
       detector's 140 uV a decision is now the largest term. No reviewer has seen a new detector, because none
       was adopted.
     - ``model``
   * - 3
     - The 2/0.15 X switch is 8.8 kOhm at ss, 1.62 V, -40 C.
     - serious
     - 16/0.15 LVT.
     - ``preset``, ``trim``
   * - 4
     - The threshold offset VTH - VCM comes from a divider tap and follows VDD.
     - moderate
     - VTH is VCM plus kI through a 5.7 kOhm res_high_po (the PMOS kI copy flows through it into VCM),
       decoupled to VCM, so it no longer follows VDD. ``trim`` reads 2.36 % of range at ss and 0.11 % at ff
       (0.91 and 3.82 % before).
     - ``trim``, ``bias``
   * - 5
     - The B switches differ: 59 against 17 Ohm at ss.
     - moderate
     - 800 um to VCM and 256 um to VREF, so the two match at ss.
     - ``trim``, ``model`` (reference gain 1.0003 at tt)
   * - 6
     - The detector enable kicks NBIAS by 3.6 mV.
     - moderate
     - Partly open. The detector's tail is steered to VDD while it is disabled, so its device never leaves
       saturation and the enable no longer switches NBIAS's load. The NBIAS move at the crossing was not
       measured after the change.
     - ``zcd``
   * - 7
     - An apparent bow at tt in three trim readings.
     - serious until explained
     - At the default reltol of 1e-3 each transfer of the whole modulator was off by 2 mV rms at the virtual
       ground and the 2.5 kOhm mean by 0.009 against a run at 1e-5. The charge decks now run at 1e-4 with a
       1 ns ceiling (within 0.0005), ``trim`` reads the first integrator's charge balance, and
       ``make linearity`` reads five values that way. The model gives 0.021, 0.036 and 0.033 % of range; the
       transistor sweep has not been run on this design.
     - ``model``, ``make linearity``
   * - 8
     - Power counted the bench current twice.
     - moderate
     - ``tran`` counts the supply source once; the bias current is drawn from it.
     - ``tran``
   * - 9
     - CI takes 53 minutes.
     - moderate
     - KLU in the whole-modulator decks, one VREF pre-run per condition in ``trim``, no trim run at tt,
       ``tran`` at tt alone, an 8-cycle pre-run, trim readings of 24 cycles after 4 (the charge balance reads
       the same mean within 0.0002), the block benches beside ``signoff run``, and every deck but ``tran``'s at
       a lower CPU priority. Still open: a clean-clone CI run took 2414 s (2754 before), with ``tran``'s 80
       charge-accurate cycles on the extracted chopped detector as the longest chain (30 CPU-minutes).
     - CI
   * - 10
     - The phases bench at ss lists 16 late samples.
     - moderate
     - The controls behind the delay gates and the DAC selects need 3 to 6 ns at ss. No switch acts on them
       sooner, and the order of preset and ramp is read as ``preset_ramp_ns`` (0.8 ns at ss). The bench now
       reads each control 6 ns after its edge: no wrong sample at any corner.
     - ``phases``
   * - 11
     - The PTAT tail is not needed for t_d.
     - minor
     - Dropped from the pending list. The bias loop has the start-up row: ``startup`` ramps the supply from
       0 V in 1 us and in 100 us and reads 10.3, 12.4 and 7.6 us at tt, ss and ff with 20 pF on NBIAS.
     - ``startup``

Review of the chopped first detector
------------------------------------

The chopped detector was reviewed on its schematic while its layout was being drawn, by a reviewer who had no
part in it and worked from the netlist, the budget and its own runs (``zcd``, ``phases``, ``model`` and ``budget`` at the three
corners, ``tran`` at tt, ``trim`` at ss_1v62_m40, and hand decks for the toggle charge, the clamp of the input
switches, leakage and .noise at ``fire``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The detector's noise band is far too wide: 15.6, 14.9 and 20.1 nV/rtHz over 65, 60 and 67 MHz at tt,
       ss and ff give 126, 115 and 164 uV a decision (10.75 uV at the output at ff), and the same band carries
       the sensor (5.1 uV) and the ramp source (6.8 uV). Each of the three alone is above the 4.9 uV that
       12 bits allows. More tail current cannot close it (4 times in rms needs about 18 times the current).
     - serious
     - Not fixed. A band near 10 MHz needs t_d near 50 ns and a trip offset of the same size as its overshoot
       that is quiet in band and follows it over the corners. The first redesign attempt made that offset
       from a current and lost to its noise and drift. The resolution row stays unmet after three recorded
       attempts, with its best figure in ``signoff/pending``.
     - ``model`` (resolution_bits), ``make budget``
   * - 2
     - A slow floor that the chopper cannot remove: VTH is a signal to the chopped pair, so the threshold's
       in-band noise (kI through the threshold resistor) stays, 4.0, 4.6 and 3.5 uV at the output at tt, ss
       and ff. With kT/Cs at ss this alone reads 11.94 bits with every per-decision term at zero.
     - serious
     - Not fixed. The threshold offset needs a source whose in-band relative noise is near 1e-5 (a sampled
       MIM-ratio charge, or much larger kI units into VTH). Listed with the resolution row.
     - ``model`` (threshold term)
   * - 3
     - The model's chopped 1/f residual reads low: decisions sample the noise once a cycle, so 1/f near
       k*fs +- m*fs/8 aliases onto the chop lines (2.46 times low in power at a 65 MHz band), and the
       threshold stage, the tail and NBIAS are not modulated by the chopper but were counted as chopped
       (detector slow term 1.18 against 0.72 uV at tt).
     - moderate
     - The model reads the detector's noise at ``fire`` at its DC trip point, takes the chopped residual
       from the sampled chopper's lines (weights 4/(P^2 sin^2(pi m/P)) for P = 8 and odd m, with the
       aliases of the sweep's own spectrum up to the band), and counts the tail, the threshold stage and the
       bias devices as unchopped slow noise. Detector slow term 1.06, 1.05 and 1.19 uV at tt, ss and ff
       (0.73, 0.69 and 0.81 before); resolution moves by 0.005 bit at most.
     - ``tests/test_noise.py``, ``model``
   * - 4
     - The model's transfers hold the chopper in one state. With mismatch the two states' offsets differ by up
       to 7.4 mV (seeds 1 to 3 at tt), which the loop averages and a one-state transfer does not.
     - minor
     - Each transfer runs in both chopper states from the same start, and the model takes the mean of the two
       (``chop_split_mv`` prints their difference: -2.48, -5.98 and +0.10 mV on mismatch samples 1 to 3 at
       tt).
     - ``model`` (mismatch samples)
   * - 5
     - Power at tt is 195.3 uW (162.8 before), 16 uW of it from the second detector's larger tail with its
       chopper held. At ss the input switches give 40 uV a decision each against 59 uV for each pair device.
     - minor
     - Kept: the specification asks for the same detector in both integrators, and 195.3 uW is within
       250 uW. The switches' noise is part of the detector's white term that the model counts.
     - ``tran`` (power), ``model``
