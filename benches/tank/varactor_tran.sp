* ==============================================================================
* varactor_tran.sp : varactor pair under a differential sine at 2.5 GHz
* ==============================================================================
* benches/tank_parts.py fills the fields between at signs and puts the
* corner's model sections and the cell netlist above this deck. The gate
* bias settles through the rppd in about 30 ns, so the run is long and only
* the last window is kept.

.param vcm=@VCM@ amplitude=@AMPLITUDE@
VP   outp  0 dc {vcm} sin({vcm} {amplitude} 2.5e9 0 0 0)
VN   outn  0 dc {vcm} sin({vcm} {-amplitude} 2.5e9 0 0 0)
VT   vtune 0 dc @VTUNE@
VB   vbias 0 dc @VBIAS@
XDUT outp outn vtune vbias 0 gp gn varactor

.control
set num_threads=1
set wr_singlescale
set filetype=ascii
tran 2p @STOP@ @SETTLE@ 2p
wrdata current.txt i(vp) i(vn)
write waves.raw
.endc
.end
