# ramp: current ramp and rail presets

**Status: third cut. The schematic, netlist and bench are the third cut. It ramps, stops and holds at every corner
and meets the Ip/In line (within 2.9 %), but misses the 1 % rate-spread line in the transient (tt: 3.5 % outp,
1.9 % outn), although the DC output-resistance check is under 1 % at every corner. Its ramp currents are static
and its supply charge per cycle is 4.3x the first cut's.**

`.subckt ramp vdd vss outp outn ibias ren pre`. Schematic `xschem/ramp.sch`, netlist `netlist/ramp.spice`,
bench `benches/blocks/ramp_tb.sp`. 52 MOSFETs, 5 cmim capacitors (2.3 pF in all), no resistors.

## What it does
The ramp currents are **static**: the main devices MPO (P, 120 uA onto outp) and MNO (N, 120 uA from outn) never
switch off, and the supply carries them all the time. Each main device feeds two equal cascodes through two steering
switches right at its drain: the output cascode (drain on outp/outn) and a dump cascode (drain on the shared dump
node dmp). Both cascodes of a side share one gate, driven by a booster that holds the main drain (xo, yo) at the
reference's drain level (regulated, gain-boosted cascode on both sides), so the main drain and the cascode gate stay
put when the current is steered, and the output resistance is high enough for the span.

- Steering: hold = NOR(pre, ren), s = not hold. While pre or ren is high the current runs to the outputs
  (during pre the preset devices sink it and hold the outputs ~10 mV off the rails); in the hold (both low, after
  the crossing) it runs into dmp. The P current flows into dmp and the N current out of it, so in the hold the two
  sides share one 120 uA path from VDD to VSS; the self-biased pair DHP/DHN holds dmp near VDD/2 and takes only the
  P/N difference.
- Stop: when ren falls, SPA/SNA open (the fast stop); the output cascode gates go from the booster to the rail
  through GPP/GPU and GNP/GNU, and CPA/CNA park the cascode sources on the rails, so the cut-off cascode cannot leak
  into the held output.
- Bias: ibias is the P reference diode node (the 20 uA sink pulls through MPRC into MPR); the reference cascodes are
  regulated by small copies of the output boosters (same current density per unit, so xo = xr and yo = yr at every
  corner). MPC/MPCC copy 20 uA into the N reference MNR/MNRC. MPB/MNB make vbb for the P-booster sinks from the P
  side alone, so the P side cannot sit in a zero-current state waiting for the N side.
- Booster: a follower shifts the sensed drain by one VGS (NMOS for xo, PMOS with bulk on source for yo) into a
  common-source gain device with a current-source load; the level difference VSG - VGS sets the main drains at
  VDD - 0.14 V (P) and 0.15 V (N) at tt.
- Presets as before: MPRE pulls outp to VSS, MPREP outn to VDD while pre is high.

## Key sizes
| device | size | why |
|---|---|---|
| MPR, MPC / MPO | 10u/0.5u / 60u/0.5u (12 fingers) | 6:1; W/L 20..120 keeps VSDsat ~0.1 V at 0.14 V VSD |
| MNR / MNO | 5u/0.5u / 30u/0.5u (6 fingers) | 6:1 |
| MPRC, MPCC / MPOC, MPDC | 8u/0.3u / 48u/0.3u each | wide: ~0.1 V VSD at the top of the span at ss_cold |
| MNRC / MNOC, MNDC | 4u/0.3u / 24u/0.3u each | as the P side |
| SPA, SPD / SNA, SND | 8u / 4u, L 0.13u | ~40 mV / 25 mV drop; wider switches slowed the stop (failure 8) |
| P booster unit (BFR, BIR, BBR, BLR) | 2u/0.5u, 1u/1u, 2u/1u, 1u/1u, ~2 uA | sets VDD - xr ~0.14 V; output booster = 12 units (24 uA) |
| N booster unit (NFR, NIR, NBR, NLR) | 2u/0.5u, 2u/1u, 0.5u/5u, 2u/1u, ~2 uA | sets yr ~0.15 V; output booster = 6 units (12 uA) |
| GPP/GPU, GNP/GNU | 2u each | output cascode gate to booster / rail |
| LP1, LP2 / LN1, LN2; LIP / LIN | 4u / 1u; 4u / 2u | hold must rise fast when ren falls (failure 9) |
| DHP, DHN | 0.5u/4u | few uA, holds dmp at 0.44 V (tt) |
| MPRE / MPREP | 8u / 20u, L 0.13u | as the first cut |
| CDP, CDN / CGP, CGR, CGNO | 1 pF each / 0.1 pF each | mirror gates; dominant poles of the reference boosters and the N output booster |

