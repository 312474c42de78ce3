# singlerampadc

An 8-bit, 40 MS/s zero-crossing-based pipelined ADC hard macro for IHP SG13G2 (sg13_lv devices, one 1.2 V rail,
1.08 to 1.32 V, 0 to 105 C). It digitizes core-rail droop and current-sense signals on a processor or accelerator
die. In each stage the opamp of a classic pipeline is replaced by a zero-crossing detector and a current ramp: the
output is preset to the rails, a current source ramps it, and the detector stops the ramp when the summing node
crosses zero. There is no feedback loop to stabilize. The design carries the zero-crossing-based pipeline of
"Zero-Crossing Detector Based Reconfigurable Analog System" (Lajevardi, Chandrakasan and Lee, IEEE A-SSCC 2010)
from 65 nm, 1 V to SG13G2 at 1.2 V. What changed from it, and why:

- 8 bits from three identical 2.5-bit stages (six comparators, gain 4, +-1/8 full-scale redundancy) and a 2-bit
  flash, where the published converter used five 2.6-bit stages for 10 bits.
- The reconfigurable feedback capacitors, their switches and the source-follower buffer served only the filter
  configurations and are dropped: this macro is an ADC alone.
- The asymmetric output swing with its reference offset is kept: an offset capacitor (0.26 Cf) shifts each residue
  by the nominal ramp overshoot, and the output is preset to the rails and ramped up from -VDD.
- Stage 3 drives a dummy stage input so that all three stages see the same load, ramp rate and overshoot.
- The ramp draws current only in phase 2, from its start to the crossing, and the detector stops it directly, with
  plain cascodes and no loop. Each stage's successor samples a fixed delay (about 0.8 ns) after the crossing rather
  than at the clock edge, so the held residue does not droop longer as the clock slows.

A datasheet is not written yet (signoff/pending).

Full scale is 1.0 Vpp differential (vrefp - vrefn = 0.85 - 0.35 V), so 1 LSB is 3.9 mV.

## Block diagram

```
 vinp/vinn --> STAGE 1 --> STAGE 2 --> STAGE 3 --> FLASH (3 comparators) + dummy stage input
  (50 ohm)     phases on    phases on   phases on   phases on ckb; each stage samples a fixed delay after the
               ck           ckb         ck          previous crossing (xd) or at its own clock edge
                 t1[6]        t2[6]       t3[6]    f[3]   |
                   \___________|___________|________/     v
 clk --> clkbuf --> ck, ckb                zc_align (alignment, redundancy correction) --> dout[7:0]
 vrefp, vrefn, vcm --> 10 pF on-chip decoupling each; ladder (16 x 500 ohm) --> comparator thresholds
 ibias (20 uA) --> bias mirrors --> each stage's ramp and detector

 STAGE = stage_core [phasegen, bootsw x2, topsw, capdac, dacsw, cfsw x2, zcd, ramp] + 6 x bdc
 stage_core is drawn (layout/, make layout) and every stage simulates its extracted netlist
 dummy stage input = bootsw x2, topsw, capdac, 3 x bdcin; about 100 pF of MIM decoupling on the supply
```

Each stage is a flip-around MDAC with gain 4, 2.5 bits (six comparators, +-1/8 full-scale redundancy):
residue = 4 vin - D Vref - (Coff/Cf) 1 V, D = (comparator bits set) - 3. The offset unit Coff absorbs the nominal
ramp overshoot (the asymmetric output swing of the published design). The output code is
clamp(128 + 32 D1 + 8 D2 + 2 D3 + F - 2, 0, 255), three cycles after the sample.

## Results

Every figure names its run and whether it comes from the schematic, an extracted layout or the model. stage_core is
drawn, and every row below that holds a stage is judged on its extraction (with the drawn blocks of the flash's
phase generator and the dummy stage input extracted too); the comparators, clock buffer, bias and ladder are still
schematics. The model (doc/model.rst) takes its parameters from block runs on the same netlists at the run's corner
and mismatch sample. The transistor rows hold for the sources of the project's converter bench
(benches/converter.inc): each input leg driven through 50 ohm around 0.6 V, vrefp, vrefn and vcm each through 20 ohm
and 1 nH, ibias with 20 uA (1 Mohm and 1 pF beside it), the clock through 50 ohm with 100 ps edges, the supply
through 0.2 ohm, and 3 fF on every comparator output.

