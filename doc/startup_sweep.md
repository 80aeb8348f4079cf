# Start-up over codes, VTUNE ends and loads

## 1 Sweep

The start-up bench, `benches/startup.sp`, starts the VCO at code 11, VTUNE 0 V and 100 fF on each output, the slowest start. `benches/startup_sweep.py` runs the same deck at each of the four codes, both VTUNE ends and both loads, at tt, slow and fast, with only VT, VB0, VB1 and the load capacitors changed, and writes the tables of this document. The bias stand-ins and the 100 ps EN edge are the bench's own. The largest pair is the largest voltage between any two terminals of any kit MOS or MIM over the whole 160 ns run, the body included, against the 1.65 V rating of the Process Specification (section 2.1).

## 2 Before the mend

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

## 3 After the mend

<!-- after: begin -->
<!-- after: end -->