Booster units are scaled by fingers (ng), never by width: a width-scaled copy has another threshold (failure 5).

## Bench
ibias is a 20 uA sink with 1 Mohm and 1 pF beside it; pre and ren come from kit inverters driven with 100 ps
edges; each output carries 0.76 pF to ground (0.83 pF run as well). Timing as the phase generator gives it: pre high
through phase 1 and the first 1.1 ns of phase 2 (0..13.6 ns), ren 13.65..20.1 ns, then an 11.5 ns hold (pre and
ren low, a crossing early in phase 2 holds about that long), pre again from 31.6 ns. Span: outp from VDD/2 - 0.35 V to
0.85 V (tt), 0.82 V (ss_cold), 0.94 V (ff_hot), outn its mirror about VDD/2. Figures: mean rate over the span;
local rate over 40 mV windows at seven levels across the span; spread = (max - min local rate) / mean rate;
Ip = In = C x rate (C = the bench's 0.76 pF alone, so the figures read ~8 % under the DC currents: the ramp's own
drain capacitance, ~70 fF per side, rides on the outputs); turn-off = output move in the 1 ns after ren falls through
VDD/2, divided by the rate; droop = move from 1 ns to 11 ns after that; preset = time from pre rising to 30 mV of the
rail from the held level; supply current in phase 1, in the hold, and while ramping; charge per 25 ns cycle.

## Measured (gear, reltol 1e-4)
| figure | tt | tt, 0.83 pF | tt, reltol 1e-3 | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Ip / In (uA, C x rate) | 114.7 / 112.2 | 115.4 / 113.5 | 114.7 / 112.2 | 112.1 / 109.0 | 115.4 / 117.5 |
| Ip - In (% of mean) | +2.2 | +1.7 | +2.2 | +2.9 | -1.8 |
| mean rate outp / outn (V/ns) | 0.151 / 0.148 | 0.139 / 0.137 | 0.151 / 0.148 | 0.148 / 0.143 | 0.152 / 0.155 |
| local rate spread over the span, outp (%) | 3.5 | 3.3 | 3.5 | 11.7 | 3.3 |
| local rate spread over the span, outn (%) | 1.9 | 1.5 | 1.9 | 5.1 | 3.6 |
| turn-off outp / outn (ps) | 324 / 177 | 320 / 179 | 324 / 177 | 396 / 239 | 296 / 141 |
| droop over 10 ns outp / outn (mV) | 0.003 / -0.024 | 0.002 / -0.026 | 0.002 / -0.024 | 0.10 / 0.00 | 0.03 / -2.26 |
| preset from the held level to 30 mV, outp / outn (ns) | 0.46 / 0.48 | 0.47 / 0.49 | 0.46 / 0.48 | 0.68 / 0.72 | 0.38 / 0.36 |
| rail offset while pre holds, outp / outn (mV) | 9.8 / 12.7 | 9.8 / 12.7 | 9.8 / 12.7 | 11.7 / 16.6 | 10.5 / 10.1 |
| supply current, phase 1 / hold / ramping (uA) | 421 / 296 / 289 | 421 / 296 / 290 | same | 406 / 283 / 274 | 435 / 307 / 300 |
| supply charge per 25 ns cycle (pC) | 9.17 | 9.17 | 9.17 | 8.80 | 9.49 |

Local rates (1e8 V/s, lowest level first), tt: outp 1.519 1.522 1.518 1.512 1.506 1.497 1.470, outn 1.498 1.480
1.472 1.471 1.474 1.475 1.469. ss_cold: outp 1.496 1.499 1.497 1.491 1.482 1.458 1.326, outn 1.478 1.450 1.433
1.426 1.426 1.425 1.404. ff_hot: outp 1.530 1.532 1.527 1.521 1.514 1.505 1.483, outn 1.569 1.559 1.552 1.546 1.540
1.533 1.513.

Runs: tt from `benches/blocks/ramp_tb.sp` in build/run/ramp3; the other columns from copies of that deck with the
corner lines, vhi, the load or reltol changed (build/run/ramp3_decks_*.sp), run in build/run/ramp3_tt83,
ramp3_tt_rt3, ramp3_ss, ramp3_ff. Every measurement in these runs succeeded.

