# cfsw: Cf bottom plate to the stage output

`.subckt cfsw vdd vss bf out p2` (schematic `xschem/cfsw.sch`).

A transmission gate cannot meet the Ron-variation row at a sane size: its Ron peaks at mid-rail about 3 to 4
times its minimum, so an 80 ohm spread needs ~27 ohm minimum (40u/80u, far too much junction capacitance on
the output). cfsw is therefore bootsw's boost circuit with one switch: an NMOS bootstrapped on `out`
(MS, 8u), a PMOS helper on p2b (MH, 4u), a 180 fF boot cap and the same sequencing (three kit inverters on p2).
`out` is the boost reference because it is the driven node (ramp and presets).

Devices: 14 MOSFETs + inv_2 and two inv_1 (6 MOSFETs) = 20 MOSFETs, one cap_cmim (11u x 11u, ~180 fF).

| device | size | why |
|---|---|---|
| MS | 8u (ng=2) | Ron ~110 ohm: 15 uA through it gives < 2 mV of lag |
| MH | 4u (ng=2) PMOS | flattens Ron above ~0.5 V |
| CB | 11u x 11u | ~5x the gate load of MS and MB |
| others | half the bootsw sizes | one switch instead of seven |

## Measured (deck `benches/blocks/sampling_tb.sp`, a probe instance with Cf (two 6.4u units) on bf and
15 uA drawn from bf during p2, out stepped 0.25 to 0.85 V, one level a cycle)
| figure | tt (build/run/sampling_tt) | ss_cold (build/run/sampling_ss_cold) | ff_hot (build/run/sampling_ff_hot) |
|---|---|---|---|
| Ron at out = 0.25 / 0.40 / 0.55 / 0.70 / 0.85 V | 107 / 112 / 118 / 119 / 118 ohm | 144 / 152 / 165 / 170 / 169 ohm | 105 / 107 / 108 / 106 / 104 ohm |
| Ron variation over 0.25..0.85 V | 11.9 ohm | 25.7 ohm | 3.4 ohm |
| IR lag change at 15 uA | 0.18 mV | 0.39 mV | 0.05 mV |
tt with reltol=1e-3 (build/run/sampling_tt_reltol1e-3): 10.8 ohm.

## Open points
- Terminal-pair voltages were not measured for cfsw; it shares bootsw's sequencing, whose ff_hot stress is
  1.56 V (see the bootsw note, Open points), and `out` swings rail to rail at every preset.
- Turn-on and turn-off times were not measured separately; cfsw's Ron is read 3 ns into p2.
