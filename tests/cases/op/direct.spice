* direct.spice : two-pair VCO core, PMOS gates on the outputs
* Hand-written finder case. XDIODE is diode-connected and XSTRAY has its
* gate on neither output; the finder must count neither. XPULL pulls OUTP
* up from VDD and is no tail device. XND is a third cross-coupled NMOS with
* its source written as node 0, and must be counted.
.subckt vco VDD VSS EN VTUNE B0 B1 OUTP OUTN IREF VBIAS VGATE
XN1    OUTP OUTN VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12
XN2    OUTN OUTP VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12
XP1    OUTP OUTN TAIL TAIL sg13_lv_pmos w=200u l=0.13u ng=40
XP2    OUTN OUTP TAIL TAIL sg13_lv_pmos w=200u l=0.13u ng=40
XT     TAIL IREF VDD VDD sg13_lv_pmos w=2000u l=0.5u ng=200
XREF   IREF IREF VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1
XDIODE OUTP OUTP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSTRAY OUTN VBIAS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPULL  OUTP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XND    OUTN OUTP 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XL     OUTP OUTN VSS inductor w=12u s=5u d=170u nr_r=3
.ends vco