DC check (ren held high, pre low, output forced; build/run/ramp3_dc, decks dc_tt/ss/ff.sp on the same netlist):
current change over the span outp 0.25..0.85 V / outn 0.95..0.35 V at tt: 0.18 % / 0.15 % (Ip 123.5 uA, In 125.0 uA);
ss_cold over 0.25..0.82 / 0.83..0.26 V: 0.73 % / 0.24 % (122.0 / 123.0 uA); ff_hot over 0.31..0.94 / 1.01..0.38 V:
0.18 % / 0.18 % (124.9 / 127.6 uA). Ip - In from DC: -1.2 %, -0.8 %, -2.1 %.

So the output resistance now meets the line; what is left in the transient is dynamic:
- outp falls steadily across the span at tt (1.522 to 1.497, 1.7 %, then 1.470 in the top window). With the P
  booster replaced by an ideal instantaneous one (an earlier prototype, run t_I1_tt) the first six windows spread
  0.9 % and the top window fell a further 1.6 %: about half is the booster's tracking lag (xo drifts up ~25 mV during the ramp), the rest the
  PMOS drain-junction capacitance of MPOC on outp, which grows as outp rises, and the approach to the headroom limit
  in the top window.
- outn: the first window (0.95 V, ~1.5 ns after the start) is high by ~1.5 %; the six others are within 0.4 % at tt.
- ss_cold: the top window of outp (0.80..0.84 V) drops 9 %: the P headroom (main 0.13 V + SPA 0.04 V + cascode)
  runs out above ~0.80 V at 1.08 V in the transient, although the DC sweep to 0.82 V moves only 0.73 %.

## Design failures met (third cut)
Prototype runs are hand-written netlists of the same circuit in build/run/ramp3_p (t_* transients with the bench
above, d/ DC sweeps); device-level checks in build/run/ramp3_x.
1. Plain cascodes, even long ones, cannot give < 1 %: the NMOS main devices (halo-implanted) show gds/Id ~1/V at
   0.15 V VDS even at L 1u and W/L 120, and the PSP VDSsat is 0.13..0.19 V, so "VDS >= VDSAT + 50 mV" does not fit in
   the 0.26 V of ss_cold; a 96u/1u N cascode still moved 1.8 % (ramp3_x). Fix: regulated cascodes on both sides,
   the main VDS copied from the reference by identical boosters instead of sized for saturation.
2. A one-stage differential booster (compare xo with xr) cannot work at these levels: its output (the cascode gate)
   sits at about its own input pair's source. Fix: follower level shift plus a common-source gain device.
3. Steering the current at the cascode drains (transmission gates, cascode drain parked on the VDD/2 dump) (t_A):
   at ren rising the drains jump 0.8..0.9 V from the dump to the preset rails, kick the cascode gates through Cgd,
   and the boosters take > 5 ns to recover: rate spread 41 %. Fix (measured reason for leaving the dump-in-pre
   direction): the current runs to the outputs while pre is high, so nothing at the cascodes moves when the ramp
   starts; the preset devices sink it (~10 mV off the rails). Cost: both sides draw 120 uA from the rails through
   all of phase 1 (phase-1 supply 421 uA against 296 uA in the hold).
4. Boosters at ~2 uA were too slow (loop time constant ~3 ns) and the N booster rang with a ~4 ns period once made
   faster (t_C6, t_C12, t_E): rate spreads 6..47 %. Fix: 24 uA in the P output booster, 12 uA in the N one, 0.1 pF
   on the N output booster and on both reference boosters, 1 pF on vbn and on the P mirror gate (the N reference
   loop also rang without it).
5. Output boosters scaled by width (k x a 0.5u device) latched the N side dead (yo = 0): a wide device has a
   different threshold from the narrow unit, so the levels no longer matched. Fix: scale by fingers.
6. Transmission gates at the outputs put ~130 fF of junction capacitance on each output (Ip read 106 uA against 124
   in DC) and that capacitance changes with the level. Fix: steering switches moved under the cascodes (main drain to
   output cascode or dump cascode), so each output sees only one cascode drain and a preset device.
