# rakcell

rakcell is a Python library of typed layout primitives for the IHP SG13G2 1.2 V CMOS process, and the analog blocks built from them. Its first block is a 2.4 GHz complementary LC VCO with a beta-multiplier bias. Each primitive writes three views of one cell: a SPICE subcircuit, a GDS layout drawn with the kit's PCells in KLayout, and a LEF abstract.

## 1 Commands

Two commands serve the project.

    make          # sets up .venv, builds every view of every listed cell, runs sign-off
    make test     # the same with pytest and the project's own layout checks; CI runs this

`make views` builds the cells in parallel, one KLayout run a cell. Each KLayout run gets a temporary folder of its own under `build/tmp`, removed when it ends, because the kit's PCell library writes and deletes fixed file names in the temporary folder. `make checks` and `make signoff` judge the views already built. `make tank` runs the varactor and bank benches of `benches/tank` at the three corners on the built schematic views and fails when a review finding's limit is missed; `make tank-doc` does the same and rewrites `doc/tank_parts.md` and `doc/tank_cv.png`. `rakcell check voltage DECK RAW` gives every device's largest terminal-pair voltage in a transient against 1.65 V. `rakcell size` sizes the VCO core from the gm/Id tables in `models/gmid` (written by `python -m rakcell.gmid`) and the spiral model, writes `designs/vco.toml` and prints its predictions; `python benches/core_study.py` simulates both core options at four corners and writes `doc/vco_design.md`. The tuning bench `benches/tune.sp` runs in signoff on the VCO's schematic; `benches/tune_shifts.py` turns its runs into the extra capacitance per corner that the plan adds (`models/tune_shifts.toml`), and `benches/tune_curves.py` runs its datasheet form and writes `doc/tune_curves.png` and section 8 of `doc/vco_design.md`. Three more benches of the VCO run in signoff. `benches/op.py` is a command bench that finds the core's devices by their terminals in whatever netlist signoff gives it and prints alpha_g, both gm ratios, the tail current and the tail headroom; `python benches/op_doc.py` runs the same measurement with and without the nmos_quartered patch and writes section 9 of `doc/vco_design.md`. `benches/startup.sp` starts the VCO from EN low under a fixed-seed noise current from `benches/startup/noise.txt`, which `benches/startup_noise.py` writes from the tank's `.noise` density. `benches/osc.sp` runs one tuning point for the mismatch spread of the frequency. The tuning, start-up and osc benches each keep two windows of 10 ns, the second starting 20 ns after the first, and fail when frequency moves by more than 0.05% or amplitude or supply current by more than 0.5% between them (`rakcell.settle`). `benches/settling.py` runs the VCO for 310 ns at four corners outside CI, fits each bias node's time constant and writes section 11 of `doc/vco_design.md`. `make commit-views` copies the built SPICE and LEF views over the committed ones in `views/`. `rakcell list` lists the cells, `rakcell build [CELL ...]` builds their views into `build/`, and `rakcell check ring FILE.gds [CELL]` runs the guard-ring check.

## 2 Tools

The project needs these tools of the chip machine on PATH: `klayout`, `magic`, `netgen`, `ngspice` and `signoff`, with the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). Python 3.11 with `venv` is needed for the environment, which installs `klayout`, `pytest`, `numpy`, `sympy` and `matplotlib` from PyPI. The plot `doc/spiral_lq.png` is made by `benches/spiral_lq.py` outside CI.

## 3 Sign-off

The sign-off is the installed `signoff` command, configured in `signoff/vco.toml`. That file includes `signoff/vco.limits.toml`, an exact copy of the locked specification, which is never edited here. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is listed in `signoff/pending`, with its reason, and is not signed off. The configuration's name is `vco-$form`, and the sign-off proper is `make signoff-full`, the run named vco-signoff, which judges every VCO row on the VCO's own extraction. One transient of that netlist takes about 29 times as long as on the schematic (`doc/vco_layout.md`, section 10), so the whole run costs hours of CPU time and does not fit CI. `make signoff`, which CI runs, therefore calls signoff three times. The run vco-ci-schematic (`-D vco_layout= --only spec,faults`) holds the schematic to every row and runs the faults on it, and fails CI on a miss. The run vco-pex (`--only pex`) holds the VCO's own extraction to signoff's pex item. The run vco-ci (`-D vco_extracted=`) is the rest of the sign-off, faults included, with the extraction left out, and its last line is CI's verdict. Pending rows keyed `vco-ci*` hold only in CI's runs.

