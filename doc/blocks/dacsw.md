# dacsw: half-unit and offset-unit plate switches

`.subckt dacsw vdd vss p1 p2 t1 t2 t3 t4 t5 t6 vrefp vrefn h1p h2p h3p h4p h5p h6p boffp h1n h2n h3n h4n h5n h6n boffn`
(schematic `xschem/dacsw.sch`).

Per half-unit j and side, a PMOS to vrefp and an NMOS to vrefn. While p2 is high: hjp to vrefp if tj else
vrefn; hjn to vrefn if tj else vrefp; all off while p2 is low. Per j, four kit gates make the four gate drives
and an interlock:
- gp = NAND3(gnb, tj, p2) drives the hjp PMOS; gpb = INV(gp) drives the hjn NMOS;
- gn = NOR3(p2b, tj, gpb) drives the hjp NMOS; gnb = INV(gn) drives the hjn PMOS.
A PMOS can turn on only after the NMOS of the same plate is off (gnb high), and an NMOS only after the PMOS is
off (gpb low): break-before-make by construction, whatever the gate delays, when tj changes inside p2.
The interlock input sits on the transistor next to each gate's output (it arrives last). Offset units:
boffp to vrefn in p1 (NMOS, gate p1) and to vrefp in p2 (PMOS, gate p2b); boffn mirrored (PMOS on p1b,
NMOS on p2); p1 and p2 never overlap.

Devices: 24 switches + 6 nand3_1 + 6 nor3_2 + 14 inv_1 = 128 MOSFETs.

| device | size | why |
|---|---|---|
| MPPj, MPNj (to vrefp) | 8u PMOS | ~490 ohm at vrefp (3.9 kohm um), equal to the NMOS: each half-unit carries the same current at the crossing, so equal Ron gives the same IR drop for every code |
| MNPj, MNNj (to vrefn) | 3.5u NMOS | ~500 ohm at vrefn (1.75 kohm um); RC 35 ps into 62.5 fF plus drains |
| MOPN/MONN, MOPP/MONP | 1u NMOS, 2u PMOS | 17.5 fF offset unit |
| XGNj | nor3_2 | the three-PMOS pull-up of nor3_1 was the slowest edge |

## Measured (deck `benches/blocks/sampling_tb.sp`, references through 20 ohm, 1 nH and 10 pF)
Settling is read against the local reference node, so the reference's own kick (all plates switching
together) is left out; delay is bit 50 % to plate at 0.6 V.
| figure | tt (build/run/sampling_tt) | ss_cold (build/run/sampling_ss_cold) | ff_hot (build/run/sampling_ff_hot) |
|---|---|---|---|
| plate within 1 mV, from p2 at 50 %: to vrefp / to vrefn | 780 / 538 ps | 925 / 1359 ps | 723 / 447 ps |
| plate error 0.55 ns after p2 starts: vrefp / vrefn side | -6.0 / -0.1 mV | -17.5 / +336 mV | -3.9 / -1.5 mV |
| bit to plate delay: tj falling to hjp / to hjn; tj rising to hjp | 386 / 414; 427 ps | 695 / 611; 507 ps | 244 / 300; 350 ps |
| time with both switches of a half-unit on (12 half-units, whole run) | 0 | 0 | 0 |
| time with a DAC switch on while p1 is above 50 % | 0 | 1.7 ns summed (~36 ps an edge) | 0 |
tt with reltol=1e-3 (build/run/sampling_tt_reltol1e-3): the same within 2 ps.

## Design failures
1. First cut with the interlock input on the NMOS next to ground in the NAND3, and nor3_1: bit-to-plate
   480 ps (tj falling to hjn) at tt. Fix: interlock input next to the output, nor3_2 for the gn pull-up:
   386 to 427 ps. Not enough: see open points.

## Open points
- Too slow for the ~0.3 ns settling budget: the path is three gates (NAND3 or NOR3, inverter, the other
  gate) before a switch turns on, then ~6 RC to 1 mV. At ss_cold the vrefn plate needs 1.36 ns. Narrower
  switches did not help (the gates, not RC, dominate: 6u/2.6u gave 756/639 ps in a variant run,
  build/run/sampling_var/a). Candidate: transistor-level gates sized for the switch loads instead of
  kit cells.
- At ss_cold the switches release ~36 ps after p1 is already above 50 % (p2 to p1 gap 0.2 ns in the bench).
- 128 MOSFETs per instance (three in the converter) is heavy; the skewed-gate version without interlock
  would be 96.
