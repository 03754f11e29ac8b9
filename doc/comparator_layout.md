# Comparator layout

The comparator (preamp, latch, set-reset latch and the latch's clock inverter) is one Magic cell, drawn by layout/comparator.tcl. The script places the kit's device generators (nfet_01v8, pfet_01v8 and cap_mim_m3_1) and draws every wire itself. `make layout` runs it headless and writes build/layout/comparator.gds, and `make picture` renders the picture below from that GDS.

![Comparator layout](comparator_layout.png)

## Floorplan

The devices sit in five rows, mirrored about x = 0. Every device keeps the tap ring that the generator draws, and devices of equal height abut so that their rings merge. One n-well covers both PMOS rows.

| Row, bottom to top | Devices, left to right | Faces |
|---|---|---|
| 0 | input pair: dummy, A, B, B, A, dummy | down |
| 1 | dip pull-down, outp NMOS, preamp tail, outn NMOS, din pull-down | up |
| 2 | dip reset, outp PMOS, latch tail, outn PMOS, din reset | down |
| 3 | set-reset PMOS around the clock inverter PMOS | up |
| 4 | set-reset NMOS around the clock inverter NMOS | down |

The input pair is common-centroid in one row. Each input device is two 2-finger units of 3 um by 0.4 um with the drain in the middle, so a device has four fingers, and the units run A B B A, which puts both centroids on the axis. A dummy unit with every terminal on vss closes each end. The integration capacitors (2 um by 2 um MIM) sit beside row 1, mirrored, with their bottom-plate contacts on the outside.

## Wiring

A device that faces up has its gate contacts on top and leaves its source and drain strips free at the bottom, and one that faces down is the other way round. Every terminal reaches a horizontal metal2 track in the channel next to its row through a metal1 stub and a via. Because the rows face alternately, each channel takes either the gates of both its rows or the sources and drains of both, and a net that both rows reach gets one track. Nets that meet in more than one channel are joined by a vertical metal3 spine placed next to their devices. Mirrored nets (dip and din, outp and outn, q and qb, and the set-reset latch's inner nodes) take mirrored spines and share a track height where they do not overlap, so dip and din are routed alike from the input pair to the latch pull-downs, the resets and the capacitors. Metal4 takes each capacitor's top plate to its spine, and the vss spine runs through the bottom plates.

Where a supply strip crosses its device's tap ring, a contact ties the ring to that strip. This ties the p-substrate to vss and the n-well to vdda.

## Ports

| Port | Label |
|---|---|
| inp, inn | metal2, on their tracks under the input pair |
| clk, q, qb, vss | metal3, on their spines |
| vdda | metal2, on its track between the PMOS rows |

## Results

These figures are from `signoff run signoff/comparator.toml -j 2` on this layout. The decision is simulated on the extracted netlist (capacitance only), with the interface buffers and the clock gate also extracted.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | clean |
| LVS, Netgen | match |
| Size | 22.46 um by 34.82 um (782 um2) |
| Extracted wiring capacitance | 80.1 fF |
| Decision at 1 mV overdrive, tt | 2.21 ns |
| Decision at 1 mV overdrive, ss_cold | 2.94 ns |
| Decision at 1 mV overdrive, ff_hot | 1.91 ns |

The schematic decided in 1.68 ns, 2.12 ns and 1.48 ns at the same corners, with 1 fF to 2 fF of estimated wiring a node. The extracted latch outputs carry about 10 fF of wiring each, and the integration nodes about 8 fF each.

The planted layout fault (tests/faults/cap_via_dropped.patch) leaves out the via3 under each capacitor strap, so both top plates float. LVS catches it.
