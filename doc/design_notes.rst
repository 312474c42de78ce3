Design notes: failures met and their fixes
==========================================

Each design failure met while building the converter, with its cause and fix. Block-level failures are in each
block's note (doc/blocks/); these are the ones met at the levels above and in the benches.

1. Every output code doubled its stage-1 step on alternate levels
-----------------------------------------------------------------

Seen: the first whole-converter staircase at tt gave codes 18, 66, 50, 98, 83, ... against 6, 22, 38, 54, 71: a
constant shift and an extra 32 (one stage-1 step) on every second level, while the comparator bits read from the
same run added up to the right codes (2, 18, 34, 50, 66, 83, 99).

Cause: the digital bridge into the alignment logic had a band between its low and high input thresholds
(0.4 and 0.6 VDD), which XSPICE reads as "unknown". Each clock edge went 0 -> x -> 1, and Verilog counts both
0 -> x and x -> 1 as rising edges, so every register of zc_align clocked twice per edge: the pipeline lost a stage,
the output came one half-cycle early and stage 1's code came from the next sample. Found by replaying the recorded
comparator outputs into the logic with a print at each clock edge: every edge appeared twice, ~20 ps apart.

Fix: one threshold for the bridge (in_low = in_high = VDD/2); the replay then gave 2, 18, 34, 50, 66.

2. A mismatch sample had no operating point
--------------------------------------------

Seen: one of the five staircase mismatch samples at tt stopped at "timestep too small" in the initial operating
point; with a 1 Tohm shunt on every node, source stepping found one after 5.5 minutes.

Cause: the converter holds many bistable and floating nodes (StrongARM latches, SR latches, capacitor-only summing
nodes and bottom plates); a mismatch draw left the Newton iteration without a path.

Fix: the converter benches start from all-zero nodes (uic) with the supply, references and bias ramped up in
1 ns, as at power-up, and warm up before the first level (two cycles since the fourth ramp, see note 6). No
operating point is computed.

3. The crossing waveforms were not written
------------------------------------------

Seen: the staircase's post script found no crossings record; ngspice had stopped at "no such vector
xadc.xs1.xcore.p2".

Cause: a port of stage_core is named in ngspice by the net it joins one level up (xadc.xs1.p2), not inside the
subcircuit.

Fix: the bench saves the phases by their stage-level names.

4. The ramp's rate drifts over the crossing span
------------------------------------------------

Seen: the first ramp (cascode gates switched by ren) drifted 9 % (outp) and 21 % (outn) in rate over the
crossing span against a 1 % budget, and its N side ran at half rate at ss_cold.

Cause, and the cuts tried: the three cuts and their figures are in the ramp's block note. Switching the output
devices per cycle disturbs their high-impedance gate lines, which recover over tens of ns; a plain low-voltage
cascode has too little output resistance at the main devices' 0.1 V of drain headroom.

