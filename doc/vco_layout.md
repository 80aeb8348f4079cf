# VCO layout datasheet

<!-- picture: begin -->

## 1 Picture

Figure 1.1 shows cell vco as drawn in `build/gds/vco.gds`, with the kit's layer properties and with every exclusion layer hidden. `benches/layout_picture.py` drew it in the run that Table 1.1 names.

Table 1.1 Run of the picture

| Run | GDS | SHA-256 of the GDS |
|---|---|---|
| layout_picture 2026-12-25 15:36 UTC at commit e0fb54c | `build/gds/vco.gds` | `9e512cf0b8bc1c40eb4f7cb8c3154c4ed818b84cf9ef696e7a8a21b172596034` |

![Figure 1.1 Layout of vco](vco_layout.png)

Figure 1.1 Layout of vco

<!-- picture: end -->

## 2 Floorplan

The VCO is one cell, drawn by `src/rakcell/blocks/vco_layout.py` from the design files, with no hand-drawn shape. The spiral's centre is the cell's origin and x = 0 is the differential axis, with OUTP on the left and OUTN on the right. The spiral sits above the core, unmirrored, with its two leads facing down into it. Each lead drops through a TopVia2 array onto a TopMetal1 tank bar 8 um high, and the bars run out to two TopMetal1 side buses, 8 um wide at x = -75 and 75 um.

Under the bars the parts come in rows, all inside one substrate ring 200 um wide. The varactor cell sits on the axis just below the bars. Its output tabs rise on Metal5 to the bars, and the fixed MIMs sit under the side buses at the same height, their top plates part of the buses. Beside the varactor, a hold switch on each side has its own n-well ring at VDD. Four Metal3 rails under the varactor carry VBIAS, RELEASE, VDD and VTUNE across the block. The NMOS pair and then the PMOS pair follow, each in its own ring, so that the active core sits next to the tank. The PMOS pair's coupling MIMs are a mirrored pair beside it, with their rppd gate resistors below their outer corners on a VGATE rail. The bank comes last on the axis, with Metal5 straps from its plates to the side buses. The bias cell sits below the substrate ring, centred, on one VDD connection, in a substrate ring of its own 2 um from its edge.

Table 2.1 gives each placed part's box in the top cell, read from `build/gds/vco.gds` of Table 1.1.

Table 2.1 Placed parts, um

| Part | Cell | x from | x to | y from | y to |
|---|---|---|---|---|---|
| spiral | spiral_vco | -151.63 | 151.63 | -151.63 | 151.63 |
| varactor | varactor | -29.55 | 29.55 | -200.86 | -163.26 |
| fixed MIMs | cmim 26.63 um | -88.92, 61.09 | -61.09, 88.92 | -193.46 | -165.63 |
| hold switches | vco_hold, the right one mirrored | -36.55, 31.55 | -31.55, 36.55 | -197.74 | -191.76 |
| NMOS pair | pair_nmos | -8.41 | 8.41 | -225.66 | -215.66 |
| PMOS pair | pair_pmos | -22.90 | 22.90 | -257.47 | -247.05 |
| coupling MIMs | cmim 36 um | -66.10, 28.90 | -28.90, 66.10 | -270.86 | -233.66 |
| gate resistors | rppd 0.5 by 7.7 um | -62.55, 61.65 | -61.65, 62.55 | -282.78 | -273.86 |
| bank | bank | -17.13 | 16.13 | -388.79 | -290.78 |
| bias | bias | -52.44 | 52.44 | -437.60 | -399.42 |
| bias ring | substrate ring in the top cell, outer edge | -55.04 | 55.04 | -440.20 | -396.82 |

The generator refuses a floorplan in which two parts come within 1 um of each other, or in which a core part crosses the substrate ring or the spiral or bias cell lies inside it. It also refuses a design file with a size that is missing, not a number or not positive. The project's ring check asks for a ring drawn in the VCO itself around every gate, so the core's parts, which bring rings of their own cells, still need the core ring, and the bias cell needs its own.

