* ==============================================================================
* startup.sp : VCO start-up from EN low under the tank's own noise
* ==============================================================================
* signoff puts the corner's models, the cells and vdd above this deck and
* fills $ROOT, and benches/startup_post.py reads what it writes. The point is
* code 11, VTUNE 0 V and 100 fF on each output, because it has the lowest
* frequency and the largest tank loss and so the slowest start.
*
* The run starts from the operating point with EN low, and EN rises at 2 ns
* in 100 ps. From then on ANOISE drives across the tank the noise current
* that .noise gives for it with EN low, read from benches/startup/noise.txt,
* which benches/startup_noise.py writes with a fixed seed. The plan has the
* tail turn on 10 to 15 ns after EN, so a single kick at the edge would decay
* before the core has gain, and trnoise would not repeat between runs.
*
* The transient runs to 160 ns in steps of at most 10 ps, over 40 points a
* period at 2.33 GHz. It saves only the nets that a kit MOS or MIM touches,
* which the voltage check needs, under their schematic names, so the raw file
* holds 26 vectors and is about 10 MB. An extracted netlist needs its own list.
* startup.txt holds the outputs and the supply current for the drift check of
* the windows from 130 and from 150 ns (rakcell.settle).
* IREF, VBIAS and VGATE stand in for the bias block as in benches/tune.sp.
*
* A second start runs at the worst point of benches/startup_sweep.py, code 00,
* VTUNE 0 V and no load, for the device-voltage row only. It stops at 30 ns,
* which holds its largest pair (tests/test_startup.py).

VDD   vdd   0 dc {vdd}
VEN   en    0 dc 0 pulse(0 {vdd} 2n 100p 100p 1 2)
VT    vtune 0 dc 0
VB0   b0    0 dc {vdd}
VB1   b1    0 dc {vdd}
VBIAS vbias 0 dc 1.05
VGATE vgate 0 dc 0.3
IREF  iref  0 dc 96u
XDUT  vdd 0 en vtune b0 b1 outp outn iref vbias vgate vco
CLP   outp 0 100f
CLN   outn 0 100f

* noise current into OUTP out of OUTN, zero before the edge
ANOISE %id([outn outp]) startup_noise
.model startup_noise filesource (file="$ROOT/benches/startup/noise.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

.control
set num_threads=1
set filetype=ascii
set wr_singlescale
save en vdd b0 b1 iref vtune outp outn xdut.tail xdut.gp xdut.gn
save xdut.xbias.drain xdut.xbias.enb xdut.xbias.hold xdut.release xdut.varp xdut.varn vbias
save xdut.xbank.p0p xdut.xbank.p0n xdut.xbank.l0 xdut.xbank.p1p xdut.xbank.p1n xdut.xbank.l1
save vdd#branch
tran 10p 160n
write startup.raw
wrdata startup.txt v(outp) v(outn) i(vdd)
echo "startup run done"

* second start
alter vb0 dc=0
alter vb1 dc=0
alter vt dc=0
alter clp c=0
alter cln c=0
tran 10p 30n
write startup_second.raw
echo "second start done"
.endc
.end
