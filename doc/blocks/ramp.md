# ramp: duty-cycled current ramp and rail presets

`.subckt ramp vdd vss outp outn ibias pre zen zc zcb` (xschem/ramp.sch, netlist/ramp.spice), 27 MOSFETs, no
capacitors, no loop. Bench: benches/blocks/ramp_tb.sp, which runs the whole stage_core on its next stage's input.

## How it works
Each output has one current source: a PMOS main device MPO with a plain cascode MPC on outp, an NMOS main device MNO
with a plain cascode MNC on outn, 180 uA each in the drawn cut (140 uA on the schematic before it). Two series
switches sit between the main device and its cascode:

| signal | switch (P / N side) | role |
|---|---|---|
| zen | MPE (through the zenb inverter) / MNE | on from the start of phase 2 until the crossing latch sets |
| zc / zcb | MPS / MNS | the fast stop, straight from the detector: zcb is its threshold stage, zc one inverter later |
| pre | MPRE / MPREP | presets outp to vss and outn to vdd, through phase 1 and the first 1.55 ns (tt) to 2.2 ns (ss_cold) of phase 2 |

The current therefore flows only in phase 2, from its start to the crossing. For the first 1.55 ns (tt) to 2.2 ns
(ss_cold) of phase 2 (the preset window, while the comparators decide and the DAC settles) it runs into the outputs
and the preset devices sink it near the rails, which is the ramp's own starting voltage. The next stage starts
tracking in that window, and its boot capacitor, isolated well and top plates draw up to 1 mA from the outputs for
about a nanosecond; the preset devices are sized to hold the outputs through it (design notes, note 18). The gate
lines take the turn-on kick in that window and are settled when pre falls, so at tt and ff_hot every ramp starts
from the same state whatever the clock rate or the previous crossing time. At ss_cold the ramp that follows an early
crossing runs slower: the same +0.49 V input takes 7.6 to 8.4 ns from the preset's end to the detector, depending on
the previous conversion (steps bench, note 18). At the crossing zc and zcb open the stop switches; the latch then
drops zen, and when the detector is disabled zc returns low, but by then the enable switch beside the cascode has
already isolated the output. With the clock stopped, only the bias branches draw current.

Bias comes from the 20 uA sink on ibias. MPR is the P reference; MPX copies it into the N reference MNR, MPY into
the N cascode bias stack and MNX out of the P cascode bias stack. Each reference has a replica of its output
cascode (MPRC, MNRC, MPXC) so the reference and the main device sit at the same drain voltage and the 6:1 ratio holds
at every corner. The cascode gates come from a diode at the cascode's current density over a triode device (MPB1 over
MPB2, MNB1 over MNB2), which sets the main device about 0.2 V (P) and 0.15 V (N) from its rail and tracks its
saturation voltage over corners. No gate line carries a decoupling capacitor: each recovers from a switching kick with
its diode's time constant (about 0.4 ns), which is what makes the start of every ramp identical.

## Sizes and why
The reasons are also beside each device in the schematic.

| device | size | why |
|---|---|---|
| MPR, MPX, MPY | 6.6u/0.2u | 20 uA each; L 0.2u keeps the P gate line near 0.4 ns |
| MPO | 59.4u/0.2u, 9 fingers | 9:1, 180 uA for the drawn core: the next stage's bottom-plate wiring slows the ramp by about a quarter (7:1, 140 uA, on the schematic; 6:1 left 1.24 ns of crossing margin at ss_cold, failure 8) |
| MPC, MPRC, MPXC, MPB1 | 40u/0.13u, and 6.6u/0.13u at 1/6 the current | about 0.1 V saturation voltage at the top of the span |
| MNR, MNX / MNO | 4u/0.4u / 34.47u/0.4u, 9 fingers | L 0.4u for output resistance; 8.6:1 so In matches Ip at tt |
| MNC, MNRC, MNB1 | 24u/0.25u, 4u/0.25u | plain cascode, L 0.25u |
| MPB2 / MNB2 | 1.8u/0.3u / 0.7u/0.3u | triode devices that set the main devices' drain voltages |
| MNXS | 0.15u/4u, gate on vdd | about 1 uA start-up leak, see failure 5 |
| MPS, MPE / MNS, MNE | 20u / 10u, L 0.13u | about 10 mV drop at 140 uA, 13 mV at 180 uA |
| MPRE / MPREP | 16u / 40u | hold the outputs near the rails while the next stage starts tracking and draws its charge from them; at 8u / 20u outn dipped 160 mV at ss_cold and took about 1 ns to recover |
| MPIP / MPIN | 8u / 4u | preb for the wider MPREP |

