* ==============================================================================
* two_levels_parts.spice : subcircuits of two_levels.cir
* ==============================================================================
* Test input of tests/test_voltage.py, not generated.

.subckt top A B
XBANK A
+ B bit
* a kit resistor is passed over
XRT A B 0 rppd w=0.5u l=10u
.ends top

.SUBCKT bit P N params: wunit=10.5u
XS  PL G NL gnd
+   sg13_lv_nmos w={wswitch * 2} l = 0.13u
+   ng=1
XC1 PL P cap_cmim w=wunit l=wunit
XC2 NL N CAP_CMIM w=wunit l=wunit
XRG G VDD 0 rppd w=0.5u l=96u
.ENDS bit
