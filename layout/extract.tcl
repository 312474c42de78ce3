# flat extraction, capacitance only, of a drawn cell with an isolated p-well (make layout)
# Magic joins the well's devices into one body net only in a flattened cell.
set cell $env(EXTRACT_CELL)
set out [file normalize $env(EXTRACT_OUT)]
drc off
gds read [file normalize $env(EXTRACT_GDS)]
load $cell
flatten ${cell}_flat
load ${cell}_flat
cd [file dirname $out]
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $out
quit -noprompt
