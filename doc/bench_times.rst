Bench times
===========

The sign-off run has to fit in CI's two hours on a 2-core machine, so we hold it to 200 CPU-minutes. A run's cost is
MOSFETs x timepoints x Newton iterations, and device evaluation is almost all of it (about 13 us per MOSFET
evaluation here).

Before this cut
---------------

The unchanged staircase of the first converter (about 2,400 MOSFETs), run alone on this project's 8-core machine
with ``signoff sim signoff/adc.toml staircase --corner tt --samples 0`` on a clean clone of the commit "Test: the
staircase post script end to end": 3,216 CPU-seconds for 24.2 simulated cycles, 133 s per cycle, with the recorded
figures reproduced exactly (0.878 LSB, offset -0.875 LSB, margin 3.38 ns, 2.41 mW). Eight such runs alone are 430
CPU-minutes.

What changed the cost
---------------------

- Devices: the converter is now 1,417 MOSFETs in its own cells plus the kit inverters of the clock buffer, the
  bootstrapped switches and the Cf switches. The phase generator went from 146 to 54 MOSFETs (no kit delay cells),
  the comparator from 31 to 23, the DAC switch drive from 128 to 92, the three dummy comparators became 10-MOSFET
  input networks, and the ramp from 52 to 27.
- Warm-up: two cycles instead of four; the staircase is 20.7 simulated cycles (518 ns).
- Truncation tolerance: ngspice cuts trtol to 1 for the whole circuit when XSPICE digital bridges are present (its log
  says "Reducing trtol to 1 for xspice 'A' devices"). The converter decks set ``xtrtol=7``, ngspice's own default,
  for the analog part. Profiled on the first 150 ns of the staircase at tt (gear, KLU): 5,204 timepoints and 18,563
  iterations with trtol cut to 1 and reltol 2e-3 (361 s); 3,300 timepoints and 12,807 iterations with xtrtol=7 and
  reltol 1e-3 (256 s). The decks keep reltol 1e-3.
- The maximum step is 100 ps (it was 50 ps, which alone forced 500 timepoints per cycle).

Per bench
---------