Fix: the fourth cut, decided on its own bench on the stage's real load, switches its current on at the start of phase
2 (into the presets until the preset ends) and off at the crossing, straight from the detector, with plain cascodes
and no loop. Its overshoot, the figure that matters, varies by a few mV over the span and its rate is the same at 40
MS/s, at 5 MS/s and after an idle clock (the ramp's block note).

5. The staircase missed by 4 LSB at ss_cold
-------------------------------------------

Seen: the first sign-off run's staircase (CI-equivalent run on a clean clone, 2026-12-19) met at tt (0.65 LSB)
and ff_hot (1.01 LSB) but gave 4.09 LSB at ss_cold, with -7 and -8 LSB steps at levels where stage 2's code
changes a lot between samples.

Cause: the preset ended before the new code had reached the DAC. At ss_cold the comparator decides up to 1.07 ns
after its strobe, the DAC switch logic takes 0.5 to 0.7 ns and the plates 0.5 ns more to settle, and the detector
needs 0.6 ns to recover: about 3 ns from the start of phase 2, against a preset of 1.55 ns (three delay cells).
With the previous sample's code still on the array, the detector can read "crossed" when the preset ends, and the
stage then keeps its preset for that sample (review finding R3, case b).

Fix: six delay cells in the phase generator's preset chain: the preset now lasts 2.27 ns at tt, 3.07 ns at
ss_cold and 2.0 ns at ff_hot (phase generator block bench at each corner). The crossing margin pays for it:
4.98 ns at tt and 3.82 ns at ss_cold before the change, about 1 ns and 1.5 ns less after it, still over the 1.5 ns
row.

6. The first conversion after power-up overshot by 28 mV more
-------------------------------------------------------------

Seen: with one warm-up cycle, the ramp bench's second conversion overshot 190 mV against 162 mV in every later one
(prototype run build/ramp/rates).

Cause: the bias lines and the bootstrapped switches have not settled after one cycle from all-zero nodes.

Fix: two warm-up cycles in every converter bench (t0 = 50 ns).

7. Every code came out one sample late
--------------------------------------

Seen: the first staircase of this cut gave codes 9, 7, 23, 39, ... against 5.9, 22.1, 38.3, ...: a constant -14 LSB
and a wrong first code.

Cause: the read-out was moved to 1 ns after the logic's output edge to shorten the bench, but d_cosim puts about
1.08 ns of delay on its outputs, so each read caught the previous sample's code. Found by saving every comparator
bit and the output bits and reading the edges (run build/int/diag2): the output changed 1.08 ns after the clock.

Fix: read 3 ns after the edge.

8. The next stage's comparator inputs made the ramp nonlinear
-------------------------------------------------------------

Seen: on the stage's own bench the overshoot spread over the span was 8.8 mV at tt, against 4.5 mV with plain
capacitors in place of the six comparator inputs of the next stage.

Cause: each comparator samples through a 0.5u/1u transmission gate into 20 fF. Its resistance changes several times
over the output range, so the plates lag the ramp by a level-dependent amount and catch up after the stop, moving
the held output. Replacing the gate by a short gave 2.6 mV; narrower tap gates did not help (runs build/tap/r_*).

Fix: input gates of 2u/4u in the comparator and its dummy input network: 3.0 mV at tt.

9. The next stage's bootstrapped switch discharges the held output
------------------------------------------------------------------

Seen: at 5 MS/s the held output fell by about 0.3 V a few ns after the next stage had sampled it.

Cause: when the next stage's phase 1 ends, its boot capacitor's bottom plate is pulled to vss while the boosted gate
still holds its bottom-plate switch on, which connects the input (this stage's output) to vss. The sample itself is
taken just before, on p1e, so the codes are not affected; the charge is wasted. Measured in the bootstrapped
switch's note (open items), with a trial fix that closes the path but leaves 40 to 85 mV of charge kick.

Status: open (the bootstrapped switch's note).

10. The slow-clock runs stopped at "timestep too small"
-------------------------------------------------------

Seen: the first ``make rates`` runs at 5 MS/s stopped at "timestep too small" in the isolation diode of a
bootstrapped switch's p-well (tt at 756 ns, ff_hot at 43 ns), while the 10 to 40 MS/s runs finished.

Cause: the 5 MS/s decks used a 0.8 ns maximum step to shorten their 1.35 us of simulated time; the other decks use
0.1 ns.

Fix: 0.1 ns in every rates deck.

11. The kit's transistor generator broke three layout rules
-----------------------------------------------------------

Seen: the first drawn blocks failed the kit's DRC on M1.b (neighbouring gate pads of multi-finger devices 0.08 um
apart), on M2.b (the gate's via1 and metal2 too close to the source and drain metal2 on fingers under 0.58 um) and
on M1.d (source and drain metal1 under the minimum area on fingers of 0.3 um or less). Each block first mended them
its own way.

Cause: Magic's sg13g2 MOS generator with its default options.

Fix: one place, lay::devdef in layout/draw.tcl: the gates of several fingers are joined (conn_gates), a narrow
device's gate via is drawn 0.15 um higher and 0.21 um clear of the source and drain metal2 in a wrapper cell, and a
finger of 0.3 um or less gets a shorter gate pad and more metal1. Every block uses it.

12. A second GDS write dropped the resistors' implant
------------------------------------------------------

Seen: the phase generator passed DRC alone, but stage_core failed EXTB.c (EXTBlock 0.2 um from pSD) at its four rppd
resistors, and our own extraction of stage_core found no rppd at all.

Cause: each block's GDS was written before stage_core's, in the same Magic session. A cell written a second time in
one session comes out with other implants: the rppd cell's pSD over the resistor body was left off (a lone rppd cell
written twice in a row shows it too). Its body then had no implant, so neither the kit's DRC nor Magic's extraction
saw a resistor.

Fix: Magic writes one GDS a run (stage_core, with every block in it) and layout/split.py cuts each block out of it.
markers.py adds its layers inside the cell that draws the device, so every level sees them.

13. Magic split the isolated p-well into one net a device
---------------------------------------------------------

Seen: Magic's extraction of the bootstrapped switch gave each device in the isolated p-well a body net of its own,
and signoff's LVS and extraction stop at the kit's isolbox (its LVS: "neither a defined subcircuit nor a device of
the kit"; its extraction: "Magic can't extract the isolbox").

Cause: Magic extracts hierarchically, and the p-well over the deep n-well joins the device cells' bodies only when
they are in one cell; Magic has no isolbox device, and signoff's netlist reader has no isolbox either.

Fix: ``make layout`` extracts bootsw and stage_core itself, flattened (layout/extract.tcl), so that the well is one
net, and layout/extracted.py adds one isolbox a drawn ring and gives the nets the schematic's names. signoff takes
that netlist as the cells' ``extracted`` and matches it with the schematic in its pex check. The LVS of the two cells
stays a 'tool:' row in signoff/pending, and netgen on the same netlist (tests/test_layout.py) stands in for it.

14. The drawn core missed its crossing deadline
-----------------------------------------------

Seen: the first core bench on the extracted core (``signoff sim signoff/stage_core.toml core --corner tt``) gave a
residue error of 43.6 %: level 2 crossed at 125.8 ns, after the clock edge at 125 ns.

Cause: the phase generator's wiring. Its small devices (0.3 to 2 um) had been sized for about 10 fF a node, and the
drawn block put 20 to 55 fF on each internal node, three quarters of it coupling between neighbouring tracks at
0.5 um pitch. Its block bench on the extracted block at tt: preset 3.88 ns instead of 2.32 ns, Dz 2.12 ns instead of
0.79 ns, p1 to p2 gap 0.77 ns instead of 0.28 ns.

Fix, in steps: the tracks and spines of every block at 1 um pitch (about 25 % less on each node); the phase
generator sized for its drawn wiring (the RC delays' resistors shortened, CZ halved, its drivers of p1, p2, xd, qb,
zen, zd and stb widened; its block note has the figures); the core's spines on the side nearer their pins; the
detector's CPO removed, since the drawn po already carries more than CPO added; and the ramp at 180 uA (nine units)
instead of 140 uA, because the next stage's bottom plates now carry 40 to 60 fF of wiring each, a quarter more load
on the ramp. The faster ramp into the slower detector overshot by about 0.27 V, which put the staircase's codes 10
LSB high and its top code into saturation, so the offset unit went from 0.14 to 0.26 Cf. In the CI run of the
README's results table the staircase then met at every corner (0.70 / 1.60 / 0.55 LSB) and the crossing margin
was 1.47 / -0.46 / 2.70 ns.

Status: open. Before the last two steps, at ss_cold, the drawn core crossed about 5 ns later than the same
schematic (hand decks of the core bench, level 1): p2 started 0.8 ns later, the preset was 1.3 ns longer than the
pre-compensated schematic's, the ramp to the crossing took 1.3 ns longer, the detector 0.7 ns and the crossing
latch 0.3 ns longer, and Dz was 1 ns longer. The faster ramp also raised the residue error (core bench 0.53 / 0.93
/ 0.60 %). The cure is a
more compact drawing: the detector's first-stage nodes (po, dm and cs carry 33 to 50 fF each), the bottom-plate
lines and the phase generator's nodes. The misses are in signoff/pending.

15. A block's drawing came back from an earlier run
---------------------------------------------------

Seen: a block drawn twice in one session was shorted net to net in one case and had every device twice in another.

Cause: Magic loaded the block's .mag that an earlier run had left in the layout folder, and the script drew on top.
Saving a cell with ``save PATH`` also renamed it to the path, so later reads went to the file.

Fix: lay::block deletes the block's .mag before it starts, and lay::keep sets the cell's file path apart and saves
it under its own name.

16. The 64-sample sine drove the converter far past full scale
--------------------------------------------------------------

Seen: while the model was given the same 64 samples as the transistor deck of the model-agreement row, the deck's
sine turned out to be 0.45 V a side, 0.9 V differential peak, against a full scale of 0.5 V differential peak. Its
comment called that -0.9 dBFS.

Cause: the amplitude was written per side as the differential one. The deck had never been run to its end (about an
hour on one thread), so no SNDR showed it.

Fix: 0.225 V a side (0.45 V differential peak, -0.9 dBFS), and the model takes its amplitude, phase and sample
instants from the same numbers. The transistor run then gave 48.09 dB at tt, against 48.72 dB for an ideal 8-bit
quantizer on the same samples.

17. The model's ramp table did not reach the lowest crossings
------------------------------------------------------------

Seen: the ramp block run's first table started at -0.5 V differential output, but with the drawn core's overshoot
of about 0.25 V and the offset unit's 0.19 V shift, in-range residues cross down to about -0.69 V, where the model
could only hold the first point's rate.

Cause: the table was planned for the schematic's overshoot of about 0.1 V.

Fix: the table runs from -0.9 V (the top conversion passes every level from its preset up), and t0 is taken at
-0.9 V.

18. At ss_cold the DAC drove the previous code, and the top of the range ran out of time
-----------------------------------------------------------------------------------------

Seen: the steps bench (a staircase from +0.49 V down, then full-scale levels of alternating sign), on the drawn core
as it stood, at ss_cold under its five mismatch samples: in 10 to 19 phases a run the detector output was still
high when the preset ended, the staircase missed by up to 2.44 LSB and the full-scale steps by 5.2 to 7.8 LSB
(-0.30 V right after +0.49 V converted to 40, ideal 50.7). Stage 1's crossing latch for +0.49 V came 0.64 ns after
the clock edge that ends its phase 2, so stage 2 sampled a ramping output. The nominal ss_cold run stopped at
"timestep too small" in a bootstrapped switch's isolation diode at 427 ns.

Cause: the DAC switched with p2, while every comparator still held the previous conversion's decision until its
new one resolved 1 to 1.8 ns later. After a high code and a low one the summing node went far positive and the
detector fired; at ss_cold its pulse outlasted the 3.3 ns preset. That preset was itself the lost time at the end of
phase 2, and it could not simply be cut: the next stage starts tracking during it, and its boot capacitor, its
isolated well and its top plates draw charge from this stage's rail-preset outputs for about a nanosecond (up to
1 mA on outn). A preset that ends before that charge has flowed starts the ramp fast and unevenly, and the lowest
residues, which cross about 1 ns after the preset, overshoot.

Fix, in the phase generator and two switches of the core:

- The DAC switches on p2d, which rises when the first preset unit does (0.95 ns after p2 at tt, 1.3 ns at
  ss_cold) and falls with p2. Before p2d the plates float and Cf alone drives the summing nodes away from a
  crossing, so the detector never sees the previous code. A comparator that has not decided by p2d is one near
  its threshold, where either bit leaves the summing node short of a crossing.
- The preset ends about 0.6 ns (tt) to 0.85 ns (ss_cold) after p2d: 1.55 / 2.18 / 1.25 ns after p2 at tt / ss_cold
  / ff_hot in the phase generator's bench, against 2.14 / 3.06 / 1.71.
- The next stage tracks earlier (p2 ends 0.55 ns after its clock edge at tt, p1 rises 0.5 ns after p2 falls), the
  preset switches are twice as wide and the summing-node switches three times (12u), so the next stage's charge
  has flowed before the ramp starts.
- p1 falls, p2 and the strobe rise, and the crossing latch sets faster (wider drivers), and the unused ren gate is
  gone.

On the steps bench at ss_cold the stage-1 timeline for the latest crossing (+0.49 V right after -0.4475 V) is now
1.36 ns from the clock edge to p2 (1.74 before), a 2.56 ns preset (3.30), 8.44 ns of ramp at 0.169 V/ns and 0.40 ns
from zc to the latch (0.60), so its latch comes 0.25 ns after the phase end while the ramp has stopped 0.15 ns
before it. The staircase's own top level latches 0.55 ns before the phase end (0.46 ns after it before the change). No phase holds a stale detector output at any corner, and the staircase
from +0.49 V holds (1.56 LSB at ss_cold).

Open: the full-scale steps still miss at ss_cold (3.44 LSB). -0.49 V right after +0.49 V puts stage 1's residue
at -0.46 V, which crosses about 1 ns after the preset, while the next stage's charge is still leaving the outputs
and they accelerate; its residue lands about 40 mV high. The attempts, each on the steps bench at ss_cold
(working-tree runs of ``signoff sim`` with the change named, times in the converter): the preset ending 0.57 ns
after p2d, 6.8 LSB, with the next stage's charge still flowing into the ramp; 0.77 ns after p2d, 5.7 LSB; 0.99 ns
after p2d, 4.7 LSB, at the price of 0.4 ns of crossing time; summing-node switches at 12u, 4.2 LSB; faster p1,
p2, strobe and latch, 5.1 LSB (the ramp starts earlier, so more of the next stage's charge is left); preset
switches twice as wide, 4.1 LSB; with those, the preset 0.86 ns after p2d in the phase generator's bench, 3.4 LSB
(kept), and 0.91 ns, 2.9 LSB, where the latest latch comes 0.46 ns after the phase end. The row stays in
signoff/pending; the levers left are a next stage that draws its charge sooner (its track start, its boot
capacitor's bottom-plate switch, its well) and the ramp's start itself (its note).

19. A 1 ns power-up stopped the residue run at ff_hot
-----------------------------------------------------

Seen: in a clean-clone CI run of the commit that dropped the pending row of the staircase from +0.49 V under
mismatch, the residue bench at ff_hot stopped at 0.91 ns, "timestep too small" in the isolated-well diode of stage
1's bootstrapped switch (xs1.xcore.xiso0), so the row had no ff_hot figure. The CI run before it, on a tree with
the same circuit, had run the same deck to the end.

Cause: the decks ramped every source from zero in 1 ns, and near the top of that ramp the diode's step hit
ngspice's least timestep. Whether it did turned on the order of the wiring capacitors in the drawn core's
extraction, which Magic writes differently from run to run: of five orders of the same netlist, run to 3 ns by
hand, four stopped at 0.91 ns and one ran on.

Fix: the converter, residue and core decks ramp their sources over 3 ns (all five orders ran past 10 ns that way,
and over 5 ns too), and the own extraction writes the capacitors sorted by their nets and value, so two runs of
``make layout`` give the same netlist.
