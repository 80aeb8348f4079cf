# Start-up over codes, VTUNE ends and loads

## 1 Sweep

The start-up bench, `benches/startup.sp`, starts the VCO at code 11, VTUNE 0 V and 100 fF on each output, the slowest start. `benches/startup_sweep.py` runs the same deck at each of the four codes, both VTUNE ends and both loads, at tt, slow and fast, with only VT, VB0, VB1 and the load capacitors changed, and writes the tables of this document. The bias stand-ins and the 100 ps EN edge are the bench's own. The largest pair is the largest voltage between any two terminals of any kit MOS or MIM over the whole 160 ns run, the body included, against the 1.65 V rating of the Process Specification (section 2.1).

## 2 Before the mend

<!-- before: begin -->
<!-- before: end -->

## 3 After the mend

<!-- after: begin -->
<!-- after: end -->
