Block benches at the crossed corners
====================================

The locked corners pair slow devices with a cold die and fast devices with a hot one (ss_cold is ss at 1.08 V, 0 C
with wcs passives, ff_hot is ff at 1.32 V, 105 C with bcs passives). The six cases below cross process, supply,
temperature and passives instead, and we ran each block's own bench once at each of them, outside the sign-off,
to see whether a block stops working or misses one of its lines where the locked corners do not look.

.. list-table::
   :header-rows: 1

   * - case
     - MOS
     - supply
     - temperature
     - passives (cornerCAP, cornerRES)
     - diodes (cornerDIO)
   * - ss_hot_low
     - mos_ss
     - 1.08 V
     - 105 C
     - cap_wcs, res_wcs
     - dio_ss
   * - ss_cold_high
     - mos_ss
     - 1.32 V
     - 0 C
     - cap_wcs, res_wcs
     - dio_ss
   * - ff_hot_low
     - mos_ff
     - 1.08 V
     - 105 C
     - cap_bcs, res_bcs
     - dio_ff
   * - ff_cold_high
     - mos_ff
     - 1.32 V
     - 0 C
     - cap_bcs, res_bcs
     - dio_ff
   * - ss_bcs
     - mos_ss
     - 1.08 V
     - 0 C
     - cap_bcs, res_bcs
     - dio_ss
   * - ff_wcs
     - mos_ff
     - 1.32 V
     - 105 C
     - cap_wcs, res_wcs
     - dio_ff

How the runs were made
----------------------

Each run is a copy of the bench in benches/blocks with only the lines its header names changed (the .lib lines, the
supply parameter and .temp, and the cornerDIO line in the decks that hold the bootstrapped switch) and its includes
made absolute. The copies are in build/hG/decks, and each ran once through ``scripts/ngrun.sh`` (ngspice 45, one
thread, schematic netlists as they stood in the working tree, no mismatch). Each run folder keeps the deck with
every netlist read in (run.sp) and its log. Every figure below comes from the run folder named beside it.

