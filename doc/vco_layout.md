# VCO layout datasheet

<!-- picture: begin -->

## 1 Picture

Figure 1.1 shows cell spiral_vco as drawn in `build/gds/spiral_vco.gds`, with the kit's layer properties and with every exclusion layer hidden. `benches/layout_picture.py` drew it in the run that Table 1.1 names.

Table 1.1 Run of the picture

| Run | GDS | SHA-256 of the GDS |
|---|---|---|
| layout_picture 2026-12-25 14:05 UTC at commit 192becb | `build/gds/spiral_vco.gds` | `274f2854555799dc063e6d990944a764ffad87046bf15ab3a34b29a494da4e4f` |

![Figure 1.1 Layout of spiral_vco](vco_layout.png)

Figure 1.1 Layout of spiral_vco

<!-- picture: end -->

## 2 Spiral leads

The frequency plan holds each spiral lead to at most 30 um of TopMetal2 outside the IND marker, the lead_length under [tank] in `designs/vco.toml`. `rakcell check leads GDS [CELL]` flattens the cell and takes each merged piece of TopMetal2 outside the marker that shares an edge with it as a lead. Only TopMetal2 counts, so a lead that drops to a lower metal is measured to the drop, and in the VCO the TopMetal2 that continues from the spiral's stubs belongs to the same lead.

A lead's width is the length of its edges on the marker's edge. Its length is the greater of two measures, its bounding box's width plus height less that width, and its area over that width. Both give the extent of a straight lead and the centre line of a lead of one width whose bends all turn one way. The check fails on a lead over the limit, on a cell with no marker or no lead, and on a lead that runs to the cell's edge. It also fails on a lead it cannot measure, one that touches the marker at a point only, on two lines, or on a 45-degree flat.

Table 2.1 gives the check on the built spiral_vco, the GDS of Table 1.1, run at commit 192becb. The verdict is PASS.

Table 2.1 Leads of spiral_vco

| Lead | Net | Length (um) |
|---|---|---|
| lead1 | LA | 1.000 |
| lead2 | LB | 1.000 |

The spiral's leads stop 1 um past the marker's bottom edge, at the far edge of its IND pin boxes.

## 3 Mirrored spiral in LVS

The kit's LVS deck orders an inductor's two terminals by their position and not by the LA and LB labels. The case in `tests/cases/spiral_mirrored/` places spiral_vco flipped about the y axis in a top cell spiral_mirrored, with the spiral's port pins and labels flipped into the top cell, so LA's lead sits at x = 8.5 um where LB's was. Its schematic is spiral_vco's with the subcircuit renamed. Its configuration `spiral_mirrored.toml` runs signoff's lvs on the case and on spiral_vco unmirrored. The case is not part of CI.

Table 3.1 gives the outcome of `signoff run tests/cases/spiral_mirrored/spiral_mirrored.toml --only lvs`, signoff 1.6c, run at 2026-12-25 14:05 UTC at commit 192becb. signoff extracted both cells with the kit's KLayout deck, for their inductor. The deck's terminal order is read from its netlist `layout.cir` in the run folder `build/signoff/spiral_mirrored/cells/CELL/deck`.

Table 3.1 LVS of the spiral, unmirrored and mirrored

| Cell | Placement | SHA-256 of the GDS | Deck's terminals, in order | lvs |
|---|---|---|---|---|
| spiral_vco | unmirrored | `274f2854555799dc063e6d990944a764ffad87046bf15ab3a34b29a494da4e4f` | LA, LB, VSS | pass |
| spiral_mirrored | flipped about the y axis | `0ef554c242422882f099d742fd7f2ee41f94ddfe5a0c5239fd4859d160985782` | LB, LA, VSS | pass |

In both cells the deck's first terminal is the lead at x = -8.5 um. The mirrored case thus reaches netgen with LA and LB exchanged against the schematic, and netgen's report still ends in "Circuits match uniquely", as for spiral_vco. signoff's netgen setup declares pins 1 and 2 of the inductor permutable, and netgen's log of both cells shows "Model inductor_class0 pin 1 == 2". LVS therefore does not tell a spiral's LA from its LB.

The spiral model in `models/inductor.lib` joins LA and LB by one series chain with no element from its inner nodes to any other node, a crossing capacitor across the ports, and equal oxide and substrate branches at each port. Read that way, exchanging the ports leaves the model's behaviour unchanged. The VCO places its spiral unmirrored.
