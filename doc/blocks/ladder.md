# ladder: threshold ladder

`.subckt ladder vrefp vrefn vss tp5 tp4 tp3 tp1 t0 tn1 tn3 tn4 tn5` (xschem/ladder.sch, netlist/ladder.spice).
16 rppd (w = 2u, l = 3.59u: 70 ohm of heads + 260 ohm/sq x 1.79 sq = 500 ohm at typ) from vrefn to vrefp, tapk is
k steps above the middle tap t0, tnk k steps below; nine 2 pF cap_cmim (36.5 um square) on the used taps.
2 um width for matching: the kit's rppd sheet mismatch (1.5 % for 1 um2) gives about 0.6 % per resistor.
The rppd body terminal is tied to vss.

## Measured (benches/blocks/ladder_tb.sp, references through 20 ohm and 1 nH with 10 pF decap)
| figure | tt (build/run/ladder) | ss_cold, res/cap wcs (build/run/ladder_ss_cold) | ff_hot, res/cap bcs (build/run/ladder_ff_hot) |
|---|---|---|---|
| tp5 / tp4 / tp3 / tp1, mV | 755.47 / 724.38 / 693.28 / 631.09 | 755.54 / 724.43 / 693.32 / 631.11 | 755.40 / 724.32 / 693.24 / 631.08 |
| t0, mV | 600.00 | 600.00 | 600.00 |
| tn1 / tn3 / tn4 / tn5, mV | 568.91 / 506.72 / 475.62 / 444.53 | 568.89 / 506.68 / 475.57 / 444.47 | 568.92 / 506.76 / 475.68 / 444.60 |
| static current, uA | 62.3 | 57.2 | 68.1 |
| tp5 dip for 10 fC in 0.1 ns, mV | 4.21 | 3.87 | 4.61 |
| settling after it to 0.39 mV (0.1 LSB) / 0.1 mV, ns | 6.4 / 19.4 | 6.9 / 21.6 | 5.8 / 17.2 |
The taps sit 0.78 mV inside the ideal 0.7562/0.4438 V at tp5/tn5 because the bench references drop 1.25 mV in
their 20 ohm; the step is 31.09 mV. Ratios hold at every corner (equal resistors). No mismatch run.
The middle taps see about 2 kohm and 2 pF (4 ns), so a kick is mostly still there 0.3 ns later when the
comparators strobe; the bdc bench shows 0.7-1.3 mV left at the decision from two cells per tap.

## Design failures
None met in this block.
