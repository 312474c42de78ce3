# topsw: summing-node switches

`.subckt topsw vss vrefn vxp vxn p1e` (schematic `xschem/topsw.sch`).

Two NMOS, MTP (vxp to vrefn) and MTN (vxn to vrefn), gate p1e. p1e falls first: its edge is the sampling
instant of the MDAC. Both terminals sit at vrefn when the switch opens, so the injected charge does not depend
on the input; both sides inject the same charge, so the differential part cancels and the common part is an
offset. 2 MOSFETs.

| device | size | why |
|---|---|---|
| MTP, MTN | 12u / 0.13u, 3 fingers | ~150 ohm at Vgs = 0.85 V (kit DC sweep, 1750 ohm um at vrefn); the tops jump about 0.6 V above vrefn when the stage starts tracking a previous stage's rail preset, and at 4u they took about 3 ns back at ss_cold while the previous stage ramped (design notes, note 18) |

No half-size dummies: the cell has no vdd and no p1e complement to drive them, and the pedestal is common mode.

## Measured (deck `benches/blocks/sampling_tb.sp`, the whole sampling path of both sides, five conversions)
Pedestal: the summing node just after p1e falls (12.1 ns, before p1 falls), against vrefn. These figures are from
the 4u switches; at 12u the pedestal is about three times larger and still common mode (not rerun).
| figure | tt (build/run/sampling_tt) | ss_cold (build/run/sampling_ss_cold) | ff_hot (build/run/sampling_ff_hot) |
|---|---|---|---|
| pedestal, five inputs from -0.95 to +0.95 V differential | -7.95 to -8.04 mV, P and N within 0.1 mV | -6.8 mV | -9.7 mV |

## Open points
- ff_hot leakage: with a summing node held 0.3 V below vrefn for 12 ns (bench: code -3, input -0.95 V, output
  fixed), MTN conducts in weak inversion (its gate at 0 V is only ~0.04 V below the lower terminal) and the
  differential result is off by 32 mV (see the capdac note, Measured). A wider and longer device (6u / 0.3u) made it worse
  (76 mV). In the converter the node returns to vrefn at the crossing; the real error needs the stage bench.
  Candidates: a shorter hold at that level, or a switch whose off-state gate sits below both terminals.