The detector's bench does not run as it stands. It instantiates the cell with seven ports, while the cell now has
eight (zcb was added for the ramp's fast stop), and ngspice stops at the netlist at every corner (build/hG/zcd_*).
The detector's figures therefore come from a copy with that one change (build/hG/decks/zcdz_*): each instance's
zcb goes to its own node, loaded by the gate of the ramp's N-side stop switch (10u/0.13u, ng=2). The detector note's
figures are from its first cut (no CPO, no zcb), so we also ran that copy at tt (build/hG/zcdz_tt) for a baseline:
delay 0.465 ns (0.532 ns from the ideal crossing), recovery 0.461 ns, gm 2.13 mS, tail 351 uA, noise 202 uV,
3.48 pC a cycle. The detector bench reads zc at a fixed 0.6 V, which is a little above half the supply at 1.08 V
and below it at 1.32 V.

The ramp's note has no figures at the locked corners yet, so the ramp bench was also run once at tt as committed
(build/hG/ref_ramp_tt): overshoot spread 3.0 mV, rate 0.248 V/ns, rate spread at the crossing 3.2 %, and the rates
at 5 MS/s, after an idle clock and on the conversion after it within 0.02 % of the 40 MS/s rate.

The comparator netlist that these runs used has input gates of 2u/4u, where its note and its locked-corner runs
have 0.5u/1u, so its crossed-corner figures are compared with the note's with that difference in mind.

Results
-------

The lines each block is held to are those of its own note, and where the note gives none, the block budgets in
"singlerampadc: architecture and budgets" (section Blocks) and finding R9 of "Design review of the plan":

- phase generator: every gap at least 0.15 ns, phase 2 ending at least 0.35 ns after its clock edge, next-sample
  lead at least 0.1 ns
- comparator: trip points and decision times no worse than at the locked corners, with 21 mV as the comparator's
  share of the redundancy budget
- DAC switches: plates within 1 mV and 5 mV in 0.3 ns, no time with both switches of a unit on, every switch off
  before the track phase starts
- bootstrapped switch: Ron at most 300 ohm and flat within 15 % over 0.25 to 0.9 V, start-up within 3 cycles, no
  terminal pair above 1.45 V
- detector: delay at most 0.6 ns, gm at least 2 mS per input device, noise at most 220 uV rms over 1 MHz to 1.25 GHz
- ramp: differential overshoot within 4 mV peak to peak over the crossing span, rate within 1 % over the span, and
  the rates at 40 MS/s, 5 MS/s and after an idle clock within 0.5 % of each other
- ladder: the taps at their ratios

Comparator trip errors are given for the cells at +62.5, -312.5, +312.5 and 0 mV, in that order, and decision times
as t rising / t falling. A decision time is measured on the +-5 mV toggles, so a cell whose trip point lies more
than 5 mV off never toggles there, and its measurement failed. Such failures are stated, never given as figures.
The same holds for the 200 mV step of a cell that already reads 1 at -5 mV. For the DAC switches "last off" is read
against the phase generator's own p2-to-p1e gap at the same case. Phase generator figures are in ns. Bold marks a
figure that misses its line or is worse than at any locked corner.

.. list-table::
   :header-rows: 1
   :widths: 16 10 44 16 14

   * - block (bench)
     - corner
     - main figures
     - run
     - does its job
   * - phase generator (phasegen_tb.sp)
     - ss_hot_low
     - gaps p1-p2 0.450, p2-p1e 0.288, p2-p1b 0.613; phase-2 extension 0.976; next-sample lead 0.724; Dz 1.151; preset 2.973 ns; 35.6 uA
     - build/hG/phasegen_ss_hot_low
     - yes
   * - phase generator (phasegen_tb.sp)
     - ss_cold_high
     - gaps 0.274, 0.199, 0.400; extension 0.747; lead 0.589; Dz 0.899; preset 2.628 ns; 44.0 uA
     - build/hG/phasegen_ss_cold_high
     - yes
   * - phase generator (phasegen_tb.sp)
     - ff_hot_low
     - gaps 0.286, 0.172, 0.353; extension 0.644; lead 0.493; Dz 0.680; preset 2.056 ns; 38.6 uA
     - build/hG/phasegen_ff_hot_low
     - yes
   * - phase generator (phasegen_tb.sp)
     - ff_cold_high
     - gaps 0.191, **0.134**, 0.255; extension 0.529; lead 0.427; Dz 0.571; preset 1.885 ns; 47.7 uA
     - build/hG/phasegen_ff_cold_high
     - **no**: p2 falls to p1e rises in 0.134 ns, below 0.15 ns
   * - phase generator (phasegen_tb.sp)
     - ss_bcs
     - gaps 0.450, 0.276, 0.634; extension 0.870; lead 0.631; Dz 0.992; preset 2.384 ns; 34.3 uA
     - build/hG/phasegen_ss_bcs
     - yes
   * - phase generator (phasegen_tb.sp)
     - ff_wcs
     - gaps 0.204, 0.176, 0.298; extension 0.652; lead 0.538; Dz 0.744; preset 2.686 ns; 55.3 uA
     - build/hG/phasegen_ff_wcs
     - yes
   * - bit-decision comparator (bdc_tb.sp)
     - ss_hot_low
     - trip error **-13.5** / +21 / -21 / 0 mV; 5 mV decision 778 / 758 ps (0 mV cell, the other three failed); 200 mV 458..477 ps (two cells failed); hold 0 of 168; tap at decision <= 1.57 mV; 22.1 fC
     - build/hG/bdc_ss_hot_low
     - **no**: +62.5 mV cell 13.5 mV off; +-312.5 mV cells 21 mV off
   * - bit-decision comparator (bdc_tb.sp)
     - ss_cold_high
     - trip error **+10.5** / **-22.5** / +19.5 / -1.5 mV; 5 mV 401 / 398 ps (0 mV cell, three failed); 200 mV 262..269 ps (one failed); hold 0 of 168; tap <= 1.67 mV; 28.5 fC
     - build/hG/bdc_ss_cold_high
     - **no**: -312.5 mV cell 22.5 mV off, +62.5 mV cell 10.5 mV off
   * - bit-decision comparator (bdc_tb.sp)
     - ff_hot_low
     - trip error -4.5 / **+13.5** / **-13.5** / +1.5 mV; 5 mV 402..427 / 406..501 ps (two cells, two failed); 200 mV 277..281 ps (one failed); hold 0 of 168; tap <= 1.88 mV; 26.3 fC
     - build/hG/bdc_ff_hot_low
     - **no**: +-312.5 mV cells 13.5 mV off (0 at ff_hot)
   * - bit-decision comparator (bdc_tb.sp)
     - ff_cold_high
     - trip error -1.5 / -9 / +4.5 / -1.5 mV; 5 mV 255..307 / 230..252 ps (three cells, one failed); 200 mV 180..181 ps (one failed); hold 0 of 168; tap <= **2.63** mV; 32.0 fC
     - build/hG/bdc_ff_cold_high
     - yes, trip errors within those of the locked corners
   * - bit-decision comparator (bdc_tb.sp)
     - ss_bcs
     - trip error -7.5 / +6 / -7.5 / 0 mV; 5 mV **962 / 976** ps (0 mV cell, three failed); 200 mV **505..521** ps (two failed); hold 0 of 168; tap <= 1.60 mV; 20.0 fC
     - build/hG/bdc_ss_bcs
     - decides, but slower than at any locked corner (ss_cold 938 / 941 ps)
   * - bit-decision comparator (bdc_tb.sp)
     - ff_wcs
     - trip error 0 / 0 / 0 / 0 mV; 5 mV 244..264 ps (all four); 200 mV 183 ps; hold 0 of 168; tap <= **2.74** mV; 36.8 fC
     - build/hG/bdc_ff_wcs
     - yes
   * - DAC switches (dacsw_tb.sp)
     - ss_hot_low
     - plate to 1 mV 455..708 ps (0 of 6 within 0.3 ns); to 5 mV, slowest 553 ps; bit to plate 392 / 261 ps; both on 0; last off 263 ps after p2 falls (p1e rises at 288 ps); 25.3 uW
     - build/hG/dacsw_ss_hot_low
     - as at ss_cold: settling misses 0.3 ns, break-before-make holds
   * - DAC switches (dacsw_tb.sp)
     - ss_cold_high
     - 1 mV 259..633 ps (1 of 6); 5 mV 393 ps; bit to plate 194 / 228 ps; both on 0; last off 159 ps (p1e at 199 ps); 37.7 uW
     - build/hG/dacsw_ss_cold_high
     - as at ss_cold
   * - DAC switches (dacsw_tb.sp)
     - ff_hot_low
     - 1 mV 277..420 ps (2 of 6); 5 mV 291 ps; bit to plate 215 / 162 ps; both on 0; last off 150 ps (p1e at 172 ps); 27.6 uW
     - build/hG/dacsw_ff_hot_low
     - 5 mV within 0.3 ns; 1 mV in 2 of 6 cases (5 of 6 at ff_hot)
   * - DAC switches (dacsw_tb.sp)
     - ff_cold_high
     - 1 mV 181..415 ps (5 of 6); 5 mV 212 ps; bit to plate 126 / 144 ps; both on 0; last off 103 ps (p1e at 134 ps); 40.6 uW
     - build/hG/dacsw_ff_cold_high
     - yes, as at ff_hot
   * - DAC switches (dacsw_tb.sp)
     - ss_bcs
     - 1 mV 420..739 ps (0 of 6); 5 mV 604 ps; bit to plate 445 / 270 ps; both on 0; last off **277 ps** (p1e at 276 ps); 25.2 uW
     - build/hG/dacsw_ss_bcs
     - **no**: last switch off 0.8 ps after p1e rises; settling as at ss_cold
   * - DAC switches (dacsw_tb.sp)
     - ff_wcs
     - 1 mV 221..465 ps (3 of 6); 5 mV 239 ps; bit to plate 128 / 148 ps; both on 0; last off 100 ps (p1e at 176 ps); 42.5 uW
     - build/hG/dacsw_ff_wcs
     - 5 mV within 0.3 ns; 1 mV in 3 of 6 cases
   * - bootstrapped switch (bootsw_tb.sp)
     - ss_hot_low
     - Ron 233..262 ohm, flat 12.6 %; boost 0.939 V; start-up 2 cycles; gate off 465 ps, on 339 ps; largest pair 1.222 V; 7.9 uW
     - build/hG/bootsw_ss_hot_low
     - yes
   * - bootstrapped switch (bootsw_tb.sp)
     - ss_cold_high
     - Ron 141..161 ohm, flat 14.7 %; boost 1.147 V; 2 cycles; off 293 ps, on 171 ps; largest pair **1.509 V** (cb to g); 11.8 uW
     - build/hG/bootsw_ss_cold_high
     - **no**: 1.509 V across a pair, over 1.45 V
   * - bootstrapped switch (bootsw_tb.sp)
     - ff_hot_low
     - Ron 241..262 ohm, flat 8.7 %; boost 0.899 V; 2 cycles; off 305 ps, on 227 ps; largest pair 1.196 V; 8.3 uW
     - build/hG/bootsw_ff_hot_low
     - yes
   * - bootstrapped switch (bootsw_tb.sp)
     - ff_cold_high
     - Ron 159..163 ohm, flat 2.6 %; boost 1.101 V; 2 cycles; off 211 ps, on 123 ps; largest pair **1.459 V** (ck to pg); 12.4 uW
     - build/hG/bootsw_ff_cold_high
     - **no**: 1.459 V across a pair, over 1.45 V
   * - bootstrapped switch (bootsw_tb.sp)
     - ss_bcs
     - Ron 221..252 ohm, flat 14.0 %; boost 0.916 V; 2 cycles; off 463 ps, on 354 ps; largest pair 1.243 V; 7.9 uW
     - build/hG/bootsw_ss_bcs
     - yes (flatness 1 point under 15 %)
   * - bootstrapped switch (bootsw_tb.sp)
     - ff_wcs
     - Ron 186..189 ohm, flat 1.6 %; boost 1.135 V; 2 cycles; off 229 ps, on 128 ps; largest pair 1.4495 V (ck to pg); 12.7 uW
     - build/hG/bootsw_ff_wcs
     - yes, with 0.5 mV to the 1.45 V line
   * - zero-crossing detector (zcd_tb.sp, adapted copy)
     - ss_hot_low
     - delay **0.636** ns (0.689 from the ideal crossing); recovery 0.669 ns; gm **1.67** mS; tail 290 uA; noise **258** uV; 2.99 pC
     - build/hG/zcdz_ss_hot_low
     - **no**: delay over 0.6 ns, gm under 2 mS, noise over 220 uV
   * - zero-crossing detector (zcd_tb.sp, adapted copy)
     - ss_cold_high
     - delay 0.478 ns (0.559); recovery 0.477 ns; gm 2.25 mS; tail 353 uA; noise 187 uV; 3.50 pC
     - build/hG/zcdz_ss_cold_high
     - yes
   * - zero-crossing detector (zcd_tb.sp, adapted copy)
     - ff_hot_low
     - delay 0.425 ns (0.473); recovery 0.458 ns; gm **1.89** mS; tail 357 uA; noise **247** uV; 3.55 pC
     - build/hG/zcdz_ff_hot_low
     - **no**: gm under 2 mS, noise over 220 uV (as at ff_hot)
   * - zero-crossing detector (zcd_tb.sp, adapted copy)
     - ff_cold_high
     - delay 0.401 ns (0.468); recovery 0.358 ns; gm 2.34 mS; tail 377 uA; noise 183 uV; 3.79 pC
     - build/hG/zcdz_ff_cold_high
     - yes
   * - zero-crossing detector (zcd_tb.sp, adapted copy)
     - ss_bcs
     - delay **0.633** ns (0.703); recovery 0.656 ns; gm **1.84** mS; tail 253 uA; noise 206 uV; 2.76 pC
     - build/hG/zcdz_ss_bcs
     - **no**: delay over 0.6 ns, gm under 2 mS
   * - zero-crossing detector (zcd_tb.sp, adapted copy)
     - ff_wcs
     - delay 0.389 ns (0.441); recovery 0.393 ns; gm **1.98** mS; tail 385 uA; noise **243** uV; 3.91 pC
     - build/hG/zcdz_ff_wcs
     - **no**: gm under 2 mS, noise over 220 uV (as at ff_hot)
   * - ramp in the stage core (ramp_tb.sp)
     - ss_hot_low
     - overshoot 108..115 mV, spread **7.2** mV; rate 0.215 V/ns, spread at the crossing **6.2 %**; 5 MS/s +0.09 %, idle +0.12 %, after idle +0.13 %
     - build/hG/ramp_ss_hot_low
     - **no**: overshoot spread over 4 mV, rate spread over 1 %
   * - ramp in the stage core (ramp_tb.sp)
     - ss_cold_high
     - overshoot 137..142 mV, spread **5.5** mV; rate 0.233 V/ns, spread **3.1 %**; 5 MS/s +0.01 %, idle +0.01 %, after idle +0.01 %
     - build/hG/ramp_ss_cold_high
     - **no**: overshoot spread over 4 mV, rate spread over 1 %
   * - ramp in the stage core (ramp_tb.sp)
     - ff_hot_low
     - overshoot 125..134 mV, spread **9.5** mV; rate 0.267 V/ns, spread **4.0 %**; 5 MS/s 0.00 %, idle 0.00 %, after idle 0.00 %
     - build/hG/ramp_ff_hot_low
     - **no**: overshoot spread over 4 mV, rate spread over 1 %
   * - ramp in the stage core (ramp_tb.sp)
     - ff_cold_high
     - overshoot 169..173 mV, spread 3.2 mV; rate 0.287 V/ns, spread **2.5 %**; 5 MS/s 0.00 %, idle 0.00 %, after idle 0.00 %
     - build/hG/ramp_ff_cold_high
     - overshoot spread met; rate spread over 1 % (as at tt)
   * - ramp in the stage core (ramp_tb.sp)
     - ss_bcs
     - overshoot 113..130 mV, spread **16.4** mV; rate 0.248 V/ns, spread **16.5 %**; 5 MS/s **-0.69 %**, idle +0.42 %, after idle **+1.25 %**
     - build/hG/ramp_ss_bcs
     - **no**: every ramp line missed
   * - ramp in the stage core (ramp_tb.sp)
     - ff_wcs
     - overshoot 139..142 mV, spread 3.1 mV; rate 0.250 V/ns, spread **2.8 %**; 5 MS/s 0.00 %, idle 0.00 %, after idle 0.00 %
     - build/hG/ramp_ff_wcs
     - overshoot spread met; rate spread over 1 % (as at tt)
   * - threshold ladder (ladder_tb.sp)
     - ss_hot_low
     - tp5 / tn5 755.54 / 444.46 mV, step 31.11 mV; 56.5 uA; kick 3.87 mV, settled to 0.1 LSB in 7.0 ns
     - build/hG/ladder_ss_hot_low
     - yes
   * - threshold ladder (ladder_tb.sp)
     - ss_cold_high
     - 755.54 / 444.47 mV; 57.2 uA; kick 3.87 mV, 6.9 ns
     - build/hG/ladder_ss_cold_high
     - yes
   * - threshold ladder (ladder_tb.sp)
     - ff_hot_low
     - 755.40 / 444.60 mV; 68.1 uA; kick 4.61 mV, 5.8 ns
     - build/hG/ladder_ff_hot_low
     - yes
   * - threshold ladder (ladder_tb.sp)
     - ff_cold_high
     - 755.39 / 444.61 mV; 68.8 uA; kick 4.61 mV, 5.7 ns
     - build/hG/ladder_ff_cold_high
     - yes
   * - threshold ladder (ladder_tb.sp)
     - ss_bcs
     - 755.39 / 444.61 mV; 68.8 uA; kick 4.61 mV, 5.7 ns
     - build/hG/ladder_ss_bcs
     - yes
   * - threshold ladder (ladder_tb.sp)
     - ff_wcs
     - 755.54 / 444.46 mV; 56.5 uA; kick 3.87 mV, 7.0 ns
     - build/hG/ladder_ff_wcs
     - yes

Every measurement of every run succeeded except the comparator's decision times noted above (failed_measurements
15, 7, 0, 22, 23 and 22 at ff_hot_low, ff_cold_high, ff_wcs, ss_hot_low, ss_cold_high and ss_bcs, all of them
decision times of cells whose trip point lies beyond the 5 mV toggles). The phase generator reports
failed_measures = 0, the DAC switch, ladder and bootstrapped switch benches 0 failures, and every detector and ramp
figure was printed. The ramp's slope at the crossing comes from ngspice's deriv, which printed "ft_polyfit failed"
at one to nine time points in every ramp run but ss_hot_low, so the rate spread is the less certain of its
figures. The overshoot spread does not use it. Every ramp run crossed in all
ten conversions. The ramp bench's droop_5msps_mv prints -273 to -354 mV at the crossed corners and -315 mV at tt.
It has no line, and what the figure measures was not traced here.