## Measured
benches/blocks/ramp_tb.sp runs the whole stage_core with the DAC code fixed at D = 0 (t1..t3 set) on its next stage's
input network (bootstrapped switches, array and six comparator inputs, sampling a fixed delay after the crossing).
It converts seven levels whose final residues span -0.45 .. +0.45 V, then the top level once at 5 MS/s (a 200 ns
period), once after the clock has been held for 500 ns, and once more at 40 MS/s. Figures:
- overshoot_pp_mv: spread over the seven levels of the output's move from the summing-node crossing to the next
  stage's sampling instant; this is what reaches the residue.
- rate_spread_pct: spread of the output slope at the crossing (ngspice deriv, which reports "ft_polyfit failed" on
  some points, so this figure is rough).
- rate_40, rate_5, rate_idle: mean rate from -0.6 to +0.1 V differential in the three top-level conversions, and
  rate_5_pct, rate_idle_pct their change against rate_40.

| figure | tt (build/int/rampfin_tt) | ss_cold (build/int/rampfin_ss) | ff_hot (build/int/rampfin_ff) |
|---|---|---|---|
| overshoot spread over the span, mV | 4.1 | 19.6 | 3.9 |
| slope spread at the crossing, % | 3.4 | 20.3 | 2.5 |
| rate over the span at 40 MS/s, V/ns | 0.2854 | 0.2470 | 0.3300 |
| rate at 5 MS/s against 40 MS/s, % | +0.016 | +0.032 | 0.000 |
| rate after a 500 ns idle clock against 40 MS/s, % | +0.016 | +0.39 | 0.000 |
| the conversion after that, against 40 MS/s, % | +0.029 | +0.94 | +0.005 |

At 120 uA (6:1) the same bench gave 3.0 / 13.3 / 4.6 mV of overshoot spread (runs build/int/ramp_tt2, ramp_ss,
ramp_ff); the ramp then ran at 140 uA for the crossing margin at ss_cold (failure 8), and runs at 180 uA on the
drawn core (design note 14). The bench figures in this note are from the 140 uA schematic cell.

The decision between a single ramp and the coarse/fine transfer was first made on a prototype bench (the stage on
its next stage's array with plain capacitors for the comparator inputs, sampled 1 ns after the crossing): 2.6 mV of
overshoot spread at ss_cold (run build/ramp/k3_ss), under the 4 mV line, so the single ramp stayed. On the stage's
own bench with the real comparator inputs the spread at ss_cold is 13.3 mV at 120 uA and 19.6 mV at 140 uA, over
that line. Two causes are known:
right after the preset releases the ramp runs up to twice its rate for about 1 ns at ss_cold, so the lowest levels
cross while it settles; and the output keeps moving by a few mV while the detector and the latch switch off around
the sampling instant. Sharpening the preset release in the ramp (pre through two more inverters) took it to 9.8 mV
but moved the 5 MS/s and idle rates by 1 % (run build/int/pres_ss), and a doubled Dz did not help (run
build/int/dz_ss); neither is kept. The coarse/fine transfer of the architecture is the next step; it is not built,
and the residue row stays open (signoff/pending).

The droop printed by the bench (droop_5msps_mv, about -315 mV) is not the held residue's: after the next stage has
sampled, its bootstrapped switch discharges the previous output when its phase 1 ends (bootsw note, open items). The
residue bench's droop_mv (the held residue's change over the 0.3 ns before stage 2 samples) is the figure for G3.