Wall time of each run in the clean-clone CI run of the README's results table (``bash .ci/run``, 2026-12-20), from
the run folders' file times (deck written to log closed), one ngspice thread a run, eight runs sharing the 8-core
machine with other work running beside them, so the wall times are a little above the CPU times. The whole CI run
took 9,360 CPU-seconds (156 CPU-minutes) and 2,073 s of wall time.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated
     - wall time per run
     - runs in the sign-off
   * - staircase (whole converter, alignment logic in Icarus)
     - 518 ns, 20.7 cycles
     - 1,250 .. 1,316 s (about 62 s per simulated cycle)
     - 8 (three corners, five mismatch samples)
   * - residue (stages 1 and 2, stage 3's input network)
     - 655 ns
     - 677 .. 700 s
     - 3
   * - startup (bootstrapped switch and its plates)
     - 700 ns
     - 63 .. 70 s
     - 3, and 3 more for the planted fault
   * - noise (.ac, .noise and a short transient)
     - (frequency analyses)
     - 28 .. 31 s
     - 3

The staircase is still the long pole: its eight runs make up most of the 156 CPU-minutes. On a 2-core machine the
CI run would take about 80 minutes of wall time, inside CI's 120.

``make rates`` (not in CI) runs seven converter decks of 0.2 to 1.35 us; the 5 MS/s ones are the longest.

With the drawn core
-------------------

Every bench that holds a stage now simulates the extracted stage_core (about 2,600 wiring capacitors a stage) and
the extracted blocks of the flash's phase generator and the dummy stage input. On this project's 8-core machine,
2026-12-20, with both configurations run side by side on the tree of the layout commit: ``signoff run
signoff/adc.toml`` took 33 minutes of wall time and 175 CPU-minutes (a staircase about 17 CPU-minutes, a residue run
about 12), and ``signoff run signoff/stage_core.toml`` 8 minutes and 18 CPU-minutes (DRC, LVS and extraction of nine
cells in under a minute, the core bench about 6 CPU-minutes a corner, the planted layout fault 20 s). Together about
193 CPU-minutes. The clean-clone CI run of that commit (``bash .ci/run``, the README's results table) took 2,067 s of
wall time and 187 CPU-minutes in all, inside the 200 that CI's two hours on two cores allow, with little to spare: the
staircase is still the long pole, and the extraction did not make it slower than the schematic run. A second clean-clone CI run, of the
commit after it (docs only), took 2,395 s and 210 CPU-minutes with the same verdicts: the same runs cost up to 12 %
more CPU time from one run to the next on this machine (the tt staircase 950 s in the first, 1,064 s in the
second), so the budget is not held with a margin. Cutting the staircase's cost is the next step there.

Simulator tolerances
--------------------

The first cut tried for the staircase's cost was the simulator's own settings, on copies of the sign-off run's
decks of the layout commit (extracted core), run by hand on this machine with five other ngspice runs beside them.
The first 150 ns (six cycles) of the tt staircase, ngspice's counts:

.. list-table::
   :header-rows: 1

   * - settings
     - timepoints
     - Newton iterations
     - analysis time (s)
   * - gear, reltol 1e-3, step at most 100 ps (the decks' own)
     - 2,800
     - 10,768
     - 273
   * - gear, reltol 2e-3
     - 2,158
     - 8,777
     - 222
   * - gear, reltol 1e-3, step at most 200 ps
     - 2,534
     - 10,194
     - 275
   * - gear, reltol 2e-3, step at most 200 ps
     - 1,754
     - 7,723
     - 194
   * - gear, reltol 2e-3, abstol 1e-10, vntol 1e-5, step at most 200 ps
     - 1,766
     - 7,512
     - 179
   * - trap, reltol 1e-3
     - 2,074
     - 8,576
     - 222
   * - trap, reltol 2e-3, step at most 200 ps
     - 1,130
     - 5,926
     - 138

Trap with reltol 2e-3 stopped the whole residue deck at 400 ns ("timestep too small" in the bootstrapped switch's
isolbox diode), so it is out. The gear setting with reltol 2e-3, abstol 1e-10, vntol 1e-5 and 200 ps ran the whole
decks with about a fifth less CPU (tt staircase 784 s, residue 611 s), but moved the figures: the tt staircase's
error from 0.70 to 1.03 LSB (its offset from +0.38 to +0.13 LSB), the tt residue error from 0.471 % to 0.519 % and
the ss_cold one from 2.207 % to 2.281 %. The tt residue at reltol 5e-4 gave 0.450 % (1,122 s). So the residue
figure moves by about 0.02 % a halving of reltol below 1e-3 and by 0.05 % above it, against a 0.5 % limit: the
decks keep reltol 1e-3 and 100 ps, and the cost has to come from the circuit (MOSFETs and edges a cycle) or from
fewer cycles, not from the tolerances.

The model and sine64 benches
----------------------------

Measured on single runs by hand at tt (one thread, other work beside them): the model bench's block runs take
100 to 120 s for the comparators (21 StrongARMs, four phase generators and the ladder over a priming cycle and six decisions; a seventh was added after a mismatch sample at ss_cold tripped beyond the first search range), 35 to
40 s for the ramp run on the extracted core and 0.5 s for the arrays; the model itself 1.5 s a 4096-point record.
That is about 2.5 CPU-minutes a run, against the 1 CPU-minute planned, and the row has 15 runs (five samples at
three corners), 15 more for the planted offset-unit fault. The transistor half of sine64 (68.7 cycles of the
whole converter with the extracted core) took about 60 CPU-minutes, against 35 planned.

The clean-clone CI run of the model's commit (``bash .ci/run``, the README's results table) took 6,189 s of wall time
and 323 CPU-minutes on this 8-core machine. The sign-off command started the 64-sample sine only after the
staircase and the model runs, so its single run of about 50 CPU-minutes set the wall time; the offset-unit fault's
15 model runs took another 10 minutes. On a 2-core machine this run would take well over CI's two hours, so the
budget is missed (signoff/pending, cpu_budget).

The steps bench
---------------

The steps bench (a staircase from +0.49 V and ten full-scale levels of alternating sign on the whole converter,
768 ns, 30.7 simulated cycles) runs eight times in the sign-off: three corners and five mismatch samples at ss_cold.
In the clean-clone CI run of the README's results table each run took 925 to 1,207 s of wall time, about
150 CPU-minutes in all. That run took 4,456 s of wall time and 410 CPU-minutes on this 8-core machine
(the planted-fault runs of an earlier CI run ran beside its first 16 minutes). The sign-off started
the 64-sample sine 28 minutes in, after the staircase, residue and model runs and beside the steps bench; it ran 2,420 s, and the
offset-unit fault's 15 model runs came after it, so these two set the wall time. A second clean-clone CI run, of
the commit after it (the capacitors' nets sorted too; the same figures), ran alone on the machine: 3,205 s of wall
time and 290 CPU-minutes, the adc sign-off 2,699 s for its rows and 481 s for the fault. So the same work cost about
40 % more CPU time beside other runs, and the budgets should be read from runs alone. The 200 CPU-minute budget is
missed by more than before (signoff/pending, cpu_budget).
