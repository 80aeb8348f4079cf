* ==============================================================================
* core_op.sp : VCO core at its balanced operating point, one corner
* ==============================================================================
* benches/core_study.py fills the fields between at signs and puts the
* corner's model sections above this deck. The mirror's input is an ideal
* current into a diode-connected unit of the tail, and a 1 kH inductor across
* the outputs holds them balanced at DC while leaving the core alone at
* 2.5 GHz. Both are bench parts, not parts of the block.

VDD   vdd  0 dc @VDD@
IREF  ref  0 dc @IREF@
XMREF ref  ref vdd vdd sg13_lv_pmos w=@REFERENCE_WIDTH@u l=@TAIL_LENGTH@u ng=@REFERENCE_FINGERS@
XMT   tail ref vdd vdd sg13_lv_pmos w=@TAIL_WIDTH@u l=@TAIL_LENGTH@u ng=@TAIL_FINGERS@
XN1   outp outn 0 0 sg13_lv_nmos w=@NMOS_WIDTH@u l=@NMOS_LENGTH@u ng=@NMOS_FINGERS@
XN2   outn outp 0 0 sg13_lv_nmos w=@NMOS_WIDTH@u l=@NMOS_LENGTH@u ng=@NMOS_FINGERS@
XP1   outp @GATE_P@ tail tail sg13_lv_pmos w=@PMOS_WIDTH@u l=@PMOS_LENGTH@u ng=@PMOS_FINGERS@
XP2   outn @GATE_N@ tail tail sg13_lv_pmos w=@PMOS_WIDTH@u l=@PMOS_LENGTH@u ng=@PMOS_FINGERS@
@COUPLING@
LBAL  outp outn 1e3
IDRV  outn outp dc 0 ac 1

.control
set num_threads=1
op
echo "op.v_tail = $&v(tail)"
echo "op.v_out = $&v(outp)"
echo "op.i_tail = $&@n.xmt.nsg13_lv_pmos[ids]"
echo "op.vdsat_tail = $&@n.xmt.nsg13_lv_pmos[vdss]"
echo "op.gm_n = $&@n.xn1.nsg13_lv_nmos[gm]"
echo "op.gm_p = $&@n.xp1.nsg13_lv_pmos[gm]"
echo "op.vdsat_p = $&@n.xp1.nsg13_lv_pmos[vdss]"
echo "op.i_supply = $&i(vdd)"

* the core alone across the outputs, 1 A differential
ac lin 1 @FREQUENCY@ @FREQUENCY@
let z  = v(outp) - v(outn)
let yr = real(1 / z)
let yi = imag(1 / z)
let k  = abs(v(@GATE_N@) / v(outp))
echo "ac.g_core = $&yr"
echo "ac.b_core = $&yi"
echo "ac.k = $&k"
.endc
.end