Run: `bash .ci/run` on a clean clone of the commit "Benches: sources ramp over 3 ns at power-up; the own extraction
writes its capacitors in a fixed order" (2026-12-21, an empty HOME, this project's 8-core machine; 4,456 s of wall
time, 410 CPU-minutes, with an earlier CI run's planted-fault runs beside its first 16 minutes), last lines SIGNOFF
OPEN for adc and for stage_core: every item that fails stands in signoff/pending. A second clean-clone CI run, of
the commit "Own extraction: each capacitor's two nets in sorted order too", alone on the machine, gave every figure
below the same, the same verdicts, 3,205 s of wall time and 290 CPU-minutes. The rows marked (own) are the project's, on its steps bench: a second staircase of 16 levels from
+0.49 V down in 62.5 mV steps, which reaches the top of stage 1's redundancy range, and ten full-scale levels of
alternating sign, one a conversion (+0.49, -0.49, +0.45, -0.40, +0.49, -0.30, +0.40, -0.49, +0.30, -0.45 V), each
level applied 5 ns before its track phase starts.

| row | limit | tt | ss_cold | ff_hot | 5 mismatch samples | status |
|---|---|---|---|---|---|---|
| staircase error after best-fit offset (16 levels, -0.475 .. +0.475 V) | <= 2 LSB | 0.71 | 0.73 | 0.74 | tt: 0.48 .. 1.03 | met on these levels and on those from +0.49 V; missed at ss_cold after full-scale steps (two rows below): pending |
| staircase from +0.49 V, error after best-fit offset (own) | <= 2 LSB | 0.00 | 1.56 | 0.50 | ss_cold: 0.56 .. 1.88 | met (extracted core) |
| full-scale levels of alternating sign, error after best-fit offset (own) | <= 2 LSB | 0.30 | 3.44 | 0.70 | ss_cold: 2.54 .. 4.04 | missed at ss_cold: pending |
| detector outputs still high when a preset ends, steps bench (own) | 0 | 0 | 0 | 0 | ss_cold: 0 in every sample | met (extracted core) |
| best-fit offset, reported | - | +0.19 LSB | +0.38 LSB | +1.63 LSB | - | reported |
| least crossing margin, every stage and conversion | >= 1.5 ns | 1.86 | 0.55 | 2.88 | tt: 1.78 .. 2.18 | missed at ss_cold: pending |
| power, supply + references + bias, 40 MS/s | <= 2.5 mW | 2.30 | - | - | - | met (extracted core) |
| stage-1 residue error after best-fit offset | <= 0.5 % | 0.323 | 0.743 | 0.416 | - | missed at ss_cold: pending |
| input-referred noise at 105 C (.noise + kT/C) | <= 350 uV | 309 | 287 | 330 | - | met (extracted blocks and wiring) |
| bootstrapped switch start-up | 1 .. 3 cycles | 2 | 2 | 2 | - | met (extracted switch) |
| ENOB at 40 MS/s, near-Nyquist sine | >= 7.3 bit | - | - | - | tt 7.72 .. 7.76, ss_cold 6.98 .. 7.16, ff_hot 7.67 .. 7.77 | missed at ss_cold: pending (model) |
| ENOB at 60 MS/s, stretch | >= 7.0 bit | - | - | - | tt 7.72 .. 7.76, ss_cold 4.43 .. 5.95, ff_hot 7.67 .. 7.77 | missed at ss_cold, stretch (model) |
| model SNDR against the transistors, 64-sample sine | <= 2 dB | 0.44 (49.08 dB transistors, 48.64 dB model) | - | - | - | met (model and extracted core) |
| core bench residue error (stage_core's own row) | <= 0.5 % | 0.455 | 0.906 | 0.365 | - | missed at ss_cold: pending |
| DRC, LVS, extraction of stage_core and its blocks | clean | | | | | DRC and extraction clean; LVS clean but for the two cells with the isolbox (tool row) |
| logic bench, flow | | | | | | not built: pending |

The ENOB row is judged on mismatch samples at each corner (the model's rows have no nominal run). At ss_cold the
ramp runs faster just after the preset than later (0.28 to 0.31 V/ns at -0.9 V, about 0.21 V/ns mid-span and 0.18
V/ns at +0.6 V in that run's model bench), so the overshoot changes with the crossing level: the lowest residues,
which cross soonest after the preset, read high. That is the residue row's miss at ss_cold and the full-scale steps'
one, where -0.49 V right after +0.49 V puts stage 1's residue at -0.46 V (design notes, "At ss_cold the DAC drove
the previous code, and the top of the range ran out of time"); the model puts the INL at -0.77 .. +1.47 LSB there
without mismatch (doc/model_records.rst). On the schematic, before the layout, the transistor rows gave 0.86 / 0.92
/ 1.39 LSB, a crossing margin of 3.45 / 2.09 / 4.44 ns, 1.63 mW and a residue error of 0.294 / 1.058 / 0.320 %; the
drawn core is slower and its wiring adds 40 to 90 fF on the summing nodes, outputs and bottom plates (design note
14). The noise figure adds the detector over its own noise bandwidth, the ramp's current noise over the detector
delay, stage 2 and kT/C, each from the extracted blocks (its stretch row, 250 uV, is missed).

![model INL and DNL](doc/model_linearity.png)

![stage_core layout](doc/stage_core_layout.png)

![staircase at tt](doc/staircase_tt.png)

doc/model_linearity.png is written by `make linearity` with doc/model_records.rst (the model at each corner without
mismatch), doc/stage_core_layout.png by layout/plot.py in `make layout`, and doc/staircase_tt.png by
scripts/plot_staircase.py from the tt staircase of that CI run (`make sim` writes the same plot to build/).
Codes of the staircase at tt (16 levels from -0.475 to +0.475 V): 6, 22, 38, 55, 71, 87, 103, 120, 136, 152, 168,
184, 201, 217, 233, 250 (ideal mid-codes 5.9 .. 249.1).

The full list of rows not met yet, and of the parts of the specification not built yet, is signoff/pending; CI
prints it on every run.

## Using it

On a fresh machine of this project's kind (ngspice, xschem, Icarus Verilog, Yosys, Magic, Netgen, KLayout and the IHP SG13G2 kit under
PDK_ROOT, as on the project's machines):

    make sim     # the staircase at typical on transistors; codes in build/staircase_tt.txt, plot build/staircase_tt.png
    make test    # the project's own tests (measurement code, plot, generated files current)

Each installs the Python packages it uses (scripts/setup.sh: pytest, matplotlib, numpy) where they are missing.

Other targets: `make netlist` (xschem leaves to netlist/), `make layout` (stage_core and its blocks drawn by Magic
into build/layout/, their own extraction of the cells with the isolated p-well, and doc/stage_core_layout.png),
`make rtl` (zc_align for the benches' d_cosim), `make model` (the real-number model, doc/model.rst),
`make cases` (over-range cases), `make rates` (power and energy per conversion against clock rate, written to
doc/rates.rst), `make sine64` (the model-agreement row alone), `make linearity` (the model's INL, DNL, spectrum
and ENOB at each corner, written to doc/model_records.rst), `make signoff` (the sign-off command on every
configuration in signoff/).

## Sign-off

The project needs the sign-off command `signoff`, installed on the project's machines (read `signoff help`). It
runs the benches at typical, slow-cold and fast-hot corners and under fixed-seed mismatch, and holds each figure to
the specification's locked limits (signoff/adc.limits.toml, an equal copy of the locked file). Only a last line
of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is listed in signoff/pending with its reason.

There are two configurations. signoff/adc.toml holds the specification's rows on the whole converter, with the
drawn blocks and stage_core extracted. signoff/stage_core.toml holds the drawn core's DRC, LVS and extraction, its
own row (the core bench's residue error, at most 0.5 %, as the specification's residue row) and the planted layout
fault.

## Files

- `xschem/` leaf schematics (one block a file, sizes explained beside the devices); `netlist/` their netlists,
  generated by `make netlist`
- `spice/` the levels above: stage_core, stage, adc_core
- `layout/` the Magic script that draws stage_core (stage_core.tcl, one file a block, draw.tcl with the placement
  and straps), the GDS markers and block split that follow Magic, the own extraction of the isolated-well cells, and
  the layout plot (plot.py, which writes doc/stage_core_layout.png)
- `benches/` the ngspice decks, their input generator and the measurement scripts (`measure.py`); `blocks/` the
  block benches
- `scripts/` netlisting, hand runs of a deck (`ngrun.sh`), the install step (`setup.sh`), `make rates` and the
  staircase plot
- `rtl/` zc_align (SystemVerilog) and its d_cosim wrapper
- `model/` the real-number model of the converter (SystemVerilog, Icarus), one module a block; its parameters come
  from the model bench's block runs (benches/model_run.py and the model_*.sp decks)
- `signoff/` the sign-off configuration, the locked limits' copy and the pending list
- `tests/` the project's tests (`cases/` inputs it writes itself, `fixtures/` files taken from elsewhere)
- `doc/` design review table, block notes, design notes, bench times, crossed corners, power against rate, the
  model and its records
