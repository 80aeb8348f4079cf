* ==============================================================================
* tune.sp : VCO tuning at each code, VTUNE end and output load
* ==============================================================================
* signoff puts the corner's models, the cells and vdd above this deck, and
* benches/tune_post.py reads what it writes. Each run starts from the
* operating point with EN high, is kicked by 20 fC across the tank (100 uA
* for 0.2 ns), and keeps 40 to 70 ns. The figures come from the last 10 ns,
* about 25 periods, and the 10 ns from 40 ns must agree with them within the
* drift limits of rakcell.settle. IREF, VBIAS and VGATE stand in for the bias
* block that is not drawn yet, at the values of designs/vco.toml. The waveform
* keeps only the nets that a kit MOS or MIM touches, as benches/startup.sp
* does, after each reset, which clears the list.

.param b0=0 b1=0 vtune=0 cload=0
VDD   vdd   0 dc {vdd}
VEN   en    0 dc {vdd}
VT    vtune 0 dc {vtune}
VB0   b0    0 dc {vdd*b0}
VB1   b1    0 dc {vdd*b1}
VBIAS vbias 0 dc 1.05
VGATE vgate 0 dc 0.3
IREF  iref  0 dc 96u
XDUT  vdd 0 en vtune b0 b1 outp outn iref vbias vgate vco
CLP   outp 0 {cload}
CLN   outn 0 {cload}
IKICK outn outp dc 0 pulse(0 100u 0.1n 10p 10p 0.2n 1)

.control
set num_threads=1
set wr_singlescale
set filetype=ascii
foreach load 0 100f
  alterparam cload=$load
  foreach code 00 01 10 11
    let bit0 = 0
    let bit1 = 0
    if $code = 01
      let bit0 = 1
    end
    if $code = 10
      let bit1 = 1
    end
    if $code = 11
      let bit0 = 1
      let bit1 = 1
    end
    alterparam b0 = $&bit0
    alterparam b1 = $&bit1
    foreach vt 0 1.2
      alterparam vtune = $vt
      reset
      save en vdd b0 b1 iref vtune outp outn xdut.tail xdut.gp xdut.gn
      save xdut.xbias.drain xdut.xbias.enb xdut.xbias.hold xdut.release xdut.varp xdut.varn vbias
      save xdut.xbank.p0p xdut.xbank.p0n xdut.xbank.l0 xdut.xbank.p1p xdut.xbank.p1n xdut.xbank.l1
      save vdd#branch
      tran 4p 70n 40n 4p
      wrdata tune_{$load}_{$code}_{$vt}.txt v(outp) v(outn) i(vdd)
      write tune_{$load}_{$code}_{$vt}.raw
      echo "run $load $code $vt done"
    end
  end
end
.endc
.end
