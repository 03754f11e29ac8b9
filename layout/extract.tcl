# Capacitance-only extraction of a drawn cell, with each transistor's fingers merged into one
# instance (m). Every MIM unit stays its own device, and no coupling capacitance is dropped.
# From the project root, for build/layout/CELL.gds:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl CELL
# The netlist goes to build/layout/CELL.spice.

set cell [lindex $argv end]
set out build/layout/extract
file mkdir $out
crashbackups stop
drc off
gds readonly true
gds read build/layout/$cell.gds
if {[cellname list exists $cell] eq 0} {
    puts "error: build/layout/$cell.gds holds no cell $cell"
    quit -noprompt
}
# Flattened first, so that diffusion shared between a device's fingers counts once
load $cell
flatten ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell
select top cell
cd $out
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o ../${cell}_fingers.spice
puts "extracted build/layout/${cell}_fingers.spice"
quit -noprompt
