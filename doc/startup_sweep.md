# Start-up over codes, VTUNE ends and loads

## 1 Sweep

The start-up bench, `benches/startup.sp`, starts the VCO at code 11, VTUNE 0 V and 100 fF on each output, the slowest start. `benches/startup_sweep.py` runs the same deck at each of the four codes, both VTUNE ends and both loads, at tt, slow and fast, with only VT, VB0, VB1 and the load capacitors changed, and writes tables 1 and 2. The bias stand-ins (VBIAS 1.05 V, VGATE 0.3 V, IREF 96 uA) and the 100 ps EN edge are the bench's own. The largest pair is the largest voltage between any two terminals of any kit MOS or MIM over the whole 160 ns run, the body included, against the 1.65 V rating of the Process Specification (section 2.1).

## 2 Before the mend

The design before the mend overstressed a device at every corner. Its worst point was code 00 at VTUNE 1.2 V and no load, on a varactor's gate to body. The bench's own point, code 11 at VTUNE 0 V, was the mildest of the sweep.

<!-- before: begin -->

Table 1 gives run startup_sweep 2026-12-25 12:17 UTC at commit 1b1cbb9, at each corner, code, VTUNE end and load, with the largest pair of any device, the device and pair, its time after the EN edge, and the start-up time.

Table 1 Largest pair over the start, before the mend

