* spiral_mirrored.spice : schematic of the mirrored spiral case
* written by tests/cases/spiral_mirrored/spiral_mirrored.py from views/spice/spiral_vco.spice
.subckt spiral_mirrored LA LB VSS
XL1 LA LB VSS inductor w=12u s=5u d=170u nr_r=3
.ends spiral_mirrored