## 4 Cells

The listed cells and their parameters are in `designs/`, one TOML file each. `rakcell size` writes `vco.toml` and the sizes of `varactor.toml` and `bank.toml` from the sizing and the frequency plan. Table 4.1 gives the cells.

Table 4.1 Listed cells

| Cell | Primitive | Ports |
|---|---|---|
| pair_nmos | CrossCoupledPair, 12 fingers of 5 um a side, the VCO's size | OUTP OUTN VSS |
| pair_pmos | CrossCoupledPair, 40 fingers of 5 um a side, the VCO's size, gates brought out | OUTP OUTN TAIL GP GN |
| ring_substrate | GuardRing, ptap | VSS |
| ring_nwell | GuardRing, ntap in NWell | VDD |
| spiral_vco | OctagonalSpiral, 3 turns, w 12 um, s 5 um, d 170 um | LA LB VSS |
| spiral_two_turn | OctagonalSpiral, 2 turns, w 5 um, s 3 um, d 120 um | LA LB VSS |
| varactor | MosVaractor, a pair of 84/0.5 um nmos, 24.32 um coupling MIMs, 10 kohm rppd gate bias | OUTP OUTN VTUNE VBIAS VSS GP GN |
| bank | SwitchedCapBank, 2 bits of 10.75 um MIM units, 33 and 66 um switches, off plates at VDD/2 | OUTP OUTN B0 B1 VDD VSS |
| vco | the whole VCO, drawn by `src/rakcell/blocks/vco_layout.py`; IREF, VBIAS and VGATE stand in for the bias reference | VDD VSS EN VTUNE B0 B1 OUTP OUTN IREF VBIAS VGATE |
| bias | tail, EN switch, mirror of 8 reference fingers at 96 uA and the RELEASE delay, 104.87 by 38.18 um | VDD VSS EN IREF TAIL RELEASE |

The PMOS pair's n-well and ring are tied to TAIL, its source, so the pair sees no body effect and keeps the headroom that the plan puts first. Each pair sits in its own ring, and both pairs are interdigitated ABAB BABA in two-finger units with one dummy finger at each end. The pair primitive takes every finger width from the kit's floor of 0.15 um. From 1.09 um up its three Metal2 buses run over the diffusion, and below that the source bus moves to Metal3. The PMOS pair's gates are AC-coupled in the VCO, so its cell brings the two gate bars out as GP and GN.

A spiral cell draws its winding on TopMetal2 with TopMetal1 underpasses, marked with the kit's IND layers so that the kit's LVS deck extracts it as an `inductor` device. Its ports LA and LB sit where the leads leave the marker, because the own extraction, `rakcell extract CELL`, attaches the spiral model there. That command cuts the shapes inside the marker from a copy of the GDS, extracts R and C of the rest with Magic and places `inductor` from `models/inductor.lib`, which `python -m rakcell.spiral_model` writes. `rakcell check capacitance CELL` stands in for signoff's pex item on these cells. It holds the extraction's own capacitors to at least half of Magic's capacitance of the same cut layout, and the model's capacitance to at least half of Magic's capacitance of the spiral metal alone, each on its own. The extraction's header records the path and SHA-256 of the GDS that it read, and the check fails when the current GDS has another hash. KLayout writes the time into a GDS, so a cell built again must be extracted again, which `make views` does.

The VCO is one cell with the spiral above its core, unmirrored, and the bias cell in a substrate ring of its own below the core's ring. `rakcell extract vco` writes its own extraction. Each spiral pin there takes the one port label of the VCO on its net, and labels of the VCO's subcells are left out, because Magic joins every piece that carries one label name. `make checks` runs the ring check on the VCO too, which asks for a ring drawn in the checked cell itself around every gate. `doc/vco_layout.md` gives its floorplan and the picture, which `python benches/layout_picture.py` draws from `build/gds/vco.gds`. `rakcell check leads GDS [CELL]` measures each spiral lead outside the IND marker from the GDS and fails one over the 30 um of `designs/vco.toml`, and `make checks` runs it on the VCO.

The documents are in `doc/`: the review table `doc/design_review.rst`, the tank parts' datasheet `doc/tank_parts.md`, the VCO's design study `doc/vco_design.md`, its layout `doc/vco_layout.md` and, later, the VCO's datasheet.