## 3 Wiring

Metal3 carries the horizontal wires and Metal4 the vertical ones. Each drain bus of the two pairs gets a Metal3 strap over its whole length, joined by Via2 rows, which runs out to a stack onto its side bus. The PMOS gates come out on Metal3 straps over the gate bars and drop on Metal4 to stacks that reach the coupling MIMs' top plates on TopMetal1. The tail runs from the bias cell's TAIL pin on a TopMetal1 strip 6 um wide, past the bank, to a Metal3 strap over the PMOS pair's source bus. The supply, tuning, bit and bias nets reach the block's bottom edge on Metal4 trunks outside the substrate ring, VDD, VTUNE, B0 and B1 on the left and VBIAS, RELEASE and VGATE on the right. The bias cell's VDD, VSS, EN and IREF run straight down on Metal3.

Every wire is drawn through one object that keeps its net, and the build stops when two nets' wires on one layer come closer than that layer's spacing. The kit's decks then judge the whole cell.

The outputs' wiring adds loop inductance that no extraction of this project models, because Magic extracts R and C only. Two TopMetal1 buses 8 um wide and about 2 um thick at a 150 um pitch have about 1.7 nH per mm of loop by the formula for two parallel strips, L = (mu0/pi) ln(D / 0.2235 (w + t)), a hand estimate. From the tank bars, the NMOS pair's straps lie about 55 um down the buses, the PMOS pair's about 90 um and the bank's straps about 170 um. The pending row rakcell:layout:bus_inductance keeps this open.

## 4 Ports

Every port of the VCO is labelled on metal in the top cell, with the kit's pin and label purposes. Table 4.1 gives where.

Table 4.1 Ports of the layout

| Port | Metal | Place |
|---|---|---|
| OUTP, OUTN | TopMetal1 | outer ends of the tank bars, x = -75 and 75 um |
| VDD, VSS, EN, IREF | Metal3 | bottom edge, under the bias cell's pins |
| VTUNE, B0, B1 | Metal4 | bottom edge, left trunks at x = -111, -114 and -117 um |
| VBIAS, VGATE | Metal4 | bottom edge, right trunks at x = 108 and 114 um |

## 5 Sign-off of the layout

The VCO and the cells it places at its sizes pass signoff's drc, lvs and lef. Table 5.1 gives the outcome of `signoff run signoff/vco.toml -D form=layout --only drc,lvs,lef,rebuilt`, signoff 1.6c, run at 2026-12-25 15:37 UTC at commit da0e12e on the GDS of Table 1.1. signoff extracted vco with the kit's KLayout deck, for its inductor, and bias and the pairs with Magic.

Table 5.1 Layout items of the VCO and its cells

| Cell | drc | lvs | lef | Size (um) | Area (um2) |
|---|---|---|---|---|---|
| vco | no violation | 48 devices and 11 ports match | 11 pins | 303.26 by 597.86 | 181,310 |
| bias | no violation | 9 devices and 6 ports match | 6 pins | 104.87 by 38.18 | 4,003.9 |
| pair_nmos | no violation | 3 devices and 3 ports match | 3 pins | 16.82 by 10 | 168.2 |
| pair_pmos | no violation | 3 devices and 5 ports match | 5 pins | 45.8 by 10.42 | 477.24 |

The area row reads vco.area_um2, 1.8131e+05 in signoff's figures. signoff runs no density or antenna rule on these cells. The lvs of the two guard ring cells stays open as a tool item, because signoff's lvs fails a cell whose schematic holds no device.

The patched design of the quartered-NMOS fault, with NMOS fingers 1.25 um wide, also builds. The kit's DRC run (`run_drc.py` without density) on its vco found no violation, run at 2026-12-25 15:37 UTC on the sources of commit e8d369b with `tests/faults/nmos_quartered.patch` applied.

## 6 Spiral leads

