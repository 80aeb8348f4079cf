* garbled.spice : the coupled case with a width left empty
* Finder case, coupled.spice with one value taken out. The line must be
* refused.
.subckt tail VDD EN IREF TAIL
XMT    DRAIN IREF VDD VDD sg13_lv_pmos w=2000u l=0.5u ng=200
XSW    TAIL EN DRAIN VDD sg13_lv_pmos w=800u l=0.13u ng=80
.ends tail
.subckt vco VDD VSS EN VTUNE B0 B1 OUTP OUTN IREF VBIAS VGATE
XBIAS  VDD EN IREF TAIL tail
XN1    OUTP OUTN VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12
XN2    VSS OUTP OUTN VSS sg13_lv_nmos w= l=0.13u ng=12
XP1    OUTP GP TAIL TAIL sg13_lv_pmos w=200u l=0.13u ng=40
XP2    TAIL GN OUTN TAIL sg13_lv_pmos w=200u l=0.13u ng=40
XCP    GP OUTN cap_cmim w=36u l=36u
XCN    OUTP GN cap_cmim w=36u l=36u
XRP    GP VGATE VSS rppd w=0.5u l=38.5u
XRN    GN VGATE VSS rppd w=0.5u l=38.5u
XL     OUTP OUTN VSS inductor w=12u s=5u d=170u nr_r=3
XVAR   VTUNE G1 VTUNE VSS sg13_lv_nmos w=88u l=0.5u ng=22
XCV    G1 OUTP cap_cmim w=24.89u l=24.89u
.ends vco
