# bdc: bit-decision comparator

`.subckt bdc vdd vss inp inn tp tn vrefn p1 p1e p2 stb t` (xschem/bdc.sch, netlist/bdc.spice).
31 MOSFETs (sg13_lv only) and two 20 fF cap_cmim. t = 1 when (inp - inn) > (tp - tn) at the sampling instant.

## What it does
- Track (p1 high): the bottom plates of CP/CN (3.6 x 3.6 um, 20 fF) follow inp/inn through transmission gates
  (NMOS 0.5u on p1, PMOS 1u on p1b); the top plates xp/xn sit on vrefn through 0.3u NMOS on p1e.
- p1e falls: the tops float; this is the sampling instant, the same edge as the MDAC's.
- p1 falls (0.1 ns later): the bottoms leave the inputs and go to the taps through wide transmission gates
  (NMOS 2u on p1b, PMOS 6u on p1). The tops become vrefn + a (tap - input) with a = Cs / (Cs + top parasitics),
  about 0.76, the same scale for tap and input, so the threshold is exact to first order.
- stb rises (p2 + 0.1 ns): a PMOS-input StrongARM (tail 4u, pair 3u/0.2u, cross PMOS 1.5u, cross NMOS 1u/0.15u,
  reset NMOS 0.5u on op/on) compares the tops; its outputs rest low, so a NOR SR latch (PMOS 1u, NMOS 0.5u) holds
  t while stb is low. Two inverters are shared inside the cell: p1b for the four gates, stbb for the StrongARM.
- The p2 input is not used inside the cell: the bottoms flip on p1's falling edge (see the failures below).

## Sizes and why
- Input pair 3u x 0.2u (0.6 um2): Pelgrom with the kit figure (2.2 mV um per device) gives 4.0 mV sigma for the
  pair, 5.3 mV at the input after the a = 0.76 division; the gate load (about 7 fF) is the other side of that
  trade against the fixed 20 fF caps.
- Tap gates 2u/6u: the PMOS at three times the NMOS keeps the gate's conductance near-symmetric about 0.6 V, which
  keeps the StrongARM's common-mode kick common mode (failure 1); smaller or NMOS-heavy gates gave -10..-22 mV.
- Input gates 0.5u/1u: tau with the top switch about 50 ps, inside the 0.2 ns aperture budget against the MDAC.

## Measured (benches/blocks/bdc_tb.sp; four cells on the ladder cell at +62.5, -312.5, +312.5, 0 mV; 3 mV steps,
so each trip point is known to +-1.5 mV; no mismatch)
| figure | tt (run build/run/bdc) | ss_cold (build/run/bdc_ss_cold) | ff_hot (build/run/bdc_ff_hot) |
|---|---|---|---|
| offset at +62.5 / -312.5 / +312.5 / 0 mV, mV | -3 / +3 / -3 / 0 | 0 / +24 / -24 / 0 | 0 / +1.5 / 0 / 0 |
| hysteresis (up minus down trip), mV | -3 (one step) | -3 | -3 / -6 |
| decision from stb, 5 mV overdrive, t rising / falling, ps | 488..522 / 416..452 | 1061..1070 / 948..960 (0 and +62.5 mV cells) | 335..342 / 284..289 |
| decision, 200 mV overdrive, ps | 379..384 | 633..652 | 266 |
| tap deviation at stb + 0.3 ns, mV | <= 0.73 | <= 1.25 | <= 1.13 |
| largest tap excursion after p1 falls (tp5, two cells on it), mV | -4.9 | -4.1 | -5.8 |
| supply charge per cycle (one cell, vdd only), fC | 49.7 (2.4 uW) | 40.4 | 64.8 |
The same deck with reltol=1e-3 (build/run/bdc_rt3, tt) gives the same trip points and decision times within 25 ps.
A run takes 48 s on one thread for four cells over 53 cycles (1.3 us).

Not run: the kit mismatch libraries (mos_tt_mismatch, cap_typ_mismatch), so the 3-sigma offset is the Pelgrom
estimate above plus what the latch adds, not a measurement.

## Design failures
1. Bottoms flipped to the taps on p2, as first planned, 0.1 ns before stb: trip points beyond the +-16 mV staircase
   at tt for the +-62.5 and +-312.5 mV cells. Cause: when the tail switch turns on, the tail jumps from about 0.5 V to
   VDD and the input pair's channel forms, lifting both floating tops by 140-190 mV; the bottoms are held through tap
   gates whose conductance differs between tp and tn, so part of that common-mode kick became differential
   (8-14 mV seen on the tops), and the plates had not settled 0.1 ns after p2. Fix (partial): flip the bottoms on
   p1's fall (0.3 ns before stb) and use wide gates with PMOS = 3 x NMOS. Left open at ss_cold (failure 4).
2. Tops sampled on the taps and bottoms moved to vrefn in p2 (so both bottoms sit on one node at the strobe):
   threshold = (tp - tn) / a, +10 mV at 62.5 and +54 mV at 312.5 mV. Cause: the top parasitics are charged to the
   tap, the input only through Cs. Dropped.
3. Kick dummies (PMOS, gate on the top, source and drain on stbb, 1u..3u): offsets grew to -13.5 / -22.5 mV at tt.
   Cause: stbb falls about 50 ps before the tail rises, so the two kicks do not cancel in time. Dropped.
4. Open: at ss_cold the +-312.5 mV cells trip 24 mV off, and a 5 mV decision takes about 1.0 ns against 0.4 ns.
   Cause: the same kick (at 1.08 V the tops rise to about 0.5 V, leaving the pair barely above threshold, which is
   also why it is slow). Directions: a kick-free input stage (for instance the pair's channel kept formed through
   the sampling instant), or a preamplifier; both cost devices.
5. Simulator: a development deck with a 20 ps maximum step stopped with "timestep too small" at a p1e edge; the
   bench uses a 50 ps maximum step and gear integration and runs clean at every corner.
