* ==============================================================================
* two_levels.cir : a bank switch two subcircuit levels down
* ==============================================================================
* Test input of tests/test_voltage.py, not generated, read with a waveform
* the test writes. Mixed case, comments, continuations and parameters are
* there on purpose.

.include two_levels_parts.spice
.lib cornerMOSlv.lib mos_tt     $ model library, passed over
.GLOBAL Vdd
.param wswitch = 1u

XTOP outp OUTN Top
VDD  vdd 0 1.2 ; supply
VP   outp 0 0.6
VN   outn 0 0.6
.end