7. With the switches under the cascodes, the charge left on the output cascode's source after the stop leaked into
   the held output through the subthreshold cascode: droop 2.4 mV in 10 ns (t_B2). Fix: the output cascode gate goes
   to the rail in the hold (GPU/GNU), reconnected to the booster when pre rises, in phase 1, far from the ramp.
8. The gate going to the rail then lifted the isolated cascode source above VDD (1.38 V) through Cgs, and it leaked
   again (droop 1.5..24 mV; worse with wider switches) (t_G1, t_J2, t_K*). Fix: CPA/CNA park the sources on the rails in the
   hold; droop 3 uV / 24 uV at tt.
9. The NOR/inverter first drawn at 1u/0.5u rose slowly under the switch gates: turn-off 394 ps on outp, and the
   output cascode gate reached VDD only ~0.9 ns after ren fell (t_J2). Fix: 4u pull-ups
   (turn-off 324 / 177 ps at tt, still slower than the first cut's 153 / 71 ps).

## Weak points and open items
- Rate spread misses 1 %: outp 3.5 % / outn 1.9 % at tt, 11.7 % / 5.1 % at ss_cold, 3.3 % / 3.6 % at ff_hot. Next
  steps, in order: a faster P output booster (or a small feed-forward capacitor from outn's cascode drain to gpo, so
  the gate gets most of its ramp without the booster); less P drain-junction capacitance on outp (narrower MPOC with
  the headroom taken from a wider SPA), or an NMOS junction beside it that falls as the PMOS one rises; more P
  headroom at ss_cold (a lower VDD - xo there: the booster levels are set by VSG - VGS and rise at ss).
- ff_hot droop of outn: 2.26 mV in 10 ns (line 1 mV). Not traced yet; the candidates are the off output cascode with its
  source parked at VSS by CNA and the preset PMOS MPREP.
- Power: the currents are static and run from the rails through the presets in phase 1: 9.2 pC per cycle at tt
  (0.44 mW at 40 MS/s) against 2.1 pC for the first cut, well over the ramps-and-presets budget for three stages.
  Duty-cycling the boosters or the dump path in phase 1 needs a signal that marks phase 1 apart from pre (p2).
- The steering uses NOR(pre, ren): a gap between pre falling and ren rising sends the current to the dump for that
  long; in the bench the gap is ~50 ps and its glitch falls before the span. If the phase generator leaves a wider
  gap, the ramp start shifts.
- 52 MOSFETs, against 20 in the first cut (156 for three stages).
- Not run: mismatch (matched devices are separate instances; booster units use ng fingers inside one instance),
  reltol 1e-3 at ss_cold and ff_hot, start-up from a rising supply, the kick of the Cf flip at the start of phase 2.

## History

### First cut (superseded)
Low-voltage cascoded P source and N sink, 120 uA each, ren switching the cascode gates, 20 MOSFETs, 9.6 pF of
decaps. It ramped, stopped and held at tt but the rate spread was 8.9 % (outp) / 21.5 % (outn), Ip - In +4.6 %, and
the N side ramped at half rate at ss_cold. Its figures were from benches/blocks/ramp_tb.sp at that time (runs
build/run/ramp, ramp_fin_*).

### First cut: design failures
1. N side dead: the N cascode gate was passed by a PMOS gated by renb, with only ~0.45 V of VSG from the
   0.45..0.6 V bias. Fix: NMOS pass gated by ren (still too weak at ss_cold, below).
2. Presets took 0.96 ns to 10 mV. Fix: wider preset devices and pre inverter (0.40 / 0.47 ns at tt).
3. The P cascode gate took ~3 ns to reach its bias after ren rose: the charge of a 48u/0.5u gate had to come out
   of the ibias node, which only the 20 uA sink discharges. Fix: 0.13u cascodes and 1 pF reservoirs on both
   cascode bias lines.
4. The rate then started ~20 % high and fell through the span: the main drains (xo, yo) step by ~0.15 V when the
   cascodes switch, kick vbp and vbn through Cgd, and the lines recover with a time constant (pF decaps x ~10 kohm, tens of ns) much longer than
   the ramp. 3.8 pF decaps on vbp and vbn brought outp to 9 % and outn to 21 %:
   **not fixed**.


### Second cut: what was tried (tt only, never a schematic)
All runs are hand-written prototype netlists beside their decks in build/run/ramp2_p (d_* DC sweeps with ren
held high and the output forced; t_* transients with the first cut's bench timing, ren 2.15..8.6 ns, and the rate
taken over 40 mV windows at seven levels from 0.25 to 0.85 V on outp and its mirror on outn). Nothing here was run
at ss_cold or ff_hot, at reltol 1e-3, or under mismatch.

Facts found on the way:
- pre is high through all of phase 1 as well as the first ~1.1 ns of phase 2 (the phase generator makes pre the
  inverse of p2 AND delayed p2). The block therefore cannot tell the preset of phase 2 from phase 1: a source
  enabled by pre OR ren would run through phase 1. Only ren marks current that flows in phase 2 alone.
- The DC output resistance of a plain cascode is the first limit, before any switching: over 0.25..0.85 V (outp)
  and 0.95..0.35 V (outn) the current moves 3.9 % / 5.0 % with 0.3u main and cascode devices (d_base), and still
  0.73 % (P) / 1.1..2.5 % (N) with 96u P and 40..100u N cascodes and up to 1u long N mains (d_g, d_n1..d_n4).
  The NMOS side is the weak one: at L 0.3u the main sink and the cascode each show gds/Id of about 1/V (op point
  in d_i: N cascode gm 2.1 mS, gds 0.12 mS, intrinsic gain 18; main ro 7 kohm), so Rout is ~200 kohm. The first
  cut's own DC sweep (3.4 % on outp) is the same limit.

Design failures met (cause, fix or status):
1. Source switched by ren (PMOS switch in series with the main device's source, matched always-on switch in the
   reference; no decaps) (t_C). The turn-on kick on the gate lines settles in ~2 ns on vbp but the N cascode gate
   (the top of RN, ~10 kohm) dips 0.2 V and takes ~3 ns; the ramp starts ~0.7 ns after ren. Worse, the stop is
   slow: after ren falls the charge on the main and cascode nodes keeps flowing, outp moves 52 mV in 2 ns.
   Status: a source switch alone cannot stop the ramp; an output-side switch is needed.
2. Source switched by ren plus transmission gates between each cascode and its output, with dump switches parking
   the cascode drains at the preset rail (t_D, long-L N devices). Stop and hold became clean (droop ~5 uV in
   10 ns), but with the long devices the gate lines settle over 4..6 ns (vbn rises 70 mV during the ramp): the
   rate never settles inside the span. Status: not usable; a duty-cycled source needs gate lines with time
   constants of ~0.2 ns, which the 20 uA reference cannot give with devices long enough for the output resistance.
3. Fallback: static main devices, current steered by the transmission gate to the output during ren and by the
   dump switch to the preset rail otherwise (t_S2, then t_X*, t_Y*). The ramp starts at once and stops within
   80 ps (outp) / -26 ps (outn), droop ~7 uV in 10 ns, no decaps. But the rate still wanders 6.8 % (outp) and
   5.3 % (outn) over the span (t_Y2), with Ip/In -3.3 % (109.0 / 112.6 uA), and the supply carries 292 uA
   statically (6.85 pC per 25 ns cycle against 2.11 for the first cut). Causes found: the cascode gate-drain
   overlap couples the output swing (0.9 V) into the cascode gate lines; the P cascode gate is the ibias node,
   tied to vbp through RP, so its 15 mV drift moves vbp and with it the main current; the N cascode gate (top of
   RN) is a ~10 kohm node and drifted 55 mV. Cross-coupled 20 fF caps (P cascode gate to outn's cascode drain and
   N cascode gate to outp's) took outn from 10.7 % to 7.0 %; 1 pF on the N cascode gate line and 0.5 pF on vbn to 5.3 %.
   Status: not fixed; it fails the rate line and costs 3x the charge, so it did not replace the first cut.

Directions that follow from these runs:
- Give the cascode gates their own low-impedance bias (a replica-biased follower or a wide diode stack running
  the static bias current), not the ibias node and not the top of a resistor, so the output swing and the
  switching cannot move vbp and vbn.
- Raise the NMOS output resistance without headroom: a regulated (gain-boosted) cascode on the N side at least;
  a plain cascode does not reach 0.5 % over 0.6 V at 0.26 V of headroom in this kit.
- Keep the output-side transmission gates and dump switches: they fixed the stop and the hold in every variant.
- A duty-cycled source needs either a phase-2 signal other than pre (pre covers phase 1) or a ramp start late
  enough after ren for the gate lines to settle; take p2 from the phase generator if the port line may change.
