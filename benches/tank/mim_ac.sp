* ==============================================================================
* mim_ac.sp : one square cap_cmim to ground at 2.5 GHz
* ==============================================================================
* benches/tank_parts.py fills the fields between at signs and puts the
* corner's model sections above this deck. It gives the fixed MIM's corner
* scale for the frequency plan.

VG   g 0 dc 0.5 ac 1
XC   g 0 cap_cmim w=@SIDE@u l=@SIDE@u

.control
set num_threads=1
ac lin 1 2.5e9 2.5e9
let c = imag(-i(vg)) / (2 * pi * 2.5e9)
echo "mim.c = $&c"
.endc
.end
