* ==============================================================================
* bank_ac.sp : switched bank's differential C and Q at 2.5 GHz, one code
* ==============================================================================
* benches/tank_parts.py fills the fields between at signs and puts the
* corner's model sections and the cell netlist above this deck. A second AC
* source across the plates of the bit under test gives the on switch's
* resistance as a second simulation beside the operating point's 1/gds.

.param vcm=@VCM@
VDD  vdd  0 dc @VDD@
VP   outp 0 dc {vcm} ac 0.5
VN   outn 0 dc {vcm} ac 0.5 180
VB0  b0   0 dc @B0@
VB1  b1   0 dc @B1@
XDUT outp outn b0 b1 vdd 0 bank
IPL  xdut.@PLATE@n xdut.@PLATE@p dc 0 ac 0

.control
set num_threads=1

* the bank across the outputs
ac lin 1 2.5e9 2.5e9
let yd = (i(vn) - i(vp)) / 2
let cd = imag(yd) / (2 * pi * 2.5e9)
let gd = real(yd)
echo "bank.c_diff = $&cd"
echo "bank.g_diff = $&gd"

* the on switch from the operating point, at zero drain-source voltage
op
let gds = @n.xdut.@SWITCH@.nsg13_lv_nmos[gds]
let vds = v(xdut.@PLATE@p) - v(xdut.@PLATE@n)
echo "switch.gds = $&gds"
echo "switch.vds = $&vds"
echo "plate.p_v = $&v(xdut.@PLATE@p)"
echo "supply.i = $&i(vdd)"

* the same switch by a 1 A drive across its plates, outputs held
alter vp ac = 0
alter vn ac = 0
alter ipl ac = 1
ac lin 1 2.5e9 2.5e9
let zr = real(v(xdut.@PLATE@p) - v(xdut.@PLATE@n))
let zi = imag(v(xdut.@PLATE@p) - v(xdut.@PLATE@n))
echo "plates.z_real = $&zr"
echo "plates.z_imag = $&zi"
.endc
.end
