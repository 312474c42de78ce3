* The converter's leaf cells (netlists made by make netlist) and the kit's standard cells, for the benches.
* Under the sign-off command these definitions are replaced by its own copies of the same cells.
.include sg13g2_stdcell.spice
.include ../netlist/clkbuf.spice
.include ../netlist/phasegen.spice
.include ../netlist/bias.spice
.include ../netlist/ladder.spice
.include ../netlist/bootsw.spice
.include ../netlist/topsw.spice
.include ../netlist/capdac.spice
.include ../netlist/dacsw.spice
.include ../netlist/cfsw.spice
.include ../netlist/zcd.spice
.include ../netlist/ramp.spice
.include ../netlist/bdc.spice
.include ../netlist/bdcin.spice
