# zcd: zero-crossing detector

`.subckt zcd vdd vss vxp vxn en ibias zc zcb`. Schematic `xschem/zcd.sch`, netlist `netlist/zcd.spice`,
bench `benches/blocks/zcd_tb.sp`. 17 MOSFETs, one cmim capacitor.

## What it does
A PMOS input pair (M1 on vxp, M2 on vxn, bulks on their common source) with an NMOS current-mirror load (MN1
diode on the vxp side, MN2 output po). po rises when vxp - vxn rises. A second stage MN3/MP3 is a scaled copy of
the mirror device and a quarter of the tail, so it trips where po balances and tracks the mirror over corners;
it drives the output inverter MI2P/MI2N, whose output is zc (high when vxp - vxn has risen through zero).
Bias: the 20 uA sunk out of ibias flows through the diode MB (1/20 of the tail MT); CB (0.6 pF) holds the tail
gate. en gates the tail through a source switch MS (MBS, a 1/20 replica of MS, sits in series with MB so the
mirror ratio holds). Opening the source keeps the tail gate steady, so the detector is ready ~0.4 ns after en.
While en is low: no current from the supply except the 20 uA bias branch, po held low (MR), s2 held high
(MPU), so **zc is low** ("not crossed"). After the crossing, when zen falls, zc returns low (the downstream latch
must hold the crossing).

## Key sizes
| device | size | why |
|---|---|---|
| M1, M2 | 32u/0.13u, 16 fingers, separate instances | gm ~2 mS at ~175 uA, short L for speed; PMOS for the 0.35 V input CM |
| MT / MB | 40u/0.26u (20 fingers) / 2u/0.26u | 20:1 mirror, wide for a small VDS,sat (headroom at ss_cold) |
| MS / MBS | 40u / 2u, L 0.13u | ~6 mV drop; replica keeps the 20:1 ratio |
| MN1, MN2 | 4u/0.26u, 2 fingers | small to keep the mirror pole and po capacitance low |
| MP3 / MN3 | 10u/0.26u / 3.2u/0.26u | second stage at ~90 uA, s2 at the inverter trip when po balances |
| MI2P/MI2N | 4u / 2u | drives the ramp's 20u P stop switch (about 35 fF) and the crossing latch |

