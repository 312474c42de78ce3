# bdcin: dummy comparator input

`.subckt bdcin vdd vss inp inn tp tn vrefn p1 p1b p1e` (xschem/bdcin.sch, netlist/bdcin.spice).

The sampling network of one bdc and nothing else: the two 20 fF cap_cmim, the input and tap transmission gates,
the top-plate switches to vrefn and the 5 kohm rppd in the p1b line, with the same devices and sizes as in bdc, so
inp, inn, tp and tn see exactly the loads of a real comparator. 10 MOSFETs.

Three of them stand on stage 3's output beside the flash, in place of three full comparators whose outputs nobody
read, so that stage 3 drives the same load as stages 1 and 2 (six comparator inputs and a stage's sampling
network). They take the flash's phases (p1, p1b, p1e) and tp = tn = t0.

The top plates carry no input pair, so their parasitic is about 6 fF lower than in bdc: a top follows 0.98 of a
bottom step instead of 0.76 (a short check deck, build/hB/chk_bdcin). The inputs see that difference only between
the falls of p1e and p1 (0.1 ns), while the bottoms still track with the tops floating.

No bench of its own: the cell is the bdc's input network copied device for device (see the bdc note).

The input gates follow the comparator's: 2u/4u (the comparator's note).