Where a block misses
--------------------

- Phase generator, ff_cold_high: p2 falls to p1e rises in 0.134 ns, below the 0.15 ns line (ff_hot gives 0.151 ns).
  The other gaps hold (0.191 ns from p1 to p2).
- Comparator: the +-312.5 mV cells trip 21 mV off at ss_hot_low, 22.5 / 19.5 mV off at ss_cold_high and 13.5 mV off
  at ff_hot_low (24 mV at ss_cold, an open failure of the note). The +62.5 mV cell trips 13.5 mV off at ss_hot_low
  and 10.5 mV off at ss_cold_high, where the locked corners give at most 4.5 mV. At ss_bcs the 0 mV cell decides in
  962 / 976 ps at 5 mV and 505 to 521 ps at 200 mV, slower than at ss_cold. The tap moves 2.63 mV (ff_cold_high)
  and 2.74 mV (ff_wcs) at the decision, against 2 mV in the ladder's budget.
- DAC switches, ss_bcs: the last switch turns off 276.6 ps after p2 falls, and the phase generator raises p1e
  275.8 ps after p2 falls at that case. p1 itself follows 0.76 ns after p2. Settling to 1 mV and 5 mV within 0.3 ns
  misses at the three slow cases, as it does at ss_cold.
- Bootstrapped switch: 1.509 V between the cap bottom and the boosted gate at ss_cold_high, and 1.459 V between ck and
  pg at ff_cold_high, over the 1.45 V line. ff_wcs gives 1.4495 V.
- Detector: the delay is 0.636 ns at ss_hot_low and 0.633 ns at ss_bcs, over 0.6 ns. gm is 1.67, 1.84, 1.89 and
  1.98 mS at ss_hot_low, ss_bcs, ff_hot_low and ff_wcs, under 2 mS, and the noise is 258, 247 and 243 uV at
  ss_hot_low, ff_hot_low and ff_wcs, over 220 uV.
- Ramp: the overshoot spread is 7.2, 5.5, 9.5 and 16.4 mV at ss_hot_low, ss_cold_high, ff_hot_low and ss_bcs,
  over 4 mV. The rate spread misses 1 % at every case, as at tt. At ss_bcs the rate at 5 MS/s is 0.69 % under, and
  the conversion after the idle clock 1.25 % over, the 40 MS/s rate.

At ss_bcs the preset is at its shortest for a slow case (2.38 ns, against 3.15 ns at ss_cold) while the
comparator and the DAC switches are at their slowest. Whether the preset still ends after the code has settled
needs the converter, which was not run there.

Not run
-------

The converter benches (staircase, residue, start-up) at these cases, the sampling bench, mismatch at these cases,
and the locked corners again (apart from the two tt reference runs above). The detector's bench was not run as
committed, because it does not run at any corner.
