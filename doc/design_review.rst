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
     - The crossing latch is level-sensitive and reset-dominant (ren = armed and not crossed): a stage that has
       already crossed keeps its preset. The preset lasts past the comparator decision, the DAC settling and
       the detector's recovery.
     - The cases bench: +-130 % of full scale with steps back into range, run by ``make cases``; at tt every
       over-range input saturates (0 or 255) and every step back converts (design notes, section "Over-range
       cases"). The corners are not run for it yet. The 64-sample sine bench (D1 flips every sample) exists as
       ``make sine64`` and has not been run to its end yet. The preset was lengthened after the staircase missed
       at ss_cold for this reason (design notes, section 5).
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
- R8: the comparator offset target needs a PMOS-input StrongARM behind 20 fF caps (3 sigma 21 mV). The comparator's
  block bench measured its systematic trip errors (within 3 mV at tt, 24 mV at ss_cold for the +-312.5 mV cells); its
  random spread was not simulated there (a Pelgrom estimate of 16 mV 3 sigma for the input pair is in its note).
  The staircase's five mismatch samples draw it with the rest of the converter; the model's block run of all 21
  offsets is not built yet (signoff/pending).
- R9: the residue budget's fixed terms are added linearly (3.4 mV); the ramp rate must hold within 1 % over the
  crossing span. The ramp's block bench shows 3.5 % / 1.9 % at tt (missed, its note); the residue bench judges the
  sum (its row is in signoff/pending while it misses).
- R10: stages 2 and 3 track a previous output preset to 0 and VDD; the bootstrapped switch takes 0..VDD with no
  terminal pair above 1.45 V at ff_hot. The bootstrapped switch's block bench shows 1.56 V at ff_hot (its block
  note): not met yet, listed in signoff/pending.
- R11: random latch states at power-up could turn on both reference switches of a unit; the half-unit DAC needs no
  decode, each switch pair is break-before-make and off in phase 1. The DAC switches' block bench shows no time
  with both switches of a unit on at any corner (its note); the converter benches power up from all-zero nodes
  and include the references' current in the power figure.
- R12: below 5 MS/s the held residue droops; rows are stated from 5 to 40 MS/s. A 5 MS/s transistor run as a make
  target is not built yet (signoff/pending).
- R13: detector noise recomputed at 218 uV (total 268 uV against 350 uV); covered by the noise bench (estimate from
  .noise plus kT/C).
