# bootsw: bootstrapped plate switches of one MDAC side

`.subckt bootsw vdd vss in ck o1 o2 o3 o4 o5 o6 o7` (schematic `xschem/bootsw.sch`).

One boost circuit drives the gates of seven NMOS plate switches from `in` to o1..o6 (the six 62.5 fF
half-units) and o7 (Cf, 125 fF) while ck (p1) is high. In hold the boot cap CB is charged to vdd (MC, MRA);
in track its bottom is lifted to `in` (MB) and its top drives the gates (MT), so the gate sits about one boost
above `in`.

The switches, MB and MWI sit in one isolated p-well (wl, nBuLay, the kit's isolbox DW with its n-ring on vdd).
While tracking, MWI ties the well to `in`, so the switches have no body effect and their gate-bulk voltage is
the boost, not `in` plus the boost. In hold, MWZ grounds the well. It must not stay on `in`, because stages 2
and 3 see the previous stage's rail preset (0 or VDD) on `in` during their hold while the plates sit on the
references, and the plate junctions would then conduct.

The switch gate is never pulled down from `in` plus the boost. At hold start the cap bottom is pulled to vss
first (MRA on ckb) while MT stays on (pg held on the falling bottom by MGN2 until ckd falls), so the gates
follow the cap top down to about vdd. Only then is MT turned off (MPU1 and MPU2, on when ck and ckd are both
low) and the gates discharged through the cascode MD1 (MD2B on ckdb, MD2A on pg), and the well grounded
(MWZ on ckdb). At track start MT turns on with ck (MGN1) while MRB holds the cap bottom at vss until ckdb falls.

Sequencing uses three kit inverters: ckb (one gate delay), ckd (two) and ckdb (three).

Devices: 24 MOSFETs + 3 kit inverters (inv_4, inv_1, inv_1: 6 MOSFETs) = 30 MOSFETs (32 before), one
cap_cmim, one isolbox.

| device | size | why |
|---|---|---|
| MS1..MS6 / MS7 | 4u / 8u (ng=2), L 0.13u, in wl | Ron 195..275 ohm over 0.25..0.9 V at all corners; MS7 twice: the same RC into 125 fF |
| MWI / MWZ | 1u / 1u | well on `in` while tracking, on vss in hold |
| DW | isolbox 18.7u x 7.85u | the isolated well of MS1..MS7, MB and MWI, as drawn |
| CB | 20u x 20u, ~600 fF | ~5x the gate load; boost 1.02 V at tt |
| MB | 2u | cap bottom to `in`; holds it near vss while the gates take their charge at track start |
| MT | 4u PMOS | the gates follow the cap top down at hold start |
| MRA / MRB | 4u / 6u | cap bottom down at hold start; held at vss at track start (dip within 0.1 V) |
| MPU1, MPU2 / MGN1, MGN2 / MGP | 1u, 1u / 2u, 2u / 1u | MT on from ck rising to ckd falling |
| MD1, MD2A, MD2B | 4u each | gate below 0.3 V 0.22 ns (ff_hot) to 0.49 ns (ss_cold) after ck falls |

The PMOS helpers of the first cut (MH1..MH7 on ckb) are gone: without body effect the NMOS alone is flat
within 11 %.

## Measured

Deck `benches/blocks/bootsw_tb.sp`, one 550 ns transient from all-zero nodes, with the corner lines changed
(runs in build/hC/r_n3_tt, r_n3_ss, r_n3_ff, from the netlist of this schematic). The terminal-pair figures
come from every node of the cell written by that run.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Ron o1 over 0.25..0.9 V (min / max) | 195 / 209 ohm | 248 / 275 ohm | 197 / 206 ohm |
| Ron spread over 0.25..0.9 V, (max-min)/min | 7.3 % | 10.8 % | 4.9 % |
| boosted Vgs (steady, in = 0.6 V) | 1.020 V | 0.934 V | 1.097 V |
| start-up: cycles until the boosted gate holds 95 % | 2 | 2 | 2 |
| gate below 0.3 V after ck falls (in = 0.85 V) | 317 ps | 494 ps | 239 ps |
| gate at 1.0 V after ck rises (in = 0.6 V) | 206 ps | 353 ps | 139 ps |
| largest gate-source, gate-drain, drain-source or gate-bulk voltage, whole run | 1.358 V | 1.279 V | 1.433 V |
| supply power at 40 MHz | 10.3 uW | 8.2 uW | 13.0 uW |

At ff_hot the largest pairs are the gate-bulk of MPU2 and the gate-source of MDP and MGP (overshoot of the
inverter outputs ckd and ckdb beyond the rails, 1.43 V) and the gate-drain of MRB at track start (1.42 V).
The start-up bench (`benches/startup.sp`, the cell on its real array) prints the same figure as stress_v, with
the input taken to 0 V and to VDD after its start-up part: 1.369 V at tt, 1.284 V at ss_cold and 1.434 V at
ff_hot, settle_cycles 2 at each (runs build/hC/su_tt, su_ss, su_ff, by hand with the corner lines changed).
With the planted weak recharge device the same deck gives settle_cycles 11 at ss_cold (build/hC/su_fault_ss).

## Design failures
1. NMOS-only switch on a grounded bulk: Ron rose 42 % from 0.25 to 0.9 V at tt. The first fix was PMOS helpers
   and a larger CB (13 % at tt, 22.8 % at ss_cold). The switches now sit in a well tied to `in`: 7 to 11 %.
2. Gate discharge through a cascode at vdd pulled its middle node to ~0.3 V while the gate was still at
   in + boost: 1.82 V drain-source on MD1 at tt with in = vdd. Fix: pull the cap bottom down first, start the
   discharge two gate delays later (MD2B on ckdb) and only with MT off (MD2A on pg), hold mid at vdd otherwise
   (MDP on ckdb).
3. 1.56 V at ff_hot (the first cut's MRB gate-drain, MB gate-drain, MGN and MPU). At hold start MPU turned MT
   off as soon as ck fell, so the gate stayed at 1.9 V while the cap bottom went down and MB fought MRA. At
   track start the cap bottom dipped to -0.24 V while the gates drew their charge. Fix: MT stays on until ckd
   falls (MPU1/MPU2 in series, MGN2), MRA 4u, MRB 6u, MB 2u. Moving MT's turn-on to ckd made the dip worse
   (-0.40 V), and an inv_2 for ckdb released MRB earlier (1.48 V), so both were dropped.
4. Gate-bulk of every switch reached in + boost (2.4 V at ff_hot) with the bulk on vss. Fix: the isolated well.

## Open points
- The ff_hot figure leaves 17 mV to the 1.45 V row, taken mostly by inverter output overshoot.
- Every deck that instantiates this cell needs the kit's diode library (`.lib cornerDIO.lib`) for the isolbox;
  the sign-off supplies it, hand runs of decks that do not load it stop.
- The isolbox junction (well to n-ring) is charged from `in` at each track start.
- The hold start discharges `in`. With `in` on an undriven 1 pF node (the testbench's cycles 6 to 18), it
  falls by 34 to 292 mV at tt and 46 to 268 mV at ff_hot within 2 ns of ck falling (build/hE/r_cur_tt,
  r_cur_ff). Most of it flows through MB into MRA: the cap bottom is pulled to vss while the gate still rides
  on the cap top, so MB is on with a full boost (35 to 240 fC at tt). MWI into MWZ adds only a few fC in
  this testbench (build/hE/hp_old_tt, hp_old_ff, with ammeters). MB must be turned off by the clock
  instead of the boosted gate before the cap bottom falls. A trial with MB as a clocked transmission gate
  and the well tied to the cap bottom closed both paths (MB path within 3 fC), but it did not yet hold the
  1.45 V row at ff_hot with margin or the 15 % flatness at ss_cold, and it delayed the turn-off (build/hE).
- Even with both paths closed, the switches' own channel charge and the well junctions leave `in` 40 to
  85 mV lower 2 ns into the hold, because the plate tops are already open and the charge can only go to
  `in`. Cancelling it needs compensation on `in`, which also loads the previous stage's ramp.
