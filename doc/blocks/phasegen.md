# phasegen: phase generator

`.subckt phasegen vdd vss ck zc zcp p1 p1b p1e p2 pre stbb p2d zen xd`. Schematic `xschem/phasegen.sch`, netlist
`netlist/phasegen.spice`, bench `benches/blocks/phasegen_tb.sp`. 50 MOSFETs (sg13_lv), four rppd resistors and
four cap_cmim capacitors. There is one in each stage (stages 1 and 3 on ck, stage 2 on ckb) and one for the flash
(on ckb, zc tied low, zcp on stage 3's xd). Stage 1 has zcp tied low.

## What it does
The cell is open-loop static logic. The only feedback is the cross-coupling of the crossing latch.

Phase 1 (track) runs while ck is high. The sampling phase p1e falls at the earlier of two events: ck falling, or
the previous stage's crossing flag zcp rising plus a fixed delay Dz (0.75 ns at tt). In the second case the next
stage samples a held residue a fixed time after its crossing, so the hold does not grow as the clock slows. zcp
stays high until the previous stage's preset starts, which is after this stage's clock edge, so p1e stays low
until the next phase 1. p1 and its complement p1b follow p1e by about 0.14 ns (tt). p2 rises once ck is low and
p1 has fallen, and falls 0.41 to 0.84 ns after ck rises, once the next stage has sampled. stbb (the comparators'
strobe, active low) falls about 0.1 ns after p2 rises.

p2d enables the DAC switches. It rises with the first preset unit, 0.95 ns after p2 at tt and 1.3 ns at ss_cold,
when the comparators have decided, and falls about 0.1 ns after p2. Until it rises the DAC's plates float, so the
array never sees the previous conversion's code and the detector never fires on it. pre is high through phase 1
and ends 0.6 ns (tt) to 0.85 ns (ss_cold) after p2d, when the DAC has settled and the next stage, which starts
tracking meanwhile, has drawn its charge from this stage's preset outputs.

Three delays come from resistors into MIM capacitors:
- Track end: `ckbd` (ck inverted) rises at once when ck falls, which is the sampling path, and falls through RX into
  CX after ck rises. On that slow edge the p2 NAND, with a strong pull-up, trips first and ends p2. The p1e NOR,
  with a weak series pull-up, trips later, so p1e rises 0.19 ns (ff_hot) to 0.37 ns (ss_cold) after p2 has fallen.
- Dz: `zdb` falls through RZ into CZ after zcp rises and is restored to `zd`, the second input of the p1e NOR.
- Preset: two units follow p2n. Each unit is an inverter that charges its capacitor through a resistor in its PMOS
  leg, followed by a high-trip inverter. The first unit's output (pu) drives p2d through MDAP/MDAN, the second's is
  pre. Both units are slow on the p2-rise edge only. When p2 falls, the NMOS of each unit discharges its capacitor
  directly, so p2d falls 0.13 ns and pre rises 0.32 ns (tt) after p2 falls.

The crossing latch (xd, qb) is a NOR pair. It is reset while pre is high and set when zc is high and pre is low.
zen = NOR(p2n, xd) is p2 with the latch not set. xd is the latch output itself. It drives the next stage's zcp and
the crossing record. The ramp stops on the detector's zc and zcb directly.

We use resistors rather than inverter chains because inverter chains cannot hold the preset across corners.
Short-channel inverters measured 1.5 to 1.8 times the tt delay at ss_cold and 0.70 to 0.77 times at ff_hot, while an
rppd resistor into a MIM capacitor gives 1.21 and 0.81 times by the kit's corner values (sheet resistance and
capacitance each within 10 %, and the resistor's temperature coefficient). The restoring inverter after each rising
RC node trips high, which brings the chain to about 1.4 and 0.8 times.

## Ports
| port | dir | function | bench load |
|---|---|---|---|
| vdd, vss | supply | | |
| ck | in | the stage's clock (ck or ckb from clkbuf); phase 1 while high | |
| zc | in | detector output (high once the summing node has crossed) | |
| zcp | in | the previous stage's xd; tie low in stage 1 | |
| p1e | out | sampling phase: summing-node switches and the comparators' top switches | 40 fF |
| p1, p1b | out | bootstrapped switches and the comparators' input and tap switches | 90 fF each |
| p2 | out | amplify phase: Cf switches, detector and ramp enable | 100 fF |
| p2d | out | DAC enable: the DAC switch logic and the offset units | 100 fF |
| stbb | out | comparator strobe, active low: StrongARM tails and resets | 70 fF |
| pre | out | ramp presets | 20 fF |
| zen | out | detector and ramp enable: p2 and not latched | 15 fF |
| xd | out | crossing latch: the next stage's zcp and the crossing record | 10 fF |

## Key sizes
| devices | size | why |
|---|---|---|
| MXP | 3u | ckbd rises ~50 ps after ck falls. The clock-edge sampling path is MXP and ME1N |
| MXN, RX, CX | 1u, 0.5u x 4.5u (2.3 kohm), 3.6u square (19 fF), with about 28 fF of drawn wiring | p2 ends 0.55 ns after ck rises (tt), 0.26 ns after the next stage has sampled at ff_hot, so the next stage starts tracking early |
| RZ, CZ | 0.5u x 4u (2.1 kohm), 3.6u square (19 fF), with about 27 fF of drawn wiring | Dz after the previous ramp has stopped |
| ME1N, ME2N / ME1P, ME2P | 4u / 1.5u in series | p1e falls fast into its gates and about 70 fF of stage wiring; the weak pull-up orders p1e after p2 |
| MAP/MAN, MDP/MDN | 4u / 4u, 14u / 10u | p1 falls 0.14 ns after p1e (tt) and rises 0.5 ns after p2 falls, into 90 fF of gates and about 140 fF of stage wiring |
| MGP/MGN | 2u / 1u | p2 starts after p1 falls, 0.18 ns later at ff_hot |
| MN1P / MN1N, MN2N | 4u / 4u in series | the p2 NAND trips high on the slow ckbd edge, ahead of p1e, and pulls p2n down fast |
| MPP/MPN | 12u / 8u | 100 fF of gates and about 200 fF of stage wiring |
| MMP/MMN, MSP/MSN | 3u / 2u, 4u / 3u | stbb 0.12 ns after p2 (tt), 70 fF |
| MU1P, RU1, CU1 | 4u, 0.5u x 14u (7.3 kohm), 5u square (37 fF) with about 21 fF of drawn wiring | p2d after the comparators' decisions: 0.95 / 1.33 / 0.78 ns after p2 at tt / ss_cold / ff_hot |
| MU1N | 4u | pa reset at once when p2 falls, so p2d falls 0.13 ns after p2 (tt) and the DAC is off before p1 rises |
| MV1P/MV1N | 12u / 2u | high trip, for the corner tracking above, into the p2d driver |
| MDAP/MDAN | 12u / 6u | p2d into the DAC's gate drive and the strap below the array |
| MU2P, RU2, CU2 | 4u, 0.5u x 11u (5.7 kohm), 5u square | pre 0.60 / 0.86 / 0.47 ns after p2d |
| MV2P/MV2N | 6u / 1.5u | pre driver, high trip |
| MQ1P, MQ2P / MB1N | 8u in series / 2u | xd rises 0.18 ns after zc (tt) into about 70 fF of stage wiring |

MB1P/MB2P and MB2N (2u / 1u), MZ2P/MZ2N (2u / 1u) and MZE1P/MZE2P, MZE1N/MZE2N (3u / 1u) are sized for the drawn
wiring.

## Measured
Bench `benches/blocks/phasegen_tb.sp`: the clock buffer and two generators, A on ck and B on ckb with its zcp on A's
xd, each with the loads of the ports table. A's crossing is a bench step passed through a kit and2 gated by zen, as
the detector's output behaves: cycle 1 crosses 3 ns into phase 2, cycle 2 never, cycle 3 11.8 ns in. Runs: the bench
as committed on the schematic, and on the drawn cell (`signoff extract signoff/stage_core.toml phasegen`, the
bench's include pointed at build/extracted/phasegen.spice), with the corner lines changed for ss_cold and ff_hot;
gear, reltol 1e-4, KLU, 10 ps step; every measurement succeeded (failed_measures = 0). Figures in ns unless marked.

| figure | what | schematic tt / ss_cold / ff_hot | drawn tt / ss_cold / ff_hot |
|---|---|---|---|
| sample_delay | ck falls to p1e falls, zcp low | 0.122 / 0.197 / 0.085 | 0.188 / 0.310 / 0.127 |
| dz | zcp rises to p1e falls | 0.268 / 0.447 / 0.189 | 0.753 / 1.269 / 0.525 |
| p1_after_p1e | p1e falls to p1 falls | 0.109 / 0.169 / 0.079 | 0.140 / 0.224 / 0.099 |
| p1b_after_p1 | p1 falls to p1b rises | -0.027 / -0.043 / -0.020 | -0.037 / -0.063 / -0.026 |
| gap_p1_p2 | p1 falls to p2 rises | 0.166 / 0.255 / 0.124 | 0.249 / 0.397 / 0.180 |
| stbb_after_p2 | p2 rises to stbb falls | 0.041 / 0.065 / 0.032 | 0.115 / 0.184 / 0.084 |
| p2d_after_p2 | p2 rises to p2d rises | 0.698 / 0.955 / 0.582 | 0.951 / 1.326 / 0.776 |
| pre_after_p2d | p2d rises to pre falls | 0.371 / 0.529 / 0.292 | 0.602 / 0.858 / 0.472 |
| pre_len | p2 rises to pre falls | 1.069 / 1.484 / 0.874 | 1.553 / 2.183 / 1.248 |
| p2d_fall_after_p2 | p2 falls to p2d falls | 0.088 / 0.143 / 0.058 | 0.128 / 0.212 / 0.082 |
| pre_rise_after_p2 | p2 falls to pre rises | 0.223 / 0.384 / 0.146 | 0.322 / 0.564 / 0.208 |
| phase2_ext | ck rises to p2 falls | 0.367 / 0.547 / 0.280 | 0.548 / 0.835 / 0.414 |
| gap_p2_p1e, gap_p2_p1 | p2 falls to p1e rises, p1 rises | 0.231, 0.418 / 0.356, 0.717 / 0.167, 0.275 | 0.249, 0.495 / 0.372, 0.861 / 0.188, 0.324 |
| next_sample_lead | A's p2 falls minus B's p1e falls, A crossing late or never (at least 0.1) | 0.207 / 0.290 / 0.168 | 0.322 / 0.459 / 0.259 |
| xd_after_zc | zc rises to xd rises | 0.084 / 0.133 / 0.059 | 0.183 / 0.308 / 0.121 |
| early_p2_after_ck | early sample: B's ck falls to B's p2 rises | 0.206 / 0.325 / 0.150 | 0.302 / 0.487 / 0.213 |
| idd_a | supply current of one cell, 40 MS/s, bench loads (uA) | 55.8 / 48.9 / 69.5 | 79.3 / 69.9 / 96.8 |

The drawn cell puts 15 to 40 fF of wiring on each internal node, most of it coupling between neighbouring tracks,
so its sizes are set on the extracted cell and the schematic runs faster. The DAC switches turn off 0.16 ns (tt) to
0.28 ns (ss_cold) after their gate drive falls (dacsw note), so with p2d falling 0.13 to 0.21 ns after p2 they are
off 0.2 ns (tt) and 0.37 ns (ss_cold) before p1 rises.

The preset length is set by RU2, p2d's delay by RU1. The converter's own figures, with the drawn core's loads, are in
the steps bench's timeline (design notes, note 18).

## Cost against the kit-cell generator
The first cut made the phases from kit cells: 146 MOSFETs, plus 24 in its stage's comparators for p1b and stbb,
against 50 here. In the converter the four generators dropped from 584 MOSFETs to 200, and the 21 comparators' p1b
and stbb inverters (84 MOSFETs) went.

## Design failures met
1. p1e rose 0.13 ns before p2 fell (tt). Both are decided on the slow ckbd edge. The p1e NOR's pull-up (3u) was
   stronger than the p2 NAND's (1u), so the NOR tripped first. Fix: the NAND's pull-up stronger than the NOR's
   series pull-up, so the NAND trips higher on the falling edge.
2. The first preset chain tracked the corners badly: 1.48 times tt at ss_cold and 0.76 times at ff_hot. It had two
   RC inverters in a row and small restoring inverters, whose delay on the slow ramps about doubles at ss_cold;
   restoring inverters that trip low made it worse. Fix: each RC inverter is followed by a high-trip inverter.
3. Bench: the early crossing of cycle 1 (3 ns into phase 2) fell inside the preset at ss_cold. A 1 ns crossing pulse
   ended before pre fell, the latch never set and dz was not measured. Fix: the bench's crossing step passes through
   a kit and2 gated by zen, as the detector's output behaves.
4. The drawn cell missed its timing at first (design notes, note 14): 15 to 40 fF of wiring a node against the 10 fF
   assumed. Fix: resized on the extracted cell.
5. The DAC switched with p2, on the comparators' previous decisions, and at ss_cold the detector's pulse from that
   code outlasted a 3.1 ns preset, which itself cost the top of the range its time (design notes, note 18). Fix: p2d
   for the DAC, a preset 0.6 to 0.85 ns after it, and the faster p1, p2, strobe and latch of this cut.

## Notes and open items
- Every rppd resistor prints one "V(i1,c) voltage is greater than specified by vmax" warning from the kit's model.
  A single rppd in a test deck prints it with 0.5 V on a terminal and not with 0.3 V. It is a warning, not an error.
- p1b leads p1 by 26 to 63 ps. Both switch pairs of a comparator bottom plate are then on together for that time,
  which shorts the input to the tap after p1e has fallen. The sampled charge does not change, but the taps and the
  input get a kick.
- A comparator that decides after p2d rises (small overdrive at ss_cold) drives the DAC's old bit until it does. It
  sits near its threshold, where either bit leaves the summing node short of a crossing.
- Not run: mismatch on this bench.
- The drawing's MIM stack above the resistors shorts two MIMs for some resistor lengths (RU1 13u, RX 3.5u, 4u, 5u
  seen, 4.5u and 14u draw clean): layout/phasegen.tcl checks its spacing against the resistor heads only, and LVS
  catches it.
