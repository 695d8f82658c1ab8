# pex: the simulation netlist of a drawn block, from its GDS (build/layout/CELL.gds, CELL from the
# environment's PEX_CELL). Run from the project root after the block's own script (make gds):
#   PEX_CELL=vco magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pex.tcl
# writes build/layout/CELL_flat.spice: the block flattened (the kit's device cells merged into it,
# as the sign-off's own extraction reads it), every device and every wiring capacitance
# (cthresh 0: none dropped), no wire resistance (the sign-off's default "c" style). No device is
# merged here: tools/pex_merge.py joins identical parallel devices into one with m, which changes
# no nominal figure, and writes the netlist the benches simulate (build/layout/CELL.spice).
crashbackups stop
drc off
set cell $::env(PEX_CELL)
cd build/layout
gds read $cell.gds
load $cell
# one flat cell: net names from the top cell's labels, no subcell boundaries in the wiring
flatten ${cell}_flat
load ${cell}_flat
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o ${cell}_flat.spice
quit -noprompt