The frequency plan holds each spiral lead to at most 30 um of TopMetal2 outside the IND marker, the lead_length under [tank] in `designs/vco.toml`. `rakcell check leads GDS [CELL]` flattens the cell and takes each merged piece of TopMetal2 outside the marker that shares an edge with it as a lead. Only TopMetal2 counts, so a lead that drops to a lower metal is measured to the drop, and in the VCO the TopMetal2 that continues from the spiral's stubs belongs to the same lead.

A lead's width is the length of its edges on the marker's edge. Its length is the greater of two measures, its bounding box's width plus height less that width, and its area over that width. Both give the extent of a straight lead and the centre line of a lead of one width whose bends all turn one way. The check fails on a lead over the limit, on a cell with no marker or no lead, and on a lead that runs to the cell's edge. It also fails on a lead it cannot measure, one that touches the marker at a point only, on two lines, or on a 45-degree flat.

Table 6.1 gives the check on spiral_vco as built at commit 192becb, whose SHA-256 Table 7.1 gives. The verdict is PASS.

Table 6.1 Leads of spiral_vco

| Lead | Net | Length (um) |
|---|---|---|
| lead1 | LA | 1.000 |
| lead2 | LB | 1.000 |

The spiral's leads stop 1 um past the marker's bottom edge, at the far edge of its IND pin boxes.

In the VCO, each lead runs on from the stub to its TopVia2 drop onto the tank bar. Table 6.2 gives `rakcell check leads build/gds/vco.gds vco` on the GDS of Table 1.1, run at 2026-12-25 15:38 UTC at commit da0e12e. The verdict is PASS.

Table 6.2 Leads of vco

| Lead | Net | Length (um) |
|---|---|---|
| lead1 | LA | 17.630 |
| lead2 | LB | 17.630 |

## 7 Mirrored spiral in LVS

The kit's LVS deck orders an inductor's two terminals by their position and not by the LA and LB labels. The case in `tests/cases/spiral_mirrored/` places spiral_vco flipped about the y axis in a top cell spiral_mirrored, with the spiral's port pins and labels flipped into the top cell, so LA's lead sits at x = 8.5 um where LB's was. Its schematic is spiral_vco's with the subcircuit renamed. Its configuration `spiral_mirrored.toml` runs signoff's lvs on the case and on spiral_vco unmirrored. The case is not part of CI.

Table 7.1 gives the outcome of `signoff run tests/cases/spiral_mirrored/spiral_mirrored.toml --only lvs`, signoff 1.6c, run at 2026-12-25 14:05 UTC at commit 192becb. signoff extracted both cells with the kit's KLayout deck, for their inductor. The deck's terminal order is read from its netlist `layout.cir` in the run folder `build/signoff/spiral_mirrored/cells/CELL/deck`.

Table 7.1 LVS of the spiral, unmirrored and mirrored

| Cell | Placement | SHA-256 of the GDS | Deck's terminals, in order | lvs |
|---|---|---|---|---|
| spiral_vco | unmirrored | `274f2854555799dc063e6d990944a764ffad87046bf15ab3a34b29a494da4e4f` | LA, LB, VSS | pass |
| spiral_mirrored | flipped about the y axis | `0ef554c242422882f099d742fd7f2ee41f94ddfe5a0c5239fd4859d160985782` | LB, LA, VSS | pass |

In both cells the deck's first terminal is the lead at x = -8.5 um. The mirrored case thus reaches netgen with LA and LB exchanged against the schematic, and netgen's report still ends in "Circuits match uniquely", as for spiral_vco. signoff's netgen setup declares pins 1 and 2 of the inductor permutable, and netgen's log of both cells shows "Model inductor_class0 pin 1 == 2". LVS therefore does not tell a spiral's LA from its LB.

The spiral model in `models/inductor.lib` joins LA and LB by one series chain with no element from its inner nodes to any other node, a crossing capacitor across the ports, and equal oxide and substrate branches at each port. Read that way, exchanging the ports leaves the model's behaviour unchanged. The VCO places its spiral unmirrored.

## 8 Own extraction