## The ramp's stop path
The ramp stops straight from the detector: zcb (the threshold stage's output, s2 in the first cut) opens the ramp's
N-side stop switch and zc, one inverter later, the P-side one. The crossing latch in the phase generator still sets
on zc and takes the detector and the ramp's enable switches off a few gate delays later. MI2 was widened to drive
the P stop switch. A 20 fF capacitor (CPO) on the first-stage output once narrowed the noise bandwidth for the noise
row. The drawn block puts about 37 fF of wiring on po itself, so CPO went: it had slowed the extracted detector to
over 1 ns at tt in the whole converter. The noise bench on the extracted blocks then gives a noise bandwidth of
875 / 724 / 475 MHz at ff_hot / tt / ss_cold (105 C). The figures below are from the first cut on the schematic,
without CPO and with zc loaded by kit gates.

## Bench
Each summing node has 0.43 pF to vcm (0.35 V through 20 ohm) and 125 fF to a 100 ohm ramp source that plays the
stage output (0.6 V while sampling, preset to 0 / VDD at p2, then +-0.16 V/ns). A kit NMOS switch driven by a kit
inverter samples the nodes on vcm and opens at 1.0 ns; en (from a kit inverter) rises at 1.3 ns, the ramp starts at
2.4 ns, en falls at 7.3 ns. The differential node voltage starts at -0.27 V and rises at ~72 mV/ns. zc drives
sg13g2_nor3_1 and sg13g2_nor2_1 inputs and a 5 fF wire-load estimate. A second detector with swapped inputs (its
own copy of the networks) is already "crossed" at enable and measures recovery; a third copy of the networks
without any detector gives the ideal crossing. A separate, always-enabled instance with inputs on 0.35 V sources
gives gm, tail current and the `.noise` figures. Figures are `name = value` lines in run.log.

- `delay`: from vxp - vxn crossing zero (node voltages, kickback included) to zc at VDD/2.
- `delay_ideal`: from the crossing of the detector-free copy; the difference is the detector's kickback
  (~80 ps, about 6 mV of differential shift at the crossing, a fixed offset).
- `charge_per_cycle`: supply charge of the detector under test over one 25 ns cycle, en high 6 ns, including the
  20 uA bias branch (0.5 pC of it).

## Measured (gear, reltol 1e-4; tt also at reltol 1e-3: same delay and recovery)
| figure | tt | ss_cold | ff_hot | tt, CM 0.25 V | tt, CM 0.45 V |
|---|---|---|---|---|---|
| delay from node crossing (ns) | 0.299 | 0.473 | 0.197 | 0.247 | 0.341 |
| delay from ideal crossing (ns) | 0.379 | 0.559 | 0.259 | 0.337 | 0.414 |
| recovery, en to zc (ns) | 0.390 | 0.582 | 0.317 | 0.398 | 0.388 |
| gm per input device (mS) | 2.13 | 1.84 | 1.98 | 2.05 | 2.08 |
| tail current (uA) | 351 | 253 | 385 | 363 | 328 |
| first-stage gain | 8.7 | 9.8 | 5.9 | 5.4 | 10.4 |
| supply charge per cycle (pC) | 3.47 | 2.76 | 3.87 | 3.53 | 3.34 |
| input noise at 100 MHz (nV/rtHz) | 5.84 | 5.94 | 7.01 | 6.28 | 5.80 |
| input noise, 1 MHz..1.25 GHz (uV rms) | 202 | 206 | 243 | 217 | 200 |
| zc peak before the crossing (mV) | 2.9 | 3.7 | 3.0 | 2.9 | 2.9 |

Runs: tt from `benches/blocks/zcd_tb.sp` in build/run/zcd; the other columns from copies of that deck with the
corner lines (mos/cap/res library, VDD, temperature) or vcm changed, in build/run/zcd_fin_ss, zcd_fin_ff,
zcd_fin_tt25, zcd_fin_tt45. The CM column moves the sampled level, so the crossing CM is 0.26 / 0.46 V
(0.36 V nominal).

Offset against common mode (tt): the delay changes by 0.47 ps per mV of CM, i.e. about 0.033 mV of differential
offset per mV of CM. Mismatch offset was not simulated.

## Design failures met
1. Tail at 281 uA instead of 400: the tail switch drop and channel-length modulation acted on MT only. Fix: the
   replica switch MBS in series with MB (365 uA), then a wider MS.
2. 0.55 ns delay at tt with a plain threshold inverter after po: the inverter tripped near 0.7 V, well above where
   po balances (0.59 V), and po slows as it nears the top. A low-trip inverter made the delay negative, a large
   offset that would drift over corners. Fix: the second stage MN3/MP3, matched to the mirror; MN3 sized so s2 sits
   at the output inverter's trip when po balances (0.30 ns).
3. At ss_cold the tail ran in triode (switch drop 46 mV, tail VDS 0.09 V). A wider MS helped (0.47 ns); the tail is
   still at 253 uA there.

## Weak points and open items
- gm per input is under 2 mS at ss_cold (1.84) and ff_hot (1.98); noise at ff_hot is 243 uV rms over
  1 MHz..1.25 GHz, over the 220 uV line. More tail current (wider MT, or 25:1) would fix both and cost power.
- Supply charge 3.47 pC per cycle at tt is ~0.17 mW per detector at 40 MS/s, over the 0.1 mW per detector in the
  power budget.
- At ss_cold with the sampled CM at 0.45 V the tail drops to 157 uA and the delay rises to 0.66 ns (0.73 ns from
  the ideal crossing), over the 0.6 ns line (run build/run/zcd_Z_ss45, same sizing): a PMOS pair with a tail at
  1.08 V runs out of headroom above ~0.4 V CM.
- zc returns low when en falls after the crossing; the crossing latch in phasegen must hold it.
- Not run: mismatch, the over-range case with en rising late, reltol 1e-3 at ss_cold and ff_hot.

## Layout
layout/zcd.tcl draws the block in three rows from the bottom: the N mirror, second stage and enable inverter (vss),
the tail, its switch and the bias (vdd well), and the input pair in its own well tied to cs. The pair is sixteen
two-finger pieces in the order ABBA ABBA ABBA ABBA (A is XM1 on vxp, B is XM2 on vxn), which LVS merges back into
one device a side. XCB sits below the rows and out past their left edge, so far that the block's bounding box is
centred on the pair (62.9 x 61.7 um).

Extracted wiring capacitance (Magic, capacitance only, `signoff extract signoff/stage_core.toml zcd` on the final
drawing, 1 um track pitch):

| Net | Total |
|---|---|
| vxp / vxn | 9.8 / 9.0 fF |
| po | 36.7 fF |
| dm | 32.8 fF |
| cs | 49.7 fF |
| zc / zcb | 14.2 / 24.9 fF |

The 0.8 fF difference between vxp and vxn comes from the shared gate channel. The vxp track lies above the vxn
track, so each vxp gate stub crosses it, and the vxn and vxp spines sit at the right edge, off the block's axis.

Failures met in the layout: the kit generator's rule breaks (M1.b on the gate pads of multi-finger devices, M2.b
on the 0.5u devices' gate vias), mended for every block in lay::devdef (design note 11), and a via1 drawn 0.19 um
square that vanished from the GDS, because Magic needs the 0.2 um contact area (it is drawn 0.2 um).
