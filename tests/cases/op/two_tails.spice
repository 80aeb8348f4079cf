* two_tails.spice : VCO core fed by two tail devices, each through its own switch
* Hand-written finder case for the least tail margin and the switch drop
* over several tail devices, as a split tail would be written.
.subckt tail VDD EN IREF TAIL
XMT1   DRAIN1 IREF VDD VDD sg13_lv_pmos w=1000u l=0.5u ng=100
XSW1   TAIL EN DRAIN1 VDD sg13_lv_pmos w=400u l=0.13u ng=40
XMT2   DRAIN2 IREF VDD VDD sg13_lv_pmos w=1000u l=0.5u ng=100
XSW2   DRAIN2 EN TAIL VDD sg13_lv_pmos w=400u l=0.13u ng=40
.ends tail
.subckt vco VDD VSS EN VTUNE B0 B1 OUTP OUTN IREF VBIAS VGATE
XBIAS  VDD EN IREF TAIL tail
XN1    OUTP OUTN VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12
XN2    OUTN OUTP VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12
XP1    OUTP GP TAIL TAIL sg13_lv_pmos w=200u l=0.13u ng=40
XP2    OUTN GN TAIL TAIL sg13_lv_pmos w=200u l=0.13u ng=40
XCP    GP OUTN cap_cmim w=36u l=36u
XCN    GN OUTP cap_cmim w=36u l=36u
XRP    GP VGATE VSS rppd w=0.5u l=38.5u
XRN    GN VGATE VSS rppd w=0.5u l=38.5u
XL     OUTP OUTN VSS inductor w=12u s=5u d=170u nr_r=3
.ends vco