Magic cannot extract the spiral, so `rakcell extract vco` writes the VCO's netlist for signoff. It cuts the shapes inside the IND marker from a flattened copy of the GDS, extracts R and C of the rest with Magic (`extresist` on every net) and places the spiral's model at the leads. Three points are particular to a spiral placed in a larger cell.

1. Each spiral pin takes the one port label of the VCO on its net, traced through the metal stack with the marker cut out, so the model's LA and LB land on OUTP and OUTN. A pin whose net reaches two port labels is refused.
2. The labels of the VCO's subcells are left out of the copy. Magic joins every piece that carries one label name, and the varactor's gate port GP would otherwise join the PMOS pair's GP, which is another net of the VCO. The extraction therefore names only the VCO's ports, and Magic names every inner net by position.
3. Magic writes the body of each rppd as a node held only by capacitors, which leaves ngspice's operating point singular. The kit's rppd model carries the body's capacitance itself, so these capacitors are dropped, 46 on the 13 resistors.

Table 8.1 gives the extraction of the GDS of Table 1.1, written by `rakcell extract vco` with the code of commit 8998aa0. Its kit devices match the schematic's fingers one for one, model by model (`tests/test_vco_layout.py`).

Table 8.1 Own extraction of vco

| Item | Count or value |
|---|---|
| sg13_lv_nmos fingers | 105 |
| sg13_lv_pmos fingers | 376, of which 290 in the bias cell |
| cap_cmim | 13 |
| rppd | 13 |
| inductor | 1, XSPIRAL0 OUTP OUTN VSS |
| resistors | 10,749 |
| capacitors | 2,607, 2,300 fF in all |
| OUTP, all capacitance | 213.0 fF, of which 197.3 fF to VSS and 6.7 fF to OUTN |
| OUTN, all capacitance | 195.8 fF, of which 187.4 fF to VSS |

OUTP carries 17 fF more than OUTN, most of it to VSS, with 5.1 fF to VDD and 2.5 fF to VBIAS that OUTN lacks. The left side holds four Metal4 trunks and the right three. `rakcell check capacitance vco` holds the extraction's capacitors to 158% of Magic's capacitance of the cut layout without `extresist` (2,300 of 1,452 fF), and the spiral model to 104% of Magic's capacitance of the spiral metal. The two Magic runs split the same metal differently between VSS and the n-well and gate nets, so the totals differ.

Magic's wiring capacitance was compared once with a hand figure. For a TopMetal1 strip 8 by 190 um, like a side bus, Magic gives 23.4 fF, and the formula of Sakurai and Tamaru for a line over a plane gives 24.8 fF. The hand figure takes the strip 6.43 um over the substrate, from the layer thicknesses of the Process Specification, section 2.16, and oxide of relative permittivity 4.1 (`tests/test_extract.py`).

## 9 Simulation cost

The sign-off's benches run many transients of the whole VCO, so one was timed on each netlist. The run is the osc deck as signoff wrote it for tt, mismatch sample 1, 70 ns at a 4 ps step with VTUNE at 0.6 V and code 01, on one ngspice thread pinned to one core, with `.option klu` added for the KLU runs. Table 9.1 gives the runs, made from 15:15 to 15:26 UTC on the extraction of Table 8.1 and the schematic views of commit 8998aa0, while the other cores ran the sign-off of section 10, so each time includes that load.

Table 9.1 One osc transient on each netlist

| Netlist | Solver | CPU s | Frequency (GHz) | Swing (V) | Supply (mA) |
|---|---|---|---|---|---|
| schematic | SPARSE | 10.3 | 2.5810 | 1.035 | 2.391 |
| schematic | KLU | 10.2 | 2.5810 | 1.035 | 2.391 |
| extraction | SPARSE | 442.2 | 2.4146 | 0.879 | 2.425 |
| extraction | KLU | 284.9 | 2.4146 | 0.879 | 2.425 |

