* ==============================================================================
* osc.sp : VCO oscillation at one mid-band tuning point
* ==============================================================================
* signoff puts the corner's models, the cells and vdd above this deck, and
* benches/osc_post.py reads what it writes. The point is code 01 (B0 high,
* B1 low), VTUNE 0.6 V and no load. Sources, kick and steps are those of
* benches/tune.sp, so that f_ghz equals the tuning bench's frequency at the
* same point, and tests/test_osc.py holds the two decks to that.
*
* The run stops 2 ps past tune.sp's 70 ns and keeps the same two windows.
* Steps of exactly 4 ps reach the stop only to roundoff, and ngspice-45 may
* then try a last step too small to converge ('Timestep too small' at 50 ns).
* At 50 ns this voided one of 20 mismatch samples. Half a step off that grid,
* the last step is 2 ps.

VDD   vdd   0 dc {vdd}
VEN   en    0 dc {vdd}
VT    vtune 0 dc 0.6
VB0   b0    0 dc {vdd}
VB1   b1    0 dc 0
VBIAS vbias 0 dc 1.05
VGATE vgate 0 dc 0.3
IREF  iref  0 dc 96u
XDUT  vdd 0 en vtune b0 b1 outp outn iref vbias vgate vco
IKICK outn outp dc 0 pulse(0 100u 0.1n 10p 10p 0.2n 1)

.control
set num_threads=1
set wr_singlescale
set filetype=ascii
tran 4p 70.002n 40.002n 4p
wrdata osc.txt v(outp) v(outn) i(vdd)
echo "osc run done"
.endc
.end
