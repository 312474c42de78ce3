# phasegen: phase generator

`.subckt phasegen vdd vss ck zc zcp p1 p1b p1e p2 pre stbb ren zen xd`. Schematic `xschem/phasegen.sch`, netlist
`netlist/phasegen.spice`, bench `benches/blocks/phasegen_tb.sp`. 54 MOSFETs (sg13_lv), four rppd resistors and
four cap_cmim capacitors. There is one in each stage (stages 1 and 3 on ck, stage 2 on ckb) and one for the flash
(on ckb, zc tied low, zcp on stage 3's xd). Stage 1 has zcp tied low.

## What it does
The cell is open-loop static logic. The only feedback is the cross-coupling of the crossing latch.

Phase 1 (track) runs while ck is high. The sampling phase p1e falls at the earlier of two events: ck falling, or
the previous stage's crossing flag zcp rising plus a fixed delay Dz (0.8 ns at tt). In the second case the next
stage samples a held residue a fixed time after its crossing, so the hold does not grow as the clock slows. zcp
stays high until the previous stage's preset starts, which is after this stage's clock edge, so p1e stays low
until the next phase 1. p1 and its complement p1b follow p1e by about 0.1 ns. p2 rises once ck is low and p1 has
fallen (with a gap of at least 0.2 ns), and falls 0.54 to 1.0 ns after ck rises, so the next stage has sampled
before the amplify phase ends. stbb (the comparators' strobe, active low) falls about 0.1 ns after p2 rises. pre
is high through phase 1 and 2.3 ns (tt) into phase 2.

Three delays come from resistors into MIM capacitors:
- Track end: `ckbd` (ck inverted) rises at once when ck falls, which is the sampling path, and falls through RX into
  CX after ck rises. On that slow edge the p2 NAND, with a strong pull-up, trips first and ends p2. The p1e NOR,
  with a weak series pull-up, trips later, so p1e rises 0.15 ns (ff_hot) to 0.29 ns (ss_cold) after p2 has fallen.
- Dz: `zdb` falls through RZ into CZ after zcp rises and is restored to `zd`, the second input of the p1e NOR.
- Preset: two units follow p2n. Each unit is an inverter that charges its capacitor through a resistor in its PMOS
  leg, followed by a plain inverter. Both units are slow on the p2-rise edge only. When p2 falls, the NMOS of each
  unit discharges its capacitor directly, so pre rises 0.29 ns (tt) after p2 falls.

The crossing latch (xd, qb) is a NOR pair. It is reset while pre is high and set when zc is high and pre is low.
ren = NOR(pre, xd, zc) is one gate from zc, so it is the ramp's fast stop. zen = NOR(p2n, xd) is p2 with the
latch not set. xd is the latch output itself. It drives the next stage's zcp and the crossing record.

We use resistors rather than inverter chains because inverter chains cannot hold the preset. The old preset
lengths, set by long-channel kit delay cells, are 1.35 times the tt length at ss_cold and 0.88 times at ff_hot.
Short-channel inverters measured 1.5 to 1.8 times and 0.70 to 0.77 times (build/hA/char), and 2.3 ns from fast
inverters would take about 85 of them. An rppd resistor into a MIM capacitor gives 1.21 and 0.81 times by the
kit's corner values (sheet resistance and capacitance each within 10 %, and the resistor's temperature
coefficient). The
restoring inverter after each rising RC node trips high (3u / 0.5u, 6u / 1.5u). At ss_cold the higher PMOS
threshold makes it trip earlier on the ramp, and at ff_hot later. This brings the chain to 1.36 and 0.84 times
(build/hA/prech).

## Ports
| port | dir | function | bench load |
|---|---|---|---|
| vdd, vss | supply | | |
| ck | in | the stage's clock (ck or ckb from clkbuf); phase 1 while high | |
| zc | in | detector output (high once the summing node has crossed) | |
| zcp | in | the previous stage's xd; tie low in stage 1 | |
| p1e | out | sampling phase: summing-node switches and the comparators' top switches | 40 fF |
| p1, p1b | out | bootstrapped switches and the comparators' input and tap switches | 90 fF each |
| p2 | out | amplify phase: DAC switch logic and Cf switches | 100 fF |
| stbb | out | comparator strobe, active low: StrongARM tails and resets | 70 fF |
| pre | out | ramp presets | 20 fF |
| ren | out | ramp enable: not pre, not crossed, not latched | 15 fF |
| zen | out | detector enable: p2 and not latched | 15 fF |
| xd | out | crossing latch: the next stage's zcp and the crossing record | 10 fF |

## Key sizes
| devices | size | why |
|---|---|---|
| MXP | 3u | ckbd rises ~50 ps after ck falls. The clock-edge sampling path is MXP and ME1N |
| RX, CX | 0.5u x 7u (3.6 kohm), 3.6u square (19 fF), with about 28 fF of drawn wiring | p2 ends after ck rises, at least 0.35 ns at ff_hot |
| RZ, CZ | 0.5u x 4u (2.1 kohm), 3.6u square (19 fF), with about 27 fF of drawn wiring | Dz after the previous ramp has stopped |
| ME1N, ME2N / ME1P, ME2P | 4u / 1.5u in series | p1e falls fast into its gates and about 70 fF of stage wiring; the weak pull-up orders p1e after p2 |
| MN1P | 2u | the p2 NAND trips high on the slow ckbd edge |
| MBP/MBN, MDP/MDN, MPP/MPN | 6u / 4u, 10u / 6u, 12u / 8u | 90 to 100 fF of gates, and about 140 fF (p1) and 200 fF (p2) of stage wiring |
| MAP/MAN | 1.5u / 1u | p1 follows p1e by 0.14 ns; p1b, driven from p1e beside it, leads p1 by 57 ps |
| MGP/MGN | 1.5u / 0.8u | p2 starts after p1 falls, against the drawn wiring on p1off |
| MMP/MMN, MSP/MSN | 1.5u / 1u, 4u / 3u | stbb about 0.2 ns after p2 (tt), 70 fF |
| MU1P, MU2P | 4u | on resistance small against RU1 and RU2 |
| RU1, RU2 | 0.5u x 22u (11.4 kohm) | with CU1, CU2 (5u square, 37 fF) and about 21 fF of drawn wiring, about 1.1 ns a unit at tt |
| MV1P/MV1N, MV2P/MV2N | 3u / 0.5u, 6u / 1.5u | trip high on the rising RC node, for the corner tracking above |
| MR3N | 1u | ren falls 63 ps after zc rises (tt) |
| MQ1P, MQ2P | 4u in series | xd rises soon after zc into its gates and about 70 fF of stage wiring |

MB1P/MB2P and MB1N/MB2N (2u / 1u), MZ2P/MZ2N (2u / 1u) and MZE1P/MZE2P, MZE1N/MZE2N (3u / 1u) were widened with the
rest for the drawn wiring.

The preset length is set by the number of units or by the length of RU1 and RU2. In the chain deck (build/hA/prech,
p2n driven from a source), two units take 2.41 ns from p2n at tt
and one unit 1.25 ns (1.32 times at ss_cold, 0.85 times at ff_hot, case one42), so each unit is about 1.17 ns.
In the cell, pre_len is about 0.09 ns shorter than the chain delay, because p2n falls before p2 rises.

## Drawn
The drawn cell (layout/phasegen.tcl) puts 15 to 40 fF of wiring on each internal node, most of it coupling between
neighbouring tracks, where the schematic had assumed about 10 fF. The first drawn core missed its crossing deadline
(design note 14), and its block bench on the extracted cell gave a preset of 3.88 ns, Dz 2.12 ns and a p1 to p2 gap
of 0.77 ns at tt. The cell was then sized for its own wiring: the RC resistors shortened, CZ halved and the drivers
above widened. The bench on the extracted cell of the final drawing (`signoff extract signoff/stage_core.toml
phasegen`, the bench's phasegen include pointed at build/extracted/phasegen.spice; ss_cold as a copy with the corner
lines changed; ns):

| figure | tt | ss_cold |
|---|---|---|
| dz | 0.784 | 1.333 |
| gap_p1_p2 | 0.336 | 0.543 |
| stbb_after_p2 | 0.197 | 0.316 |
| pre_len | 2.143 | 3.055 |
| phase2_ext | 0.835 | 1.322 |
| next_sample_lead | 0.621 | 0.969 |

## Measured on the schematic, before the drawn cut
These figures are from the sizes before the layout (RX 18 um, RZ 26 um, CZ 37 fF, RU 42 um, the narrower drivers),
on the schematic. Runs: `benches/blocks/phasegen_tb.sp` as committed (tt, build/hA/phasegen_tt) and copies with the
corner lines
changed (build/hA/phasegen_ss_cold, build/hA/phasegen_ff_hot). Schematic netlist, gear, reltol 1e-4, KLU, 10 ps
step. Every measurement succeeded at each corner (failed_measures = 0). `signoff sim signoff/adc.toml phasegen
--corner tt` gives the same edges (build/signoff/adc.sim.phasegen). Figures are in ns unless marked.

| figure | what | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| sample_delay | ck falls to p1e falls, zcp low | 0.118 | 0.191 | 0.082 |
| dz | zcp rises to p1e falls | 0.790 | 1.224 | 0.574 |
| p1_after_p1e | p1e falls to p1 falls | 0.140 | 0.217 | 0.103 |
| p1b_after_p1 | p1 falls to p1b rises | -0.057 | -0.087 | -0.043 |
| gap_p1_p2 | p1 falls to p2 rises (at least 0.15) | 0.283 | 0.450 | 0.204 |
| stbb_after_p2 | p2 rises to stbb falls | 0.117 | 0.186 | 0.083 |
| stbb_rise_after_p2 | p2 falls to stbb rises | 0.102 | 0.161 | 0.072 |
| pre_len | p2 rises to pre falls (old: 2.27, 3.07, 2.0) | 2.325 | 3.149 | 1.961 |
| pre_rise_after_p2 | p2 falls to pre rises | 0.290 | 0.524 | 0.184 |
| phase2_ext | ck rises to p2 falls (at least 0.35 at ff_hot) | 0.695 | 1.005 | 0.544 |
| gap_p2_p1e, gap_p2_p1, gap_p2_p1b | p2 falls to p1e rises, p1 rises, p1b falls | 0.189, 0.469, 0.386 | 0.294, 0.790, 0.659 | 0.151, 0.330, 0.270 |
| next_sample_lead | A's p2 falls minus B's p1e falls, A crossing late or never (at least 0.1) | 0.539 | 0.755 | 0.435 |
| ren_stop | zc rises to ren falls | 0.063 | 0.100 | 0.047 |
| early_p2_after_ck | early sample: B's ck falls to B's p2 rises | 0.229 | 0.360 | 0.167 |
| p1e_early_peak | early sample: B's p1e until its next phase 1 (V) | 0.006 | 0.004 | 0.010 |
| idd_a | supply current of one cell, 40 MS/s, bench loads (uA) | 40.4 | 35.1 | 51.9 |

pre is within 2.6 % of the old lengths at every corner (+2.4 %, +2.6 %, -2.0 %). Edges at tt (10-90 %): p1e falls
in 87 ps on the clock and 140 ps on the Dz path, p1 in 109 ps, p1b 129 ps, p2 152 ps and stbb 130 ps. pre falls
in 0.50 ns, which is a slow edge from its high-trip driver, and rises in 0.10 ns.

The bench's cycles: in cycle 1, A crosses 3 ns into its phase 2, which is inside the preset at ss_cold, so the
latch sets as pre falls. In cycle 2, A never crosses. In cycle 3, A crosses 11.8 ns in, too late for Dz to beat
B's clock edge. next_sample_lead is the smaller of cycles 2 and 3.

At 5 MS/s (build/hA/slow_tt, tt, 200 ns clock, nodes powered up from zero with a 1 ns supply ramp), Dz is 0.79 ns.
B's p1e stays below 1 mV for the 69 ns until its clock edge. Both cells run correct phases from the first clock
edge after power-up.

## Cost against the kit-cell generator
| | MOSFETs a cell | bench run (tt, 10 ps step) | 50 ps step, as in the converter benches | supply current of one cell (tt) |
|---|---|---|---|---|
| kit-cell generator | 146, plus 24 in its stage's comparators for p1b and stbb | 108 s, 11,362 points (build/hA/oldw_tt) | 64.0 s, 5,941 points (build/hA/oldw50_tt) | 47.7 uA, with the comparators' inverters |
| this cell | 54 | 35 to 38 s, 10,700 points (build/hA/phasegen_tt, fin_tt) | 19.3 s, 4,322 points (build/hA/new50_tt) | 40.4 uA |

The old cell was run in this bench through a wrapper that adds the comparators' own p1b and stbb inverters, lumped,
and has no xd, so its dz measurement fails. The two 50 ps runs ran at the same time on the shared machine. The
committed bench of the old cell (5 ps step, 75 ns, no KLU) took 118 s and 135 s on two runs (build/hA/old_tt,
old_tt2). In the converter, the four generators drop from 584 MOSFETs to 216. The 21 comparators' p1b and stbb
inverters (84 MOSFETs) can also go.

## Design failures met
1. p1e rose 0.13 ns before p2 fell (tt). Both are decided on the slow ckbd edge. The p1e NOR's pull-up (3u) was
   stronger than the p2 NAND's (1u), so the NOR tripped first. Fix: NAND pull-up 2u and NOR series pull-up 1.5u,
   so the NAND trips higher on the falling edge. The gap is now 0.15 ns at ff_hot.
2. The first preset chain tracked the corners badly: 1.48 times tt at ss_cold and 0.76 times at ff_hot (3.51 and
   1.81 ns). It had two RC inverters in a row and small restoring inverters. The restoring inverters, switching on
   slow ramps, added gate-like delay that about doubles at ss_cold. Restoring inverters that trip low (strong
   NMOS) made it worse (1.48 and 0.70), because their threshold follows the NMOS threshold. Fix: each RC inverter
   is followed by a high-trip inverter, which brought the ratios to 1.35 and 0.84.
3. Bench: the early crossing of cycle 1 (3 ns into phase 2) fell inside the 3.1 ns preset at ss_cold. A 1 ns
   crossing pulse ended before pre fell, the latch never set and dz was not measured. Fix: the bench's crossing
   step passes through a kit and2 gated by zen, as the detector's output behaves. It stays high until the latch
   has turned zen off.

## Notes and open items
- Every rppd resistor prints one "V(i1,c) voltage is greater than specified by vmax" warning from the kit's model.
  A single rppd in a test deck prints it with 0.5 V on a terminal and not with 0.3 V. It is a warning, not an error.
- p1b leads p1 by 57 ps (tt). Both switch pairs of a comparator bottom plate are then on together for that time,
  which shorts the input to the tap after p1e has fallen. The sampled charge does not change, but the taps and the
  input get a kick. The old cell had the opposite order, because each comparator made p1b from p1.
- Not run: mismatch, and the new ports inside the stage and the converter. stage_core, stage, adc_core and the
  comparator still use the old ports.

## Open
- ren (the NOR of pre, zc and the latch) no longer drives anything: the ramp now stops on the detector's zc and zcb
  directly and starts on zen. Its six devices and the port stay until the next change of the cell's ports.
