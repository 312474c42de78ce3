Design review of the plan
=========================

The plan (the architecture and its budgets) had a design review before design work, independent of the plan and
given only the requirements and the plan. The review worked concrete cases through the plan's numbers and the kit's
model files; nothing was simulated in it. The plan was fixed for each finding; no limit was eased. This table keeps
the serious findings, each with the test or run that covers it in this project, and the minor ones in a line each.
"Covered by" names a bench or run; where that run has not been made yet, or misses, the row says so and the item
stands in signoff/pending.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The offset unit cancelled only the smallest corner overshoot (0.1 V of 0.09..0.2 V): +0.1 V left per
       stage, 8.4 LSB of converter offset, the +95 % staircase step clips at code 255 and fails the +-2 LSB
       row after the offset fit.
     - serious
     - Coff sized to the middle of the measured corner overshoot (about 0.14 Cf); residual within +-0.035 V per
       stage, converter offset within +-4 LSB; the redundancy budget carries the residual.
     - The staircase bench's levels reach +-95 % of full scale at every corner (rows staircase, offset).
       Overshoot per corner will be printed by the model's block runs (model not built yet: pending).
   * - R2
     - A DAC unit on a vcm transmission gate (about 350 ohm at ss_cold) against 100 ohm reference switches:
       the residue steps 6.5 mV at sub-range edges, over the 5 mV row.
     - serious
     - Each unit split into two half-units switched only to vrefp or vrefn, one thermometer bit each, so the
       switch drop is the same for every code (a plain offset); the Cf switch's Ron variation kept within 80 ohm.
     - The residue bench: 24 levels with 4 mV either side of every stage-1 sub-range edge, at every corner.
   * - R3
     - (a) An input below -1.24 FS reads "crossed" when the preset ends; an edge- or set-dominant latch lets the
       ramp run to the phase end and later stages saturate high (code 63 for a negative over-range).
       (b) The DAC still holds the previous code when phase 2 starts; a near-Nyquist input flipping D1 from +3
       to -3 makes the detector read "crossed" at the end of the preset.
     - serious
     - The crossing latch is level-sensitive and reset-dominant: a stage that has already crossed keeps its
       preset. The DAC switches only on p2d, which rises after the comparators have decided, so the detector
       never sees the previous code; the preset ends 0.6 to 0.85 ns after p2d (design notes, note 18).
     - The steps bench: full-scale levels of alternating sign, rows full_scale_steps and stale_crossing at every
       corner and under five mismatch samples at ss_cold, in the CI run of the README's results table: no stale
       detector output anywhere; the codes miss at ss_cold (signoff/pending). The cases bench (+-130 % of full scale with steps back into range) by
       ``make cases`` at tt only. The 64-sample sine (D1 flips every sample) in the sign-off run at tt.
   * - R4
     - Stage 3 drove only the flash (0.18 pF): its ramp ran 4x faster with about 0.5 V overshoot, the flash read
       F = 3 for every residue, ENOB at most 7.0.
     - serious
     - Stage 3 drives a dummy stage input (a sampling network and capacitor array, three dummy comparators) so
       all three stages see the same load, ramp rate and overshoot.
     - The converter netlist (adc_core) carries the dummy input; the staircase bench reads the flash codes.
   * - R5
     - The 64-sample sine was planned at 45 CPU minutes, past the sign-off run's 30-minute default time-out;
       CI with faults over 70 minutes.
     - serious
     - Each bench states its ``minutes``; faults aim at short benches; the measured CPU minutes of each bench and
       the seconds per simulated cycle are recorded.
     - The record "Bench times" in doc/, from the runs named there.

Minor findings
--------------

- R6: the load capacitance was summed low (0.65 pF); restated as 0.76 pF (0.83 pF at cap wcs) with a 120 uA ramp.
  Covered by the crossing-margin figure of the staircase bench.
- R7: only the next stage's p1e falling edge must precede this stage's p2 falling edge (by 100 ps); phase 2 is
  extended by at least 0.35 ns at ff_hot. Covered by the phase generator's block bench, which prints
  next_sample_lead (0.40 ns at tt).
- R8: the comparator offset target needs a PMOS-input StrongARM behind 20 fF caps (3 sigma 21 mV). Five fixed-seed
  mismatch samples of the comparator's block bench give a 3 sigma of about 32 mV (its note), over that target; the
  staircase's five mismatch samples, which draw it with the rest of the converter, stay within 1.01 LSB. The model's
  block run of all 21 offsets is not built yet (signoff/pending).
- R9: the residue budget's fixed terms are added linearly (3.4 mV); the ramp rate must hold within 1 % over the
  crossing span. What reaches the residue is the overshoot's spread over the span: the ramp's block bench shows
  4.1 / 19.6 / 3.9 mV at tt / ss_cold / ff_hot (its note), and the residue bench judges the sum (missed at ss_cold,
  in signoff/pending).
- R10: stages 2 and 3 track a previous output preset to 0 and VDD; the bootstrapped switch takes 0..VDD with no
  terminal pair above 1.45 V at ff_hot. The startup bench prints stress_v at every locked corner (1.434 V at ff_hot
  in its note's runs); at one crossed case (ss, 1.32 V, 0 C) it reaches 1.509 V (doc/crossed_corners.rst, listed in
  signoff/pending).
