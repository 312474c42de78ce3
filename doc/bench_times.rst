Bench times
===========

Wall time of each bench run, one ngspice thread per run, measured on this project's 8-core machine from the run
folders' file times (deck written to log closed) while eight runs shared the machine. Runs: ``signoff sim
signoff/adc.toml BENCH --corner tt`` on 2026-12-19, schematics, ngspice 45, gear integration, reltol 1e-3 for the
converter benches and 1e-4 for the block benches.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated
     - wall time
     - per simulated cycle (25 ns)
     - minutes set in the configuration
   * - staircase (whole converter, ~2,400 MOSFETs, alignment logic in Icarus)
     - 605 ns, 24.2 cycles
     - 1,622 .. 1,668 s (tt and five mismatch samples)
     - 67 .. 69 s
     - 45
   * - residue (stages 1 and 2, ~1,400 MOSFETs, no logic)
     - 705 ns, 28.2 cycles
     - 545 s
     - 19 s
     - 45
   * - cases (whole converter; ``make cases``, not a sign-off bench)
     - 405 ns, 16.2 cycles
     - 1,077 s
     - 66 s
     - (none)
   * - noise (.noise and .ac on the detector and the array)
     - (frequency analyses)
     - under 1 s
     -
     - 5
   * - startup (bootstrapped switch and its array)
     - 255 ns
     - 10 s
     -
     - 10

The staircase is the long pole: one run of it takes about 27 minutes, so the sign-off run's eight staircase runs
(three corners and five mismatch samples) fill the machine's eight cores for about half an hour. The 64-sample sine
(about 72 cycles) would take about 80 minutes on one thread at this rate; it is run by ``make sine64``, not in CI,
until the model half of its row exists. The CI wall time of the full sign-off run is in the note of each landing.
