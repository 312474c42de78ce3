# bdc: bit-decision comparator

`.subckt bdc vdd vss inp inn tp tn vrefn p1 p1b p1e stbb t` (xschem/bdc.sch, netlist/bdc.spice).
23 MOSFETs (sg13_lv only), two 20 fF cap_cmim and one rppd. t = 1 when (inp - inn) > (tp - tn) at the sampling
instant, and t holds its value from one strobe to the next.

| port | dir | meaning |
|---|---|---|
| inp, inn | in | stage input, sampled with the MDAC |
| tp, tn | in | ladder taps, threshold = tp - tn |
| vrefn | inout | top-plate level in p1 |
| p1, p1b, p1e | in | track phase, its complement, and the early edge that sets the sampling instant |
| stbb | in | strobe, active low: falls about 0.1 ns after p2 rises, rises when p2 falls |
| t | out | decision, full logic levels |

## Operation
- Track (p1 high): the bottom plates of CP/CN follow inp/inn through transmission gates, and the top plates xp/xn
  sit on vrefn through MRP/MRN.
- p1e falls: the tops float. This is the sampling instant, the same edge as the MDAC's.
- p1 falls (0.1 ns later): the bottoms leave the inputs and go to the taps through wide transmission gates. The
  tops become vrefn + a (tap - input) with a = Cs / (Cs + top parasitics), about 0.76, the same scale for tap and
  input, so the threshold is exact to first order.
- stbb falls: a PMOS-input StrongARM (MT, M1..M8) compares the tops. Its outputs op/on rest low while stbb is high.
- Output latch: two write NMOS (MWT gated by on, MWB gated by op) and two cross-coupled PMOS (MHT, MHB). op
  rising pulls tb low and MHT drives t high; on rising pulls t low and MHB lifts tb. While the StrongARM is reset,
  both write devices are off and the latch keeps its state, so t is held through phase 1 up to the next strobe
  (the alignment logic registers it half a period after the strobe).

The low node of the output latch is held by charge, not by a device, while stbb is high (about 13 ns at 40 MS/s).
The write NMOS leaks it towards ground, and the DAC gate inputs kick it about 0.1 V below ground when p2 falls (see
the measurements). Two NMOS keepers cross-coupled onto t and tb would make it static at 25 MOSFETs.

RB (rppd, about 5 kohm) feeds p1b to the input and tap gates. It makes the gate of the tap NMOS follow the plates
when the StrongARM kicks them at the strobe, which keeps the kick common mode. Without it the trip points moved with
the strength of the p1b driver (failure 6).

## Sizes and why
- Input pair 3u x 0.2u (0.6 um2): Pelgrom with the kit figure (2.2 mV um per device) gives 4.0 mV sigma for the
  pair, 5.3 mV at the input after the a = 0.76 division. The gate load (about 7 fF) is the other side of that trade
  against the fixed 20 fF caps.
- Tap gates 2u/6u: the PMOS at three times the NMOS keeps the gate's conductance near-symmetric about 0.6 V, which
  keeps the StrongARM's common-mode kick common mode (failure 1).
- Input gates 2u/4u (NMOS/PMOS). They were 0.5u/1u (tau with the top switch about 50 ps), but their resistance
  changes several times over the input range, so the plates lagged the previous stage's ramp by a level-dependent
  amount and caught up after its stop, moving the held residue: the ramp bench's overshoot spread at tt was 8.8 mV
  with them and 3.0 mV with 2u/4u (design notes, note 8). The trip points and decision times in the table below are
  from the 0.5u/1u gates. With 2u/4u the block bench gives offsets of -7.5 / +3 / -4.5 / -1.5 mV at tt, -6 / +1.5 /
  -3 / 0 mV at ss_cold and 0 / 0 / 0 / 0 mV at ff_hot for the +62.5 / -312.5 / +312.5 / 0 mV cells (runs
  build/bdc2/tt, ss, ff; the ss_cold +-312.5 mV cells improve from about 23 mV); the decision times were not
  re-read.
- Output latch: MWT = MWB = 1u so op and on carry the same load. MHT 0.7u is the widest pull-up that MWT still
  overrides quickly when t falls against it. MHB 0.5u only has to lift tb.

## Measured
Bench benches/blocks/bdc_tb.sp: four cells on the ladder at +62.5, -312.5, +312.5 and 0 mV, each t loading one
input of a dacsw and 3 fF. p1b comes from one sg13g2_inv_4 and stbb from one sg13g2_inv_8, shared by the four
cells. Inputs step by 3 mV, so each trip point is known to +-1.5 mV. Runs: build/hB/run_bdc_tt,
build/hB/run_bdc_ss_cold, build/hB/run_bdc_ff_hot. Decision times run from stbb at 50 %, where the previous cell's
figures ran from stb through its own inverter.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset at +62.5 / -312.5 / +312.5 / 0 mV, mV | -3 / +1.5 / -3 / -1.5 | +4.5 / +22.5 / -24 / 0 | 0 / 0 / 0 / 0 |
| previous cell, same figure, mV | -3 / +3 / -3 / 0 | 0 / +24 / -24 / 0 | 0 / +1.5 / 0 / 0 |
| decision, 5 mV overdrive, t rising / falling, ps | 399..429 / 387..456 | 938 / 941 (0 mV cell) | 267..268 / 249..250 |
| previous cell, from stb, ps | 488..522 / 416..452 | 1061..1070 / 948..960 | 335..342 / 284..289 |
| decision, 200 mV overdrive, ps | 272..276 | 482..492 | 184..185 |
| t held through phase 1 (changes between p2 and the next strobe) | 0 of 168 | 0 of 168 | 0 of 168 |
| lowest level of a held 0 / highest of a held 1, mV | -102 / 1199.98 | -100 / 1079.98 | -89 / 1319.97 |
| tap deviation at strobe + 0.3 ns, mV | <= 0.73 | <= 1.21 | <= 1.19 |
| supply charge per cycle (one cell, vdd only), fC | 26.0 | 20.3 | 36.8 |

