* ==============================================================================
* tank_ac.sp : the whole tank's resonance by .ac, one code and VTUNE
* ==============================================================================
* benches/core_study.py and the plan's test fill the fields between at signs
* and put the corner's model sections, the spiral model and the part
* netlists above this deck. The core sits at its operating point with the
* spiral as the outputs' DC path; a 1 A differential drive reads the tank's
* impedance from 1.8 to 3.2 GHz in 1 MHz steps.

VDD   vdd  0 dc @VDD@
IREF  ref  0 dc @IREF@
XMREF ref  ref vdd vdd sg13_lv_pmos w=@REFERENCE_WIDTH@u l=@TAIL_LENGTH@u ng=@REFERENCE_FINGERS@
XMT   tail ref vdd vdd sg13_lv_pmos w=@TAIL_WIDTH@u l=@TAIL_LENGTH@u ng=@TAIL_FINGERS@
XN1   outp outn 0 0 sg13_lv_nmos w=@NMOS_WIDTH@u l=@NMOS_LENGTH@u ng=@NMOS_FINGERS@
XN2   outn outp 0 0 sg13_lv_nmos w=@NMOS_WIDTH@u l=@NMOS_LENGTH@u ng=@NMOS_FINGERS@
XP1   outp @GATE_P@ tail tail sg13_lv_pmos w=@PMOS_WIDTH@u l=@PMOS_LENGTH@u ng=@PMOS_FINGERS@
XP2   outn @GATE_N@ tail tail sg13_lv_pmos w=@PMOS_WIDTH@u l=@PMOS_LENGTH@u ng=@PMOS_FINGERS@
@COUPLING@
XL    outp outn 0 inductor w=@SPIRAL_W@u s=@SPIRAL_S@u d=@SPIRAL_D@u nr_r=@SPIRAL_N@
XFP   outp 0 cap_cmim w=@FIXED@u l=@FIXED@u
XFN   outn 0 cap_cmim w=@FIXED@u l=@FIXED@u
VT    vtune 0 dc @VTUNE@
VB    vbias 0 dc @VBIAS@
VB0   b0 0 dc @B0@
VB1   b1 0 dc @B1@
XVAR  outp outn vtune vbias 0 varp varn varactor
XBANK outp outn b0 b1 vdd 0 bank
IDRV  outn outp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
ac lin 1401 1.8e9 3.2e9
let zr = real(v(outp) - v(outn))
let zi = imag(v(outp) - v(outn))
wrdata tank_z.txt zr zi
.endc
.end