KLU reads the same figures as SPARSE to the digits shown, on both netlists, and `signoff/vco.toml` selects it. On a quiet machine an earlier extraction of the same floorplan took 243 s with KLU and the schematic 8.3 s, so a transient of the extraction costs about 29 times the schematic's, 3.5 CPU s a simulated ns. ngspice's rusage over the first 10 ns of that run gives 37.2 s of transient time, of which 26.1 s load the devices and 6.9 s factor the matrix. The extraction holds each of its 481 MOS fingers as a PSP instance of its own, where the schematic holds one instance for each multi-finger device, so device evaluation dominates.

Two cheaper forms were tried once and neither is admitted, because each moves a figure past 0.05% in frequency or 0.5% in swing against the full run. With Magic's `extresist` told to ignore VSS and VDD, which leaves both supplies without resistance, the same transient reads 2.4006 GHz and 0.930 V against 2.4150 GHz and 0.871 V on the earlier extraction, 0.60% and 6.8% away. The supplies' resistance thus costs swing, which the layout must mend. A step of 8 ps on the schematic reads 2.5788 GHz, 0.087% low.

At 3.5 CPU s a ns, the sign-off on the extraction costs hours of CPU time. Its spec step runs 48 tuning transients of 70 ns, 21 osc transients at tt, three start-up benches of 190 ns and the operating points, about 5.5 CPU hours, and the quartered-NMOS swing fault runs the tuning at slow twice more. CI's 60 minutes on 2 cores hold 2 CPU hours in all. CI therefore runs the sign-off with the extraction left out, holds the extraction to pex in a run of its own, and the sign-off on the extraction runs outside CI (section 10).

## 10 Rows on the extraction

`make signoff-full` judges every VCO row on the extraction of Table 8.1. Its benches ran once outside CI, in two runs on the same extraction with KLU. The tuning bench ran as `signoff sim signoff/vco.toml tune` at commit fe8dd1d, from 15:50 UTC, since the first run stopped it at signoff's 30 minutes a run. The operating point, start-up and osc benches ran in `signoff run signoff/vco.toml --only lock,drc,lvs,pex,lef,rebuilt,spec -j 4` at commit 8998aa0 with `src/rakcell/bench.py` of commit 23339ab, from 15:11 UTC, whose spec step took 3,206 s on 4 cores. Table 10.1 gives each row beside its value on the schematic from CI's schematic run of 14:54 UTC at commit 0ad9b1e.

Table 10.1 VCO rows on the schematic and on the extraction

| Row | Limit | tt schematic | tt extraction | slow schematic | slow extraction | fast schematic | fast extraction |
|---|---|---|---|---|---|---|---|
| coverage (%) | at least 100 | 100 | 34.5 | 100 | 17.4 | 100 | 41.3 |
| core_current (mA) | at most 3.0 | 2.412 | 2.435 | 2.382 | 2.394 | 2.432 | 2.466 |
| alpha_g | at least 2 | 6.25 | 5.25 | 4.02 | 3.40 | 10.80 | 9.02 |
| swing (V) | at least 0.6 | 1.001 | 0.848 | 0.894 | 0.722 | 1.093 | 0.947 |
| gm_ratio | 0.8 to 1.25 | 0.950 | 0.891 | 0.951 | 0.897 | 0.966 | 0.901 |
| startup (ns) | at most 100 | 5.25 | 6.95 | 9.98 | 14.99 | 3.17 | 4.48 |
| device_ratio | 0.8 to 1.25 | 1.113 | 1.104 | 1.092 | 1.083 | 1.162 | 1.152 |
| tail_headroom (mV) | at least 50 | 190 | 178 | 71 | 60 | 305 | 293 |
| device_voltage (V) | at most 1.65 | 1.506 | no value | 1.481 | no value | 1.534 | no value |
| startup_device_voltage (V) | at most 1.65 | 1.496 | no value | 1.378 | no value | 1.585 | no value |

The mismatch rows run at tt. gm_ratio_mc's least sample is 0.890 on the extraction against 0.933 on the schematic, inside 0.8 to 1.25, and freq_spread_mc's sigma over mean is 0.024% against 0.084%, under the stretch row's 0.5%. The area row reads 181,307 um2.