| Corner | Code | VTUNE (V) | Load (fF) | Largest pair (V) | Device | After edge (ns) | Start-up (ns) |
|---|---|---|---|---|---|---|---|
| tt | 00 | 0.0 | 0 | 1.714 | xbank.xs1 v_gd | 5.2 | 4.02 |
| tt | 00 | 0.0 | 100 | 1.710 | xbank.xs1 v_gd | 5.3 | 4.11 |
| tt | 00 | 1.2 | 0 | 1.805 | xvar.xvarn v_gb | 4.4 | 3.82 |
| tt | 00 | 1.2 | 100 | 1.800 | xvar.xvarn v_gb | 4.5 | 3.90 |
| tt | 01 | 0.0 | 0 | 1.704 | xbank.xs1 v_gd | 5.3 | 4.51 |
| tt | 01 | 0.0 | 100 | 1.700 | xbank.xs1 v_gd | 5.4 | 4.60 |
| tt | 01 | 1.2 | 0 | 1.795 | xvar.xvarn v_gb | 4.5 | 3.95 |
| tt | 01 | 1.2 | 100 | 1.790 | xvar.xvarp v_gb | 4.8 | 4.05 |
| tt | 10 | 0.0 | 0 | 1.654 | xbank.xs0 v_gd | 5.5 | 4.65 |
| tt | 10 | 0.0 | 100 | 1.649 | xbank.xs0 v_gd | 5.6 | 4.73 |
| tt | 10 | 1.2 | 0 | 1.783 | xvar.xvarp v_gb | 4.9 | 4.44 |
| tt | 10 | 1.2 | 100 | 1.777 | xvar.xvarp v_gb | 5.0 | 4.53 |
| tt | 11 | 0.0 | 0 | 1.611 | xvar.xvarp v_gd | 5.6 | 4.78 |
| tt | 11 | 0.0 | 100 | 1.607 | xvar.xvarp v_gd | 5.7 | 4.87 |
| tt | 11 | 1.2 | 0 | 1.772 | xvar.xvarn v_gb | 5.2 | 4.58 |
| tt | 11 | 1.2 | 100 | 1.768 | xvar.xvarn v_gb | 5.3 | 4.66 |
| slow | 00 | 0.0 | 0 | 1.585 | xbank.xs1 v_gd | 8.6 | 7.82 |
| slow | 00 | 0.0 | 100 | 1.580 | xbank.xs1 v_gd | 9.2 | 7.98 |
| slow | 00 | 1.2 | 0 | 1.728 | xvar.xvarn v_gb | 7.6 | 7.03 |
| slow | 00 | 1.2 | 100 | 1.720 | xvar.xvarp v_gb | 8.0 | 7.56 |
| slow | 01 | 0.0 | 0 | 1.573 | xbank.xs1 v_gd | 9.3 | 8.09 |
| slow | 01 | 0.0 | 100 | 1.568 | xbank.xs1 v_gd | 9.5 | 8.25 |
| slow | 01 | 1.2 | 0 | 1.708 | xvar.xvarp v_gb | 8.5 | 7.70 |
| slow | 01 | 1.2 | 100 | 1.703 | xvar.xvarn v_gb | 8.5 | 7.88 |
| slow | 10 | 0.0 | 0 | 1.551 | xvar.xvarn v_gd | 9.4 | 8.74 |
| slow | 10 | 0.0 | 100 | 1.545 | xvar.xvarp v_gd | 9.7 | 8.90 |
| slow | 10 | 1.2 | 0 | 1.691 | xvar.xvarp v_gb | 8.8 | 8.37 |
| slow | 10 | 1.2 | 100 | 1.686 | xvar.xvarp v_gb | 9.0 | 8.53 |
| slow | 11 | 0.0 | 0 | 1.537 | xvar.xvarn v_gd | 10.1 | 9.40 |
| slow | 11 | 0.0 | 100 | 1.531 | xvar.xvarp v_gd | 10.4 | 9.56 |
| slow | 11 | 1.2 | 0 | 1.676 | xvar.xvarn v_gb | 9.3 | 8.64 |
| slow | 11 | 1.2 | 100 | 1.670 | xvar.xvarp v_gb | 9.6 | 8.80 |
| fast | 00 | 0.0 | 0 | 1.816 | xbank.xs1 v_gd | 3.7 | 2.53 |
| fast | 00 | 0.0 | 100 | 1.813 | xbank.xs1 v_gd | 3.7 | 2.59 |
| fast | 00 | 1.2 | 0 | 1.841 | xvar.xvarn v_gb | 3.0 | 2.39 |
| fast | 00 | 1.2 | 100 | 1.836 | xvar.xvarn v_gb | 3.0 | 2.45 |
| fast | 01 | 0.0 | 0 | 1.810 | xbank.xs1 v_gd | 3.8 | 2.62 |
| fast | 01 | 0.0 | 100 | 1.807 | xbank.xs1 v_gd | 3.8 | 3.01 |
| fast | 01 | 1.2 | 0 | 1.834 | xvar.xvarn v_gb | 3.0 | 2.47 |
| fast | 01 | 1.2 | 100 | 1.829 | xvar.xvarp v_gb | 3.3 | 2.53 |
| fast | 10 | 0.0 | 0 | 1.762 | xbank.xs0 v_gs | 3.7 | 3.04 |
| fast | 10 | 0.0 | 100 | 1.758 | xbank.xs0 v_gd | 4.0 | 3.09 |
| fast | 10 | 1.2 | 0 | 1.827 | xvar.xvarp v_gb | 3.3 | 2.56 |
| fast | 10 | 1.2 | 100 | 1.822 | xvar.xvarp v_gb | 3.4 | 2.97 |
| fast | 11 | 0.0 | 0 | 1.643 | xvar.xvarn v_gd | 3.8 | 3.11 |
| fast | 11 | 0.0 | 100 | 1.639 | xvar.xvarn v_gd | 3.8 | 3.17 |
| fast | 11 | 1.2 | 0 | 1.821 | xvar.xvarp v_gb | 3.4 | 2.99 |
| fast | 11 | 1.2 | 100 | 1.816 | xvar.xvarp v_gb | 3.5 | 3.04 |

- At tt the largest pair is 1.805 V, at code 00, VTUNE 1.2 V and 0 fF, -0.155 V from the 1.65 V rating.
- At slow the largest pair is 1.728 V, at code 00, VTUNE 1.2 V and 0 fF, -0.078 V from the 1.65 V rating.
- At fast the largest pair is 1.841 V, at code 00, VTUNE 1.2 V and 0 fF, -0.191 V from the 1.65 V rating.

