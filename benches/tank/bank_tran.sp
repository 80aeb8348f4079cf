* ==============================================================================
* bank_tran.sp : switched bank under a differential sine at 2.5 GHz, one code
* ==============================================================================
* benches/tank_parts.py fills the fields between at signs and puts the
* corner's model sections and the cell netlist above this deck. The figures
* run starts at 0 to see the plates settle and drift; the voltage run keeps
* only the last window.

.param vcm=@VCM@ amplitude=@AMPLITUDE@
VDD  vdd  0 dc @VDD@
VP   outp 0 dc {vcm} sin({vcm} {amplitude} 2.5e9 0 0 0)
VN   outn 0 dc {vcm} sin({vcm} {-amplitude} 2.5e9 0 0 0)
VB0  b0   0 dc @B0@
VB1  b1   0 dc @B1@
XDUT outp outn b0 b1 vdd 0 bank

.control
set num_threads=1
set wr_singlescale
set filetype=ascii
tran 2p @STOP@ @START@ 2p
wrdata current.txt i(vp) i(vn) v(xdut.p0p) v(xdut.p0n) v(xdut.p1p) v(xdut.p1n) i(vdd)
@WRITE@
.endc
.end
