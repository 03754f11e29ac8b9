# Array layout

Each capacitor array (cdac: 1024 MIM units, their drivers and the range isolation gates) is one
Magic cell, drawn by layout/cdac.tcl, and the converter's netlist holds it twice (P and N). The
script reads the unit counts and every transistor's size from circuits/cdac.sp, places the kit's
device generators for the transistors, and draws the units and every wire itself. It sources
layout/geometry.tcl, the few helpers that it shares with layout/comparator.tcl. `make layout` runs
it headless and writes build/layout/cdac.gds, and `make picture` renders the picture below from
that GDS. The cell is 300.8 um by 169.7 um, and Magic's full rules find no error in it (the size
and the error count that the script prints in `make layout`).

![Array layout](cdac_layout.png)

## Units

The 1024 units (1023 of the bits and range groups, and one dummy) are 2 um by 2 um on a grid of
32 columns at 3.6 um and 32 rows at 3.8 um, the spacing that the MIM rules ask between one unit's
metal3 plate and the next one's capm. A ring of 132 dummy units surrounds the grid, each with its
bottom plate and its top plate on vss.

| Bits | Where |
|---|---|
| 9, 8, 7, 6 | whole column pairs, each pair mirrored about the centre line (bit 9 in eight pairs, bit 8 in four, bit 7 in two, bit 6 in one) |
| 5 to 0 and the dummy | the centre pair, nested about the centre four units a step outward, bit 5 outermost |
| range units (17 a group) | spread over the columns of their bit (rngh over bit 9's, rngl over bit 8's) in point-symmetric pairs |

Every bit fills whole columns or symmetric places about the centre, so each bit's centroid lies on
the array's centre, and so does each range group's.

## Wiring

A unit's bottom plate is its metal3 plate. Plates of the same net that sit one above the other in
a column are joined on metal3, and each unit drops through a via2 to a metal2 track of its net
under its column. The tracks run down to one metal3 bus line a net under the array, and each bus
line reaches the row of transistors below through one metal4 link. The top plate is a metal4
strip over each column, joined by metal4 bars along the dummy rows above and below the grid and
led out between the two centre columns, so it crosses only its own array's bottom plates and the
vss bands of the dummy ring.

The transistors sit in one row under the array in the netlist's order: the drivers of bits 9 to 0
(pre-driver PMOS and NMOS, then the driver PMOS from vref and NMOS), the isolation gate control
and the two isolation gates. Their sources and drains rise to metal3 lines above the row and
their gates drop to metal2 lines below it. The row is about 2.5 times as wide as the grid with its ring, because the
bit 9 and bit 8 drivers have 104 and 87 PMOS fingers of 1 um.

## Extraction

The benches simulate build/layout/cdac.spice, which `make layout` writes: layout/extract.tcl
extracts the flattened cell with capacitance only and no coupling threshold, and
stoke/fingers.py merges the fingers of each transistor into one instance with m, keeping each
net's junction area and perimeter as extracted and every MIM unit its own device. Without the
merge the two arrays held 760 transistors instead of 116, and one conversion took about four and a
half times as long (doc/failures.md, Whole converter). signoff/cdac.toml checks DRC and LVS of the
cell, checks that this netlist matches the schematic, and judges array_dnl on the array alone.
