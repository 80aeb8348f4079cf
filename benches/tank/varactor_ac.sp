* ==============================================================================
* varactor_ac.sp : varactor pair's small-signal capacitance at 2.5 GHz
* ==============================================================================
* benches/tank_parts.py fills the fields between at signs and puts the
* corner's model sections and the cell netlist above this deck.

.param vcm=0.5 vtune=0.0
VP   outp  0 dc {vcm} ac 0.5
VN   outn  0 dc {vcm} ac 0.5 180
VT   vtune 0 dc {vtune}
VB   vbias 0 dc @VBIAS@
XDUT outp outn vtune vbias 0 gp gn varactor

.control
set num_threads=1

* differential admittance per volt of differential drive
foreach vcmv @VCMS@
  alterparam vcm=$vcmv
  foreach vtv @VTUNES@
    alterparam vtune=$vtv
    reset
    ac lin 1 2.5e9 2.5e9
    let yd = (i(vn) - i(vp)) / 2
    let cd = imag(yd) / (2 * pi * 2.5e9)
    let gd = real(yd)
    echo "cv.ac $vcmv $vtv $&cd $&gd"
  end
end
.endc
.end
