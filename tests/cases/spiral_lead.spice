* ==============================================================================
* spiral_lead.spice : schematic of the spiral_lead test case
* ==============================================================================
* Test case for rakcell extract, not a product cell. A MIM's top plate comes
* first, as the kit's cap_cmim symbol writes it.

.subckt spiral_lead LA LB VSS BA BB
XL1 LA LB VSS inductor w=12u s=5u d=170u nr_r=3
XCA LA BA cap_cmim w=10u l=10u m=1
XCB LB BB cap_cmim w=10u l=10u m=1
.ends spiral_lead
