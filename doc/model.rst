Real-number model
=================

The model is a SystemVerilog description of the converter in which every analog quantity is a ``real`` and every
block is a few lines of its own equation. It runs in Icarus (about 1.5 s for a 4096-point record) and carries the
alignment logic itself, ``rtl/zc_align.sv``, so the codes it prints have gone through the same RTL as the
transistor benches' codes. Its parameters are never typed in: the model bench measures them on the drawn circuit
at the corner and mismatch sample of its run, and the model reads them from that run's parameter file.

Blocks
------

.. list-table::
   :header-rows: 1

   * - module
     - block
     - equation
   * - ``sampler``
     - bootstrapped switches and array, phase 1
     - held = vin + n, with n drawn from a seeded normal distribution of sigma sqrt(2kT/C), C the capacitance
       sampled on one side
   * - ``comparator``
     - bdc on its ladder taps
     - t = held > trip, with trip the measured trip point (ladder tap, sampling and offset together)
   * - ``mdac``
     - capdac, dacsw and cfsw, phase 2
     - charge conservation on each side's top plate with every measured capacitor: the differential output at
       which the summing nodes are back at their sampled level
   * - ``ramp``
     - ramp and zcd
     - the output leaves its rail preset, climbs at rate r(v) and runs on for the detector's delay td(s) after the
       crossing, s the summing node's slope there; if phase 2 ends first, the output is frozen where it stands
   * - ``stage``
     - one stage
     - sampler, six comparators, mdac and ramp, on the stage's own clock phase
   * - ``flash``
     - three comparators on stage 3's residue
     - as ``comparator``
   * - ``adc_model``
     - the converter
     - three stages on alternate phases, the flash and ``zc_align``

The ramp's equation is where the zero-crossing stage differs from an opamp stage. With the rate table r(v)
measured against the differential output v, the time to reach a level is the integral of dv/r(v), taken exactly
for a rate that is linear between table points. The crossing time follows from the crossing level that ``mdac``
gives, and the held residue is the level reached a delay td later. So one equation gives the overshoot (the
offset unit removes its nominal value), the overshoot's change with level and slope (the residue error that the
staircase and residue benches see on transistors), and a residue frozen at the phase end when the clock is too
fast for the ramp. The effective delay td includes everything that moves the output after the crossing: the
detector's delay and offset, the ramp's turn-off and the charge it delivers after the stop.

Block runs
----------

The model bench (``benches/model_run.py``) makes three ngspice runs under the sign-off command's header and
netlist of the run, then writes ``params.txt`` in its run folder:

.. list-table::
   :header-rows: 1

   * - run
     - deck
     - what it measures
   * - caps
     - ``benches/model_caps.sp``
     - the three stages' arrays (extracted capdac), top plates driven at 1 V AC and every bottom plate held by
       its own source, so each source carries one capacitor's current
   * - trips
     - ``benches/model_trips.sp`` (written by ``benches/model_trips_gen.py``)
     - the 21 comparators on the ladder, each stage's six on a phase generator of its own as in the converter;
       each input is searched to its trip point by a successive approximation in the bench, seven decisions from
       64 mV down to 2 mV after a priming cycle
   * - ramp
     - ``benches/model_ramp.sp``
     - the extracted stage_core loaded by the next stage's input, with a fixed DAC code: the rate against level
       from -0.9 to +0.6 V on the highest ramp, and the crossing level, slope and effective delay of three
       conversions (near +0.68, +0.15 and -0.46 V)

The model then converts a 4096-point coherent sine (bin 2047, -0.5 dBFS, kT/C on, seeded by the run's sample)
at 40 MS/s and at 60 MS/s, and the bench prints ``enob``, ``enob_60``, the least crossing margin the model saw
at each rate, and every parameter it used.

The sine64 bench runs the transistor converter on ``benches/sine64.sp`` (64 samples, bin 29, 0.45 V differential
peak, 40 MS/s) and the model on the same samples with parameters from block runs at tt, noise off in both, and
prints both SNDRs and their gap.

What it shows
-------------

Over the five mismatch samples at each corner the model gives 7.59 to 7.73 bit at tt, 7.66 to 7.74 bit at ff_hot
and 6.16 to 7.03 bit at ss_cold at 40 MS/s, against the 7.3 bit row; without mismatch 7.71, 7.66 and 6.84 bit
(doc/model_records.rst has those runs with the INL, DNL and SFDR, and model_linearity.png the curves). The ss_cold
loss is the ramp: on the drawn core at ss_cold it runs at 0.34 V/ns just after the preset, 0.23 V/ns mid-span and
0.19 V/ns at +0.6 V, so the overshoot changes with the crossing level, most for the lowest residues (INL down to
-2.9 LSB at the bottom codes). With the same run's rate table made flat, the model gives 7.83 bit at ss_cold. This
is the error that the residue row sees on transistors at ss_cold, and the coarse/fine transfer is the planned cure.
The worst sample adds a comparator 65 mV off its threshold, beyond the redundancy. At 60 MS/s the upper residues at
ss_cold no longer cross before phase 2 ends and are frozen (4.8 to 6.7 bit over the samples), while tt keeps about
0.4 ns and ff_hot 1.2 ns to spare and lose nothing.

What the model leaves out
-------------------------

- The summing nodes' common mode at the crossing is taken at the sampled level. It enters only through the
  difference of the two sides' capacitor ratios, a fraction of a millivolt.
- The detector's and the ramp's noise are not drawn. The noise row is judged on transistors (the noise bench);
  the model's records carry kT/C only.
- The sampling instant is the clock edge itself: the bootstrapped switch's aperture delay and its tracking
  bandwidth are not modelled. For a coherent sine a fixed delay is a phase shift and leaves the SNDR alone.
- The comparators' trip points are static. Their kickback and metastability are inside the measured trip point
  only as far as the trips run shows them.
