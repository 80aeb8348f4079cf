* pieces.spice : VCO core as an extraction writes it
* Hand-written finder case. Each side is two fingers, the outputs and the
* tail are split into pieces joined by parasitic resistors, and a parasitic
* capacitor hangs on a gate.
.subckt vco VDD VSS EN VTUNE B0 B1 OUTP OUTN IREF VBIAS VGATE
XN1A   OUTP__1 OUTN VSS VSS sg13_lv_nmos w=30u l=0.13u ng=6
XN1B   VSS OUTN__2 OUTP__2 VSS sg13_lv_nmos w=30u l=0.13u ng=6
XN2A   OUTN OUTP__1 VSS VSS sg13_lv_nmos w=30u l=0.13u ng=6
XN2B   OUTN__2 OUTP VSS VSS sg13_lv_nmos w=30u l=0.13u ng=6
XP1A   OUTP__2 GP TAIL TAIL sg13_lv_pmos w=100u l=0.13u ng=20
XP1B   TAIL__1 GP__1 OUTP TAIL sg13_lv_pmos w=100u l=0.13u ng=20
XP2A   OUTN GN TAIL__1 TAIL sg13_lv_pmos w=100u l=0.13u ng=20
XP2B   OUTN__2 GN TAIL TAIL sg13_lv_pmos w=100u l=0.13u ng=20
XCP    GP OUTN__2 cap_cmim w=36u l=36u
XCN    GN OUTP cap_cmim w=36u l=36u
XT     TAIL IREF VDD VDD sg13_lv_pmos w=2000u l=0.5u ng=200
XL     OUTP OUTN VSS inductor w=12u s=5u d=170u nr_r=3
R1     OUTP OUTP__1 0.8
R2     OUTP__1 OUTP__2 0.6
R3     OUTN OUTN__2 0.7
R4     TAIL TAIL__1 0.3
R5     GP GP__1 1.1
C1     GP 0 2.1f
.ends vco