- R11: random latch states at power-up could turn on both reference switches of a unit; the half-unit DAC needs no
  decode, each switch pair is break-before-make and off in phase 1. The DAC switches' block bench shows no time
  with both switches of a unit on at any corner (its note); the converter benches power up from all-zero nodes
  and include the references' current in the power figure.
- R12: below 5 MS/s the held residue drooped; each stage's successor now samples a fixed delay after its crossing.
  ``make rates`` converts four levels at 5, 10, 20 and 40 MS/s; the codes agree within 1 LSB (doc/rates.rst).
- R13: detector noise recomputed at 218 uV (total 268 uV against 350 uV); covered by the noise bench (estimate from
  .noise plus kT/C).

Review of the first whole converter (F1 to F11) and of the revised plan (G1 to G5)
--------------------------------------------------------------------------------------

The first converter on transistors was read as a design review, and the revised plan was read again by a reviewer
with no part in it. These are the findings and what covers them now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1, G5
     - The ramp's 120 uA per side and about 120 uA per stage of booster and reference branches were static, so
       energy per conversion rose as the clock slowed.
     - serious
     - The ramp draws current only in phase 2, from its start to the crossing; its boosters are gone. Only the
       bias branches and the ladder are static.
     - ``make rates`` (power and energy per conversion at 5, 10, 20, 40 MS/s and clock stopped, recorded in
       doc/rates.rst). The clock-stopped share against the 10 % line is given there, and stays in
       signoff/pending while it misses.
   * - F2
     - Four gain-boosting loops per stage in the ramp, with compensation capacitors and no stability shown.
     - serious
     - Plain cascodes, no loop anywhere in the IP.
     - The ramp's schematic; the residue bench at every corner.
   * - F3, G1
     - Residue 2.39 % at ss_cold: the overshoot changed with output level because the sources' turn-off moved
       with level.
     - serious
     - Decided on the ramp's own bench on the stage's real load: one ramp, stopped straight from the detector,
       with the stop switch beside the main device. Its overshoot spread at ss_cold is under the 4 mV line, so the
       coarse/fine transfer was not needed.
     - The ramp's block bench at three corners (its note); the residue row at every corner.
   * - F4
     - The noise bench integrated the detector over a fixed 1.25 GHz and left out the ramp and stage 2.
     - serious
     - Every term from the circuit: the detector over its own noise bandwidth, the ramp's current noise over the
       detector delay, stage 2 (its sampling included) and kT/C; the integration in Python with known-answer
       tests.
     - The noise row at every corner; tests/test_measure.py.
   * - F5, F11, G4
     - About 350 CPU-minutes for the sign-off run; the staircase did not finish in 60 minutes on a second machine.
     - serious
     - Hand-drawn phase generator (54 MOSFETs against 146) and lean comparators (23) and DAC drive (92 against
       128), dummy comparators reduced to their input networks, two warm-up cycles, and the analog truncation
       tolerance put back to ngspice's default in the decks that hold the digital bridges (ngspice cuts it to 1
       when they are present).
     - The bench times record and the CPU-minutes that CI prints.
   * - F6
     - The residue bench stopped at "timestep too small" at vdd, which had no decoupling.
     - serious
     - About 100 pF of MIM decoupling on the supply inside adc_core (and in the stage benches).
     - Every converter bench runs to its end at every corner in the sign-off run.
   * - G2
     - A source switched off at the crossing would start each ramp from a different state.
     - serious
     - The current runs into the presets for a fixed window before each ramp, and the gate lines have no
       decoupling, so they recover within about 0.4 ns.
     - The ramp's block bench: rate over the span at 40 MS/s, 5 MS/s and after an idle clock.
   * - G3
     - At 5 MS/s the held residue would droop for 94 ns.
     - serious
     - The next stage samples a fixed delay after this stage's crossing (about 0.8 ns at tt), or at its own clock
       edge if the stage never crosses.
     - The residue bench prints the held output's change over the 0.3 ns before stage 2 samples it; the ramp
       bench prints the droop the old scheme would have seen at 5 MS/s; ``make rates`` converts at 5 MS/s.

- F7: the bootstrapped switch reached 1.56 V across a device pair at ff_hot. Its plate switches now sit in an
  isolated p-well tied to the input while tracking; the startup bench prints the largest terminal-pair voltage
  (stress_v) at every corner.
- F8: the droop of o1p at ss_cold came from the old ramp's turn-off; with the stop switch beside the main device the
  held output stays put (residue bench, droop_mv).
- F9: one install step (scripts/setup.sh) serves make sim, make test and CI; a test runs the staircase plot on a
  committed record.
- F10: every comparator output carries the logic's input load in the converter bench, and the residue bench loads
  stage 2 with stage 3's input network (bootstrapped switches, array and six comparator inputs).

Findings at the slow corner
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S4
     - ss_cold: the top residue was sampled still ramping, and after full-scale steps the previous code's
       detector pulse outlasted the preset.
     - serious
     - DAC on p2d after the decisions; shorter preset; the next stage tracks earlier.
     - Steps bench rows; full-scale steps still missed at ss_cold.