At ss_cold the 5 mV toggles do not cross the trip points of the three cells away from 0 mV, so only the 0 mV cell
gives a decision time there. The supply charge no longer contains the cell's own p1b and stbb inverters.

### Mismatch
Five samples at tt with mos_tt_mismatch and cap_typ_mismatch, `.options seed=1` to `5` (runs
build/hB/run_bdc_mm1 to run_bdc_mm5). Trip points (offset from the ideal threshold), mV:

| seed | +62.5 | -312.5 | +312.5 | 0 |
|---|---|---|---|---|
| 1 | +7.5 | -6 | -7.5 | -16.5 |
| 2 | -10.5 | +1.5 | -22.5 | -1.5 |
| 3 | +13.5 | -9 | -3 | -9 |
| 4 | -16.5 | -7.5 | +1.5 | +13.5 |
| 5 | -4.5 | -1.5 | -19.5 | -18 |

With each cell's nominal offset removed, the 20 samples give a sigma of about 10.8 mV, a 3-sigma of about 32 mV
against the 21 mV budget. The Pelgrom figure of the pair alone (5.3 mV) is half of that. Which devices make up the
rest (latch, switches, caps) was not run. This is open (see below).

## Design failures
1. Bottoms flipped to the taps on p2, 0.1 ns before the strobe: trip points beyond +-16 mV at tt for the +-62.5 and
   +-312.5 mV cells. Cause: when the tail switch turns on, the input pair's channel forms and lifts both floating
   tops by 140-190 mV, and the tap gates' conductance differs between tp and tn, so part of that common-mode kick
   became differential. Fix (partial): flip the bottoms on p1's fall and use wide gates with PMOS = 3 x NMOS.
2. Tops sampled on the taps and bottoms moved to vrefn in p2: threshold = (tp - tn) / a, +10 mV at 62.5 and +54 mV
   at 312.5 mV, because the top parasitics are charged to the tap. Dropped.
3. Kick dummies on stbb: offsets grew to -13.5 / -22.5 mV at tt, because stbb falls about 50 ps before the tail
   rises and the two kicks do not cancel in time. Dropped.
4. Open: at ss_cold the +-312.5 mV cells trip about 24 mV off. Same cause as failure 1 (at 1.08 V the tops rise to
   about 0.5 V, leaving the pair barely above threshold, which is also why that corner is slow).
5. Simulator: a development deck with a 20 ps maximum step stopped with "timestep too small" at a p1e edge. The
   bench uses a 50 ps maximum step and gear integration.
6. p1b from a shared kit inverter (sg13g2_inv_4 for four cells), the cell's own inverter removed: the +-312.5 mV
   cells moved to +6 / -7.5 mV at tt (build/hB/tt) and beyond 30 mV at ss_cold (build/hB/ss), while per-cell
   inverters like the old ones gave +1.5 / -3 mV (build/hB/c). Cause: a stiff gate on the tap NMOS while the strobe
   kick moves the plates changes the two sides' gate conductance differently. With an ideal p1b the bottoms'
   difference dipped 10.5 mV at the decision (build/hB/wa), with the gate fed through 5 kohm 6.6 mV (build/hB/wb).
   Fix: RB, 5 kohm of rppd in the cell (build/hB/r5, r5ss, r5ff). Wider tap gates (4u/12u) did not help: the error
   changed sign, -7.5 / +4.5 mV (build/hB/e).
7. RB at 10 kohm (with MWT 1.2u and MHT 0.8u): the tap NMOS turned on too late at ss_cold and the +62.5 mV cell moved
   to +22.5 mV (build/hB/r10ss). 5 kohm kept.

## Open
- Mismatch: 3-sigma of about 32 mV from five samples against 21 mV. Candidates are a longer latch NMOS (M5/M6,
  0.15 um2 today) and the pair area; both cost decision time.
- ss_cold: the +62.5 mV cell trips at +4.5 mV where the previous cell read 0. The -312.5 mV cell improved by 1.5 mV.
- tt: the slowest falling decision (456 ps, +62.5 mV cell) is 4 ps above the previous cell's slowest (452 ps,
  which also contained the cell's own stb inverter).
- Not run: reltol 1e-3, the hold at 5 MS/s (200 ns), mismatch at ss_cold and ff_hot.
- In the model bench's trips run (21 cells on the ladder with the converter's phase generators, stage 1's input at
  vcm and the others at vdd/2, a search to 0.5 mV in the bench, one thread; its 8-decision version by hand), every
  threshold tripped within -8.25 .. +3.75 mV of nominal at tt and ff_hot, but 12 to 35 mV toward zero at ss_cold
  (worst at +-187.5 mV, the middle cell at -0.25 mV). That alone takes the 21 mV offset budget; the cause is not
  isolated yet. The first decision after a 150 ns hold with the clock stopped also came out wrong at a clean level
  (stage 2 at tt), which matters for a clock that stops.
- In the model bench's runs with mismatch at ss_cold (a search of +-126 mV to 2 mV), sample 5 put stage 1's
  +187.5 mV cell at +122.5 mV: 65 mV off, beyond the 54 mV that the stage's redundancy takes, and the model shows
  the missing codes it leaves (6.16 bit for that sample).