Each start of 160 ns took 4.2 to 7.2 s of one thread.

<!-- before: end -->

## 3 Cause

With EN low the outputs sit near 0.1 V, held by leakage alone. When the tail turns on, their common mode rises by about 0.45 V within 3 ns. Every node that is coupled to the outputs through a MIM and held through rppd takes most of that step. Each then returns to its bias with its own time constant, while the oscillation grows on top of it within 3 to 10 ns.

- The varactor gates are held from VBIAS through 10 kohm. They rise by about 0.34 V and recover in 10 to 20 ns. At VTUNE 1.2 V the depleted varactor couples almost the whole swing onto the gate, whose steady largest pair is already the tuning bench's largest, so the lift takes it over the rating.
- The off bits' plates rise with the outputs. Their charge flows through the plate resistors into the divider's level node, which rises too, so plates and level fall back together through the divider's high resistance. Both are still about 0.1 V high 80 ns after the edge.
- The PMOS gates are held from VGATE through 4 kohm. They rise by about 0.4 V, which lowers the PMOS pair's drive while the core starts, but no pair of theirs nears the rating.

<!-- cause: begin -->

Table 3 gives run startup_cause 2026-12-25 12:57 UTC at commit ab76236, at fast, code 00, VTUNE 1.2 V and no load, on the design before the mend (commit 1b1cbb9) and after it. Each figure is a node's mean over one period, less its value before the EN edge. Figure `doc/startup_cause.png` draws the waveforms.

Table 3 Lift of each node after the EN edge (V)

| Node | Design | 1 ns | 3 ns | 5 ns | 10 ns | 20 ns | 40 ns | 80 ns |
|---|---|---|---|---|---|---|---|---|
| output common mode | before | +0.409 | +0.457 | +0.460 | +0.450 | +0.428 | +0.415 | +0.414 |
| output common mode | after | +0.392 | +0.446 | +0.451 | +0.448 | +0.428 | +0.415 | +0.414 |
| varactor gate | before | +0.336 | +0.274 | +0.225 | +0.128 | +0.023 | -0.003 | -0.003 |
| varactor gate | after | +0.099 | -0.104 | -0.150 | -0.169 | -0.061 | -0.015 | +0.006 |
| bit 1 plate | before | +0.355 | +0.374 | +0.373 | +0.350 | +0.283 | +0.213 | +0.130 |
| bit 1 plate | after | +0.340 | +0.361 | +0.366 | +0.339 | +0.273 | +0.186 | +0.111 |
| bit 1 level | before | +0.121 | +0.277 | +0.302 | +0.282 | +0.234 | +0.175 | +0.108 |
| bit 1 level | after | +0.135 | +0.266 | +0.278 | +0.257 | +0.209 | +0.146 | +0.079 |
| PMOS gate | before | +0.402 | +0.357 | +0.264 | +0.113 | +0.015 | -0.005 | -0.003 |
| PMOS gate | after | +0.388 | +0.354 | +0.262 | +0.124 | +0.014 | -0.001 | -0.012 |

<!-- cause: end -->

## 4 Attempts

Table 4 re-runs each attempt at six points of the sweep, as edits of the design before the mend, with A0 as the design itself. A1 shows that holding the varactor gates at VBIAS through the edge removes their lift, and that the bank then sets the worst pair. A2 refers the off plates to the outputs' common mode through the divider's legs, and A3 does the same beside the hold of A1. In A3 the bank no longer sets the worst pair, so the plates' lift is gone. That form was not kept. With a bit on, the legs pull the outputs to 0 V while EN is low, which makes the step larger for every other node (A2 reads more than A0 at fast), and the legs' own capacitance at the outputs lowers code 11 by 0.4% at tt. A4 keeps the divider and lowers its level from two thirds of VDD to VDD/2, which leaves room for the lift below the rating. A5 and A6 show how early the hold may release.

<!-- attempts: begin -->

