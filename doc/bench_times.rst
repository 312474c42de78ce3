Bench times
===========

Wall time of each bench run, one ngspice thread per run, read from the run folders' file times (deck written to
log closed), with eight runs sharing this project's 8-core machine. Runs: the full sign-off run of the commit
"Startup bench: 24 track phases" on a clean clone (``bash .ci/run``, 2026-12-19), schematics, ngspice 45, gear
integration, reltol 1e-3 for the converter benches and 1e-4 for the others; the cases row is from ``make cases``
on the commit before the preset change.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated
     - wall time per run
     - per simulated cycle (25 ns)
     - time-out in the configuration
   * - staircase (whole converter, ~2,400 MOSFETs, alignment logic in Icarus)
     - 605 ns, 24.2 cycles
     - 2,265 .. 2,370 s (tt, ss_cold, ff_hot and five mismatch samples)
     - 94 .. 98 s
     - 60 minutes
   * - residue (stages 1 and 2, ~1,400 MOSFETs, no logic)
     - 705 ns, 28.2 cycles
     - see the CI record of the landing (about 11 minutes)
     - about 23 s
     - 45 minutes
   * - cases (whole converter; ``make cases``, not a sign-off bench)
     - 405 ns, 16.2 cycles
     - 1,077 s
     - 66 s
     - (none)
   * - noise (.noise and .ac on the detector and the array)
     - (frequency analyses)
     - about 1 s
     -
     - 5 minutes
   * - startup (bootstrapped switch and its array)
     - 605 ns
     - under a minute
     -
     - 10 minutes

The same staircase took 1,547 .. 1,623 s per run in the run before the preset was lengthened (the first sign-off
run, same machine and load); the longer preset made each run about 45 % slower, a cause not traced yet.

The staircase is the long pole: the sign-off run's eight staircase runs (three corners, five mismatch samples) fill
the eight cores for about 40 minutes, and the whole CI run took the wall time given in the note of its landing. On a
2-core machine the same runs would take about four times as long, past CI's two hours: the bench's cost has to come
down (fewer devices in the DAC switch logic and the flash's phase generator, or a shorter warm-up) before the
project moves to a smaller machine. The 64-sample sine (about 72 cycles) would take about two hours on one thread at
this rate; it is run by ``make sine64``, not in CI, until the model half of its row exists, and it has not been run
to its end yet.