Coverage is missed at every corner. At tt the extraction's band runs from 2.2319 GHz (code 11, VTUNE 0 V, 100 fF) to 2.5424 GHz (code 00, VTUNE 1.2 V, no load), where the plan needs 2.44 to 2.59 GHz. One tuning point, code 01 at VTUNE 0.6 V, falls by 6.4% from the schematic (Table 9.1), which takes about 14% more capacitance in the tank. The outputs' own wiring, 213 and 196 fF (Table 8.1), is one part of it. How the rest divides among the PMOS gate nets, the varactor gates, the bank's plates and the PMOS pair's n-well was not measured. The frequency plan does not yet take the extraction's capacitance.

Every other binding row with a value holds, though with less margin than on the schematic. The swing falls by 13 to 19%, in part from the supplies' resistance (section 9). The tail headroom at slow falls from 71 to 60 mV against the row's 50 mV, and start-up at slow takes 15.0 ns against 100 ns. The two device-voltage rows give no value on the extraction. The voltage check needs the waveform at every device terminal, and on the extraction these are 748 nodes that the tuning and start-up decks do not save. The benches then leave max_pair_v out and say why, so the rows fail for want of a value.

One tuning transient of 70 ns took about 4.4 minutes of one core in this run, with other runs on the remaining cores, and one corner's 16 took about 70 minutes. signoff's default of 30 minutes a run stopped the first attempt, so the tuning bench is allowed 120 minutes.

The faults were run on the extraction in `signoff run signoff/vco.toml --only faults -j 5` at commit fe8dd1d, from 15:50 UTC. It caught ring_spacing_cut, pair_ring_removed, pair_ring_broken, ring_removed, ring_broken and tail_open. Each fault that runs a row also runs that row on the unchanged design, and that run of the tuning at slow took longer than signoff's 60 minutes a fault, so the four quartered-NMOS entries ended in a time-out with no verdict. `signoff/vco.toml` now sets patience to 3, which triples every time-out. Table 10.2 gives the patched design's figures as they were measured, beside CI's schematic run.

Table 10.2 Quartered-NMOS figures on the extraction

| Entry | Row | tt | slow | fast | Outside its row on the extraction | CI's schematic run |
|---|---|---|---|---|---|---|
| nmos_quartered | alpha_g, at least 2 | 3.41 | 2.13 | 5.98 | no | not caught, 2.65 at slow |
| nmos_quartered_balance | gm_ratio, 0.8 to 1.25 | 1.083 | 1.138 | 1.094 | no | caught |
| nmos_quartered_device_ratio | device_ratio, 0.8 to 1.25 | 1.381 | 1.410 | 1.444 | yes | caught |
| nmos_quartered_swing | swing, at least 0.6 V | not run | 0 V, no oscillation | not run | yes | not caught, swing unsettled |

The slow and fast figures of the first three entries come from the first faults run on the extraction, at commit 8998aa0 from 15:11 UTC, and the tt figures from `signoff sim signoff/vco.toml op --corner tt` on the patched design at commit e8d369b. At tt that first run gave no value, because its bench voided an operating point that ngspice reached by gmin stepping after a singular first try, which the bench now accepts. The swing entry's figure is the patched design's 16 tuning runs at slow from the faults run at commit fe8dd1d, read by `rakcell.tune`. None of them oscillates, and each reads as stopped. On the schematic the patched design still oscillates at slow, with a least swing of 0.445 V, but its amplitude grows by about 2% between the windows at every point, so the bench gives no value and signoff counts no catch.

## 11 Open items of the layout

The side buses' inductance of section 3 is in no extraction. The bias cell's mirror reference sits beside the tail rows and is not common-centroid. The sign-off on the extraction costs hours of CPU time and runs outside CI (section 9). On the extraction, coverage is missed at every corner, the device-voltage rows give no value, and the supplies' resistance costs swing (section 10). The quartered-NMOS entries have no verdict on the extraction yet.
