# bootsw: bootstrapped plate switches of one MDAC side

`.subckt bootsw vdd vss in ck o1 o2 o3 o4 o5 o6 o7` (schematic `xschem/bootsw.sch`).

One boost circuit drives the gates of seven NMOS plate switches from `in` to o1..o6 (the six 62.5 fF
half-units) and o7 (Cf, 125 fF) while ck (p1) is high. In hold the boot cap CB is charged to vdd (MC, MRA);
in track its bottom is lifted to `in` (MB) and its top drives the gates (MT), so Vgs stays at about the boost.
Sequencing by three kit inverters (ckb, ckd, ckdb):
- track start: MT turns on with ck (MGN), the gate discharge is blocked by MD2A (gate pg, low once MT is on),
  and MRB keeps the cap bottom at vss until ckdb falls, so the gate charge is not drawn through a floating
  cap bottom;
- hold start: MRA pulls the cap bottom down one gate delay after ck falls and the top and the gates follow it
  through MT; the gate discharge (MD1 cascode at vdd, MD2B on ckdb, MD2A on pg) starts only later, so MD1 never
  has the boosted gate on one side and a grounded node on the other; MDP holds mid at vdd whenever the
  discharge is off.
- PMOS helpers MH1..MH7 (gate ckb) conduct above ~0.5 V, where body effect raises the NMOS Ron.

Devices: 26 MOSFETs + 3 kit inverters (inv_4, inv_1, inv_1: 6 MOSFETs) = 32 MOSFETs, one cap_cmim.

| device | size | why |
|---|---|---|
| MS1..MS6 / MS7 | 4u / 8u (ng=2), L 0.13u | Ron 208..235 ohm at tt over 0.25..0.9 V; MS7 twice: the same RC into 125 fF |
| MH1..MH6 / MH7 | 2u / 4u PMOS | flatten Ron: 42 % spread without them, 13 % with |
| CB | 20u x 20u, ~600 fF | ~5x the gate load; boost 1.02 V at tt |
| MT, MGN | 4u PMOS, 2u | the gates follow the cap top closely when the bottom falls (limits MB gate-drain) |
| MRA, MRB | 3u each | cap bottom down at hold start; held at vss at track start |
| MD1, MD2A, MD2B | 4u each | gate below 0.3 V 0.3 ns after ck falls at tt |

## Measured (deck `benches/blocks/bootsw_tb.sp`, one 550 ns transient from all-zero nodes)
| figure | tt (run build/run/bootsw_tt) | ss_cold (build/run/bootsw_ss_cold) | ff_hot (build/run/bootsw_ff_hot) |
|---|---|---|---|
| Ron o1, in = 0.25 / 0.55 / 0.9 V | 208 / 232 / 235 ohm | 273 / 322 / 334 ohm | 204 / 213 / 206 ohm |
| Ron o1, in = 0 / vdd | 194 / 235 ohm | 248 / 334 ohm | 195 / 198 ohm |
| Ron o7 | half of o1 at every level | same | same |
| Ron spread over 0.25..0.9 V, (max-min)/min | 13.2 % | 22.8 % | 4.6 % |
| boosted Vgs (steady, in = 0.6 V) | 1.024 V | 0.937 V | 1.104 V |
| start-up: cycles until the boosted gate holds 95 % | 2 | 2 | 2 |
| gate below 0.3 V after ck falls (in = 0.85 V) | 299 ps | 464 ps | 227 ps |
| gate at 1.0 V after ck rises (in = 0.6 V) | 199 ps | 338 ps | 135 ps |
| largest gate-source, gate-drain or drain-source voltage, whole run | 1.437 V | 1.380 V | 1.564 V |
| largest bulk pair (junction or gate-bulk) | 2.21 V | 2.02 V | 2.41 V |
| supply power at 40 MHz | 11.2 uW | 8.9 uW | 14.0 uW |

The start-up figure: supply and ck rise together at t = 0 with all nodes at zero; the first track phase reaches
27 % (tt) of the steady boost, the second 99.8 %. The stress transient includes cycles with `in` at 0 and
at vdd for a whole cycle and with `in` jumping to vdd and to 0 early in track (stage-2/3 rail presets).
The same deck at tt with reltol=1e-3 (run build/run/bootsw_tt_reltol1e-3) gives the same figures to 4 digits.

## Design failures
1. NMOS-only switch: Ron rose 42 % from 0.25 to 0.9 V at tt (body effect, and the boost falls with `in`
   through grounded parasitics). Fix: PMOS helpers on ckb and a larger CB: 13 %.
2. Gate discharge through a cascode at vdd pulled its middle node to ~0.3 V while the gate was still at
   in + boost: 1.82 V drain-source on MD1 at tt with in = vdd. Fix: pull the cap bottom down first (the gate
   follows through MT), start the discharge two gate delays later (MD2B on ckdb) and only with MT off (MD2A
   on pg), hold mid at vdd otherwise (MDP on ckdb): 1.44 V at tt.
3. The cap bottom floated to -0.47 V at track start: the gate drew its charge from the cap before MB
   conducted, with the bottom switch already off, and a crowbar from the cap top through MT and the still-on
   discharge path drained it. Fix: MRB holds the bottom until ckdb falls, MT turns on with ck (MGN 2u), the
   discharge is blocked by pg: -0.1 V at tt, -0.24 V at ff_hot.

## Open points
- ff_hot: 1.564 V across MRB gate-drain, 1.52 V on MB gate-drain and on MGN/MPU (pg): still above the
  1.45 V row. Cause: the cap bottom still dips to -0.24 V at track start, and at hold start the bottom falls
  faster than the gate. Candidates: a later MRB release (one more delay), a slower MRA, a larger MT.
- The gate-bulk of every switch and the drain-bulk of MD1 see in + boost (2.4 V at ff_hot) whenever
  `in` is high; that is across an inverted channel or a reverse junction, not the oxide, but it is over
  1.45 V if the row counts bulk pairs.
- Ron at ss_cold: 334 ohm (over 300) and 23 % spread.
- Turn-off 0.3 to 0.46 ns after ck falls, longer than the 0.15 to 0.3 ns gap: the switches are still partly on
  when dacsw starts driving the plates (the tops are already sampled; the input source sees a short kick).