## Design failures met
Runs of prototype netlists in build/ramp (transients of a stage on its next stage's input, seven levels at three
corners; DC sweeps of the output current).

1. The cascode gates first came from weak diodes without decoupling (5 uA): at each stop the P cascode gate line
   dropped 86 mV and recovered over several ns, so it still drifted 10 mV during the next ramp and the rate fell 6 %
   across the span (run a). Fix: 20 uA in the cascode bias stacks, and the stacks described above.
2. With those biases the main devices ran in triode (xn at 0.1 V): In fell below Ip, the output common mode rose to
   0.69 V and the top levels left the cascode's range (runs b, c). Fix: the replica stacks MPB1/MPB2 and MNB1/MNB2.
3. With the stop switch beside the cascode, the detector's return to zc low after the crossing turned the stop switch
   on again, its channel charge pulled the cascode source 0.1 V down, and the cascode then conducted back from the
   output: 17 mV droop at the top level (run c). Fix: the stop switch beside the main device and the enable switch
   beside the cascode (runs e and later: no droop after the stop).
4. The mirror ratio moved with the corner (rate 0.21 / 0.28 / 0.36 V/ns at ss_cold / tt / ff_hot) because the
   reference diode ran at 0.55 V drain voltage against 0.2 V at the main device. Fix: the replica cascodes in the
   references (run g).
5. With the cascoded references the bias could rest at zero current at power-up (vbpc at vdd holds MPXC off, so vbn
   and then MNX stay off): at ss_cold the first conversions after power-up did not cross (run g). Fix: MNXS.
6. At 150 uA the rate fell 10 % across the span at ss_cold, where the main device and cascode run out of headroom
   (run g). Fix: 120 uA (run h).
7. The N sink first had L 0.2u / 0.13u: its current moved 8 % between outn 1.05 V and 0.35 V in a DC sweep (dc), most
   of the ramp's rate change. Fix: L 0.4u / 0.25u, 3 % (dck), with wider P devices for a lower saturation voltage
   (run k).

## Earlier cuts
The first three cuts are in this note's history. The first switched the cascode gates per cycle and drifted 9 % /
21 % in rate; the second (prototypes only) tried source switching and steering; the third kept regulated cascodes
and static currents steered to a dump node (3.5 % / 1.9 % rate spread at tt, 2.39 % residue error at ss_cold, static
power). This fourth cut is the first with current only while ramping and no loop.

## Failure met in the converter
8. At 120 uA the converter's staircase at ss_cold crossed only 1.24 ns before the phase ended (sign-off run on the
   working tree, row crossing_margin at least 1.5 ns): the ramp's load grew with the wider comparator input gates and
   the preset lasts 3.15 ns there. Fix: 140 uA (7:1), 2.09 ns at ss_cold (run build/int/st7_ss), at the price of a
   larger overshoot and its spread (the table above is from the 140 uA cell).

## Layout
layout/ramp.tcl draws four rows: the vbn mirror, the other N devices, the other P devices and the ibias mirror.
Both mirrors are unit pieces of one finger with dummies tied to the rail (LVS drops them). The N row is
D O O O R O O O X O O O D and the P row is D O O O Y O R O X O D O O O D, where O is MNO or MPO, R is MNR or MPR, X
is MNX or MPX and Y is MPY. In the N row the output units' centroid is at the row's centre, with R and X either side
of it; in the P row it lies 0.1 unit off the centre, because Y has no partner.
MNO's units are 3.83u each (34.47u in nine units). The block
is about 49 x 85 um. Extracted wiring capacitance (`signoff extract signoff/stage_core.toml ramp` on the final
drawing) is 38.2 fF on outp and 37.8 fF on outn, most of the rise from the wider preset devices, and 26.4 / 31.6 /
25.9 fF on the bias nodes vbn, vbpc and vbnc.

MNXS (0.15u / 4u) came out of the kit's generator with an S/D metal1 under the minimum area and a gate pad 0.15 um
from it (M1.d, M1.b). lay::devdef draws it with a half-length gate pad and more metal1 on its S/D contacts (design
note 11).
