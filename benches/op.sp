* ==============================================================================
* op.sp : VCO operating point, gm, coupling ratio and spiral loss
* ==============================================================================
* benches/op.py fills the fields between at signs from the netlist it is
* given. The spiral holds the outputs balanced at DC. Code 11, VTUNE 0 V and
* 100 fF on each output put the tank at its lowest frequency, where the
* spiral's loss is greatest. XSPIRAL is a copy of the tank's own spiral,
* driven alone for its conductance; its 1 Gohm returns only give the DC
* solution a path.

.include @HEADER@
.include @NETLIST@

VDD   vdd   0 dc {vdd}
VEN   en    0 dc {vdd}
VT    vtune 0 dc 0
VB0   b0    0 dc {vdd}
VB1   b1    0 dc {vdd}
VBIAS vbias 0 dc 1.05
VGATE vgate 0 dc 0.3
IREF  iref  0 dc 96u
XDUT  @PORTS@ vco
CLP   outp  0 100f
CLN   outn  0 100f
IDRV  outn  outp dc 0 ac 1

XSPIRAL la lb 0 inductor @SPIRAL@
ISPIRAL lb la dc 0 ac 1
RLA   la    0 1e9
RLB   lb    0 1e9

.control
set num_threads=1
set wr_singlescale
op
@OPERATING@

* 1 A differential into the tank and into the spiral alone
ac lin 1401 1.8e9 3.2e9
let ytank   = 1 / (v(outp) - v(outn))
let yspiral = 1 / (v(la) - v(lb))
let b_tank   = imag(ytank)
let g_tank   = real(ytank)
let g_spiral = real(yspiral)
@RATIOS@
wrdata op_ac.txt b_tank g_tank g_spiral @RATIO_NAMES@
.endc
.end
