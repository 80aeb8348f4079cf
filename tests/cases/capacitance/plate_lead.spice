* ==============================================================================
* plate_lead.spice : schematic of the plate_lead test case
* ==============================================================================
* Test case for the capacitance check, not a product cell.

.subckt plate_lead LA LB VSS
XL1 LA LB VSS inductor w=12u s=5u d=170u nr_r=3
.ends plate_lead