Table 4 gives run startup_attempts 2026-12-25 12:45 UTC at commit da63e9d, made on the cell views of commit 1b1cbb9 with each attempt's edits. The points are code, VTUNE and load of 00/1.2 V/0 fF, 00/0 V/0 fF, 01/0 V/0 fF, 10/0 V/100 fF, 11/0 V/100 fF, 11/1.2 V/0 fF. Each corner's column gives the largest pair over those points, with the device at fast. The last two columns give, at tt, code 11, VTUNE 0 V and 100 fF, the final frequency and the outputs' common mode before the EN edge.

Table 4 Largest pair of each attempt

| Attempt | Change | tt (V) | slow (V) | fast (V) | Device at fast | Slowest start (ns) | Code 11 (GHz) | Outputs before EN (V) |
|---|---|---|---|---|---|---|---|---|
| A0 | none, the design before the mend | 1.805 | 1.728 | 1.841 | xvar.xvarn v_gb | 9.56 | 2.3552 | 0.100 |
| A1 | varactor gates held by 10 um PMOS until an ideal RELEASE 15 ns after EN | 1.676 | 1.552 | 1.771 | xbank.xs1 v_gd | 11.08 | 2.3542 | 0.100 |
| A2 | off plates' divider legs from OUTP and OUTN, no hold | 1.803 | 1.725 | 1.856 | xvar.xvarn v_gb | 12.96 | 2.3450 | 0.001 |
| A3 | A1 with the off plates' divider legs from OUTP and OUTN | 1.520 | 1.499 | 1.548 | xvar.xvarp v_gb | 15.02 | 2.3440 | 0.001 |
| A4 | A1 with off plates at VDD/2 | 1.526 | 1.476 | 1.559 | xbank.xs1 v_gd | 11.08 | 2.3542 | 0.100 |
| A5 | A4 with RELEASE 8 ns after EN | 1.519 | 1.525 | 1.559 | xbank.xs1 v_gd | 10.42 | 2.3542 | 0.100 |
| A6 | A4 with RELEASE 5 ns after EN | 1.586 | 1.546 | 1.583 | xvar.xvarn v_gb | 9.99 | 2.3542 | 0.100 |

<!-- attempts: end -->

## 5 The mend

The mend, in the block, has three parts.

1. Two 4 um PMOS switches, one from each varactor gate to VBIAS, hold the gates through the edge. Their gates are driven by RELEASE from the bias cell, so they are on while EN is low and for about 10 ns after it rises. RELEASE is ENB delayed through an rppd of 0.5 by 120 um, in four stripes, onto a 12 um square MIM, and inverted. Section 10 of `doc/vco_design.md` gives its delay at each corner.
2. The off bits' divider has equal legs, so an off bit's plates sit at VDD/2. The plates still rise at the edge, and their lift decays as slowly as before, but it starts from a level about 0.2 V lower.
3. The varactor cell has its gates as ports GP and GN, so that the switches outside it can reach them.

The hold does not stop the core from starting. During the hold the switch conducts more on the gate's high side, which pulls the gate's mean about 0.15 V below VBIAS at fast and lowers its stress. The gate returns to VBIAS within about 30 ns of the release (Table 3). With EN low the hold switches load the tank, which raises the tank noise density that `.noise` gives at tt from 5.944 to 6.736 pA/rtHz, and the start-up bench's noise file follows it.

## 6 After the mend

Table 2 gives the sweep after the mend. The largest pair is now on an off bank switch, from drain to gate, at fast. The off plates' lowest voltage over the last 30 ns stays above 0.1 V at every point, so an off switch never sees a forward-biased junction or a positive gate-source voltage at the negative peak.

<!-- after: begin -->

Table 2 gives run startup_sweep 2026-12-25 12:56 UTC at commit f3a9ac9, at each corner, code, VTUNE end and load, with the largest pair of any device, the device and pair, its time after the EN edge, the start-up time, and the least voltage of an off bit's plates over the last 30 ns.

Table 2 Largest pair over the start, after the mend

