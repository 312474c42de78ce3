# dacsw: half-unit and offset-unit plate switches

`.subckt dacsw vdd vss p1 p2 t1 t2 t3 t4 t5 t6 vrefp vrefn h1p h2p h3p h4p h5p h6p boffp h1n h2n h3n h4n h5n h6n boffn`
(xschem/dacsw.sch, netlist/dacsw.spice). 92 MOSFETs, all sg13_lv and drawn by hand (the first cut used kit cells,
128 MOSFETs).

Per half-unit j and side, a PMOS to vrefp and an NMOS to vrefn. While p2 is high, hjp goes to vrefp if tj else to
vrefn, and hjn to vrefn if tj else to vrefp. All switches are off while p2 is low. The offset units are as before:
boffp on vrefn in p1 (NMOS on p1) and on vrefp in p2 (PMOS on p2b), boffn mirrored (PMOS on p1b, NMOS on p2).

In stage_core the cell's p2 pin is driven by the phase generator's p2d, which rises about 1 ns after the stage's p2
(1.3 ns at ss_cold), once the comparators have decided, and falls with it. The plates float until then, so the array
never carries the previous conversion's code (design notes, note 18). The figures below are against the cell's own
p2 pin.

## Gate drive
Per j, ten devices make the four switch gates:
- gp = not tj, only in p2: an inverter whose NMOS source sits on p2b (MGPU, MGPD), plus MGPK, which holds gp high
  while p2 is low. gp drives the hjp PMOS.
- gn = not tj, only in p2: an inverter whose PMOS source sits on p2 (MGNU, MGND), plus MGNK, which holds gn low while
  p2 is low. gn drives the hjp NMOS.
- gpb = not gp drives the hjn NMOS, gnb = not gn drives the hjn PMOS.

Using the phase as the gate's supply saves the series device of a NAND or NOR. The p2b inverter is the source rail
of the six gp pull-downs, so its NMOS is 6u.

Break-before-make comes from the references, not from an interlock. A PMOS switch conducts only with its gate below
about vrefp - 0.4 = 0.45 V, and an NMOS switch only with its gate above about vrefn + 0.4 = 0.75 V. When tj
changes, the outgoing switch therefore turns off early in its gate's swing and the incoming one turns on late in
its own. Each gate is also skewed the same way: the edge that turns a switch off is the strong one (MGPU, MGND,
MIPD, MINU) and the edge that turns one on is weaker (MGPD, MGNU, MIPU, MIND).

Each tj input carries 6 um of gate (MGPU 2u, MGPD 1.5u, MGND 1.5u, MGNU 1u), the comparator's output load.

| device | size | why |
|---|---|---|
| MPPj, MPNj (to vrefp) | 8u PMOS | about 490 ohm at vrefp, equal to the NMOS: every half-unit carries the same current at the crossing, so equal Ron gives the same IR drop for every code |
| MNPj, MNNj (to vrefn) | 3.5u NMOS | about 500 ohm at vrefn |
| MGPU / MGPD / MGPK | 2u / 1.5u / 1u | gp rises fast (switch off), falls slower; MGPK also lifts gp at the end of p2 |
| MGND / MGNU / MGNK | 1.5u / 1u / 0.3u | gn falls fast, rises slower; MGNK only holds gn low outside p2 |
| MIPU / MIPD | 1.5u / 3u | gpb falls fast |
| MINU / MIND | 4u / 1.2u | gnb rises fast into the 8u PMOS gate |
| MI2P / MI2N | 3u / 6u | p2b, source rail of the gp pull-downs |
| MOPN, MONN / MOPP, MONP | 1u / 2u | 17.5 fF offset unit |

## Measured
Bench benches/blocks/dacsw_tb.sp: one MDAC's plates (two bootsw, capdac, topsw) with the references through 20 ohm,
1 nH and 10 pF, bits from kit inverters changing 0.5 ns after p2 rises, the p2-to-p1 gap 0.15 ns (the shortest, at
ff_hot). Settling is read against the local reference node. Runs: build/hB/run_dacsw_tt, run_dacsw_ss_cold,
run_dacsw_ff_hot.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| plate within 1 mV after its gate's 50 % crossing, PMOS to vrefp, ps | 358 / 372 | 465 / 596 | 282 / 283 |
| same, NMOS to vrefn, ps | 284 / 391 | 670 / 809 | 193 / 244 |
| same, from the sampled input at p2 start (h1p to vrefp / h6p to vrefn), ps | 512 / 351 | 724 / 721 | 416 / 205 |
| plate within 5 mV, slowest of the six cases, ps | 297 | 659 | 217 |
| bit (50 %) to plate (0.6 V), tj falling / rising, ps | 213 / 188 | 456 / 273 | 128 / 146 |
| shoot-through charge, half-units 2 and 4 over the run, fC | 0.0002 | 0.00001 | 0.011 |
| time with both switches of a half-unit on (gate thresholds as below) | 0 | 0 | 0 |
| last switch off after p2 falls (PMOS gate above 0.5 V, NMOS gate below 0.7 V), ps | 159 | 277 | 100 |
| supply power (vdd), uW | 32 | 25 | 42 |

In each row with two figures the first is the half-unit's positive plate and the second its negative plate (one
inverter further from tj). Shoot-through is the charge that flowed from vrefp to vrefn through a plate while both of
its switches conducted the same way, from the devices' drain currents.

The previous kit-cell version, on its own bench (benches/blocks/sampling_tb.sp), took 386 to 427 ps from bit to
plate at tt and 507 to 695 ps at ss_cold.

## Design failures
1. First cut (kit cells) with the interlock input on the NMOS next to ground in the NAND3, and nor3_1: bit-to-plate
   480 ps at tt. Interlock next to the output and nor3_2 gave 386 to 427 ps, still three gates before a switch
   turned on. Replaced by this drive.
2. Hand-drawn drive with the turn-on edges as strong as the turn-off edges (MIND 2u): both switches of a negative
   half-unit on for 9 to 39 ps per change, 0.5 fC of shoot-through at tt. Fix: skew every gate towards its turn-off
   edge.
3. gp pull-down of 0.75u on a 2u p2b NMOS: when five bits changed at once, gp was still at 0.05 V 250 ps after its
   50 % crossing, and the PMOS switch's resistance kept a slow tail on the plate. Fix: MGPD 1.5u, p2b NMOS 6u.

## Open
- Settling to 1 mV within 0.3 ns after the gate moves holds at ff_hot in five of the six cases, at tt in one
  (284 to 512 ps), and at ss_cold in none (465 to 809 ps). To 5 mV it holds at tt and ff_hot. About 6.5 RC of the
  switch (500 ohm into 62.5 fF and the drains) already takes 250 ps, so 1 mV in 0.3 ns needs wider switches and
  stronger gates, which loads the comparator outputs and p2.
- The last switch turns off 159 ps (tt), 277 ps (ss_cold) and 100 ps (ff_hot) after p2 falls. That fits inside the
  phase generator's gaps of 0.25, 0.3 and 0.15 ns, but at ss_cold with only 23 ps to spare.
- Not run: reltol 1e-3, mismatch.