| Corner | Code | VTUNE (V) | Load (fF) | Largest pair (V) | Device | After edge (ns) | Start-up (ns) | Least off plate (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 00 | 0.0 | 0 | 1.496 | xbank.xs1 v_gd | 5.2 | 4.38 | 0.130 |
| tt | 00 | 0.0 | 100 | 1.491 | xbank.xs1 v_gd | 5.3 | 4.47 | 0.133 |
| tt | 00 | 1.2 | 0 | 1.516 | xvar.xvarn v_gb | 4.4 | 4.17 | 0.123 |
| tt | 00 | 1.2 | 100 | 1.510 | xvar.xvarn v_gb | 4.5 | 4.26 | 0.127 |
| tt | 01 | 0.0 | 0 | 1.486 | xbank.xs1 v_gd | 5.7 | 4.52 | 0.171 |
| tt | 01 | 0.0 | 100 | 1.482 | xbank.xs1 v_gd | 5.8 | 4.60 | 0.174 |
| tt | 01 | 1.2 | 0 | 1.505 | xvar.xvarp v_gb | 4.7 | 4.31 | 0.165 |
| tt | 01 | 1.2 | 100 | 1.501 | xvar.xvarp v_gb | 4.8 | 4.41 | 0.168 |
| tt | 10 | 0.0 | 0 | 1.436 | xbank.xs0 v_gs | 5.7 | 4.66 | 0.143 |
| tt | 10 | 0.0 | 100 | 1.431 | xbank.xs0 v_gs | 5.8 | 4.75 | 0.147 |
| tt | 10 | 1.2 | 0 | 1.494 | xvar.xvarp v_gb | 4.8 | 4.82 | 0.137 |
| tt | 10 | 1.2 | 100 | 1.490 | xvar.xvarp v_gb | 146.4 | 4.92 | 0.140 |
| tt | 11 | 0.0 | 0 | 1.378 | xvar.xvarn v_gd | 5.4 | 5.17 | none |
| tt | 11 | 0.0 | 100 | 1.375 | xvar.xvarp v_gd | 5.7 | 5.25 | none |
| tt | 11 | 1.2 | 0 | 1.486 | xvar.xvarn v_gb | 5.2 | 4.97 | none |
| tt | 11 | 1.2 | 100 | 1.484 | xvar.xvarn v_gb | 156.1 | 5.06 | none |
| slow | 00 | 0.0 | 0 | 1.378 | xbank.xs1 v_gd | 9.0 | 8.20 | 0.141 |
| slow | 00 | 0.0 | 100 | 1.374 | xbank.xs1 v_gd | 9.2 | 8.37 | 0.146 |
| slow | 00 | 1.2 | 0 | 1.480 | xvar.xvarp v_gb | 141.6 | 7.74 | 0.131 |
| slow | 00 | 1.2 | 100 | 1.477 | xvar.xvarp v_gb | 152.6 | 8.29 | 0.136 |
| slow | 01 | 0.0 | 0 | 1.366 | xbank.xs1 v_gd | 9.7 | 8.48 | 0.197 |
| slow | 01 | 0.0 | 100 | 1.361 | xbank.xs1 v_gd | 9.8 | 8.64 | 0.202 |
| slow | 01 | 1.2 | 0 | 1.470 | xvar.xvarp v_gb | 152.6 | 8.82 | 0.188 |
| slow | 01 | 1.2 | 100 | 1.467 | xvar.xvarp v_gb | 149.7 | 8.67 | 0.193 |
| slow | 10 | 0.0 | 0 | 1.347 | xvar.xvarn v_gd | 9.8 | 9.14 | 0.162 |
| slow | 10 | 0.0 | 100 | 1.344 | xvar.xvarp v_gd | 157.5 | 9.31 | 0.167 |
| slow | 10 | 1.2 | 0 | 1.460 | xvar.xvarn v_gb | 133.6 | 9.16 | 0.152 |
| slow | 10 | 1.2 | 100 | 1.457 | xvar.xvarn v_gb | 141.0 | 9.32 | 0.157 |
| slow | 11 | 0.0 | 0 | 1.340 | xvar.xvarn v_gd | 155.7 | 9.82 | none |
| slow | 11 | 0.0 | 100 | 1.337 | xvar.xvarp v_gd | 156.1 | 9.98 | none |
| slow | 11 | 1.2 | 0 | 1.451 | xvar.xvarn v_gb | 148.9 | 9.45 | none |
| slow | 11 | 1.2 | 100 | 1.447 | xvar.xvarn v_gb | 150.8 | 10.00 | none |
| fast | 00 | 0.0 | 0 | 1.585 | xbank.xs1 v_gd | 3.7 | 2.87 | 0.128 |
| fast | 00 | 0.0 | 100 | 1.581 | xbank.xs1 v_gd | 3.7 | 2.93 | 0.129 |
| fast | 00 | 1.2 | 0 | 1.572 | xbank.xs1 v_gd | 3.5 | 2.73 | 0.124 |
| fast | 00 | 1.2 | 100 | 1.568 | xbank.xs1 v_gd | 3.6 | 2.80 | 0.126 |
| fast | 01 | 0.0 | 0 | 1.579 | xbank.xs1 v_gd | 3.8 | 2.95 | 0.152 |
| fast | 01 | 0.0 | 100 | 1.575 | xbank.xs1 v_gd | 3.8 | 3.01 | 0.153 |
| fast | 01 | 1.2 | 0 | 1.566 | xbank.xs1 v_gd | 4.0 | 2.82 | 0.149 |
| fast | 01 | 1.2 | 100 | 1.562 | xbank.xs1 v_gd | 4.0 | 2.88 | 0.151 |
| fast | 10 | 0.0 | 0 | 1.531 | xbank.xs0 v_gd | 3.9 | 3.04 | 0.135 |
| fast | 10 | 0.0 | 100 | 1.527 | xbank.xs0 v_gd | 3.9 | 3.09 | 0.137 |
| fast | 10 | 1.2 | 0 | 1.525 | xvar.xvarn v_gb | 127.1 | 2.91 | 0.132 |
| fast | 10 | 1.2 | 100 | 1.524 | xvar.xvarn v_gb | 112.1 | 2.97 | 0.134 |
| fast | 11 | 0.0 | 0 | 1.393 | xvar.xvarp v_gd | 3.5 | 3.11 | none |
| fast | 11 | 0.0 | 100 | 1.390 | xvar.xvarp v_gd | 3.6 | 3.17 | none |
| fast | 11 | 1.2 | 0 | 1.522 | xvar.xvarp v_gb | 115.5 | 2.99 | none |
| fast | 11 | 1.2 | 100 | 1.521 | xvar.xvarp v_gb | 109.9 | 3.05 | none |

- At tt the largest pair is 1.516 V, at code 00, VTUNE 1.2 V and 0 fF, +0.134 V from the 1.65 V rating.
- At slow the largest pair is 1.480 V, at code 00, VTUNE 1.2 V and 0 fF, +0.170 V from the 1.65 V rating.
- At fast the largest pair is 1.585 V, at code 00, VTUNE 0.0 V and 0 fF, +0.065 V from the 1.65 V rating.

Each start of 160 ns took 4.8 to 9.0 s of one thread.

<!-- after: end -->

## 7 Second start in CI

CI runs one second start beside the bench's own, at the sweep's worst point after the mend, code 00 at VTUNE 0 V and no load. The startup_device_voltage row takes the larger largest pair of the two starts, and the bench prints which start gave it. The second start stops at 30 ns, because its largest pair falls within 10 ns of the edge. A test, `test_second_start_stops_where_its_pair_holds` in `tests/test_startup.py`, runs it to 30 ns and to 160 ns at tt, slow and fast and holds the two pairs within 5 mV. The second start adds 30 ns a corner to the spec step, 90 ns over tt, slow and fast, which is 81 CPU s at the 0.9 CPU s a simulated ns of an extracted netlist. The bench prints that cost.
