# UNMET: the list of misses

Every cell, view, figure, check and planted fault of the DITAP specification not yet built or
met, every test case that fails, and every problem found in a file its finder could not touch.
CI prints this file on every run (`.ci/run`, `tests/run.sh`). No release is cut while it holds
a row. When a thing lands and its test passes, delete its row.

Format, read by `tests/t/00_unmet_format.sh` and `tests/run.sh`:
- after the first `## ` heading, every line is a `## ` heading, a blank line, a row, or a
  continuation of the row above (indented by two spaces);
- a row is `- ID subject: reason`. ID is a section of the DITAP specification (`§4`), a
  figure, check or fault id of its machine-read tables (`F1`..`F11`, `C1`..`C12`, `P1`..`P5`,
  `D1`..`D8`), or a test, `` test `NAME` `` for `tests/t/NAME.sh`; the reason is not empty;
- test rows stand only in the section "Failing test cases": a test listed there that fails
  counts as failed but does not fail CI (a listed miss); an unlisted failure fails CI.

## §3 Cell template
- §3 row template: not built. template/ holds a placeholder .mk only: no 3.78 um row on the 0.48 um CoreSite, no rail width read from the kit LEF, no NWell and pSD edges read from the kit GDS, no ties, no pSD band added to the written GDS.
- §3 bias rail pin: the Metal3 BIAS (and BIASP) rail, one y offset and one width defined once in the template, is not defined; the differential cells of §4 need it.
- §3 abutment: no cell has been placed beside kit cells or flipped in the row above (check C2 below).

## §4 Cells
- §4 dfpt_tspc_1: only its CDL source exists (cells/dfpt_tspc_1/dfpt_tspc_1.cdl); the layout source and every other view of §5 are missing (rows under §5).
- §4 dfnt_tspc_1: not built (no CDL, no layout source, no view).
- §4 dfdet_tspc_1: not built (no CDL, no layout source, no view).
- §4 dfdet_tspc_2: not built (no CDL, no layout source, no view).
- §4 dfdet_tspc_1 and dfdet_tspc_2 sizing: M5 and M6 of the positive-edge half are not sized against charge sharing at N1 judged at VOUT = VDD/2 (the cells do not exist).
- §4 pfd_tspc_1: not built (no CDL, no layout source, no view).
- §4 dcodly_diff_1: not built (no CDL, no layout source, no view).
- §4 bbpd_det_1: not built (no CDL, no layout source, no view).
- §4 dcodly_diff_2: not built; group 6 is drawn only after cells 1 to 5 pass every check of §10 and route in the block of §9.
- §4 dcocap_1, dcocap_2, dcocap_4: not built; group 6, waits for cells 1 to 5 as above.
- §4 biasmir_1: not built; group 6, waits for cells 1 to 5 as above.
- §4 biasfeed_1: not built; group 6, waits for cells 1 to 5 as above.
- §4 d2s_1: not built; group 6, waits for cells 1 to 5 as above.
- §4 tdcdly_1: not built; group 6, waits for cells 1 to 5 as above.
- §4 tdcvern_1: not built; group 6, waits for cells 1 to 5 as above.
- §4 Release 2: none of its cells is built (static master-slave and C-element dual-edge flops, the pulse-clocked split-output TSPC flop with its XNOR pulse generator, scan and reset variants).

## §5 Views of every cell
- §5 dfpt_tspc_1 layout source: cells/dfpt_tspc_1/dfpt_tspc_1.tcl is not written; no GDS is built from source.
- §5 dfpt_tspc_1 LEF: views/lef/ holds no LEF.
- §5 dfpt_tspc_1 Verilog model: views/verilog/ holds no model; no specify block taken from the Liberty file.
- §5 dfpt_tspc_1 Liberty tt: views/lib/ holds none; no ngspice characterisation has run.
- §5 dfpt_tspc_1 Liberty ss: views/lib/ holds none; no ngspice characterisation has run.
- §5 dfpt_tspc_1 Liberty ff: views/lib/ holds none; no ngspice characterisation has run.
- §5 dfpt_tspc_1 datasheet: views/doc/ holds none.
- §5 dfnt_tspc_1: no view (CDL, layout source, LEF, Verilog model, Liberty tt/ss/ff, datasheet).
- §5 dfdet_tspc_1: no view (CDL, layout source, LEF, Verilog model, Liberty tt/ss/ff, datasheet).
- §5 dfdet_tspc_2: no view (CDL, layout source, LEF, Verilog model, Liberty tt/ss/ff, datasheet).
- §5 pfd_tspc_1: no view (CDL, layout source, LEF, Verilog model, Liberty tt/ss/ff, datasheet).
- §5 dcodly_diff_1: no view (CDL, layout source, LEF, Verilog model, Liberty tt/ss/ff, datasheet).
- §5 bbpd_det_1: no view (CDL, layout source, LEF, Verilog model, Liberty tt/ss/ff, datasheet).
- §5 group 6 cells (dcodly_diff_2, dcocap_1, dcocap_2, dcocap_4, biasmir_1, biasfeed_1, d2s_1, tdcdly_1, tdcvern_1): no view of any.

## §6 Device counts
- §6 dfpt_tspc_1: device count and clocked-device count not computed from an LVS-extracted netlist (no layout yet).
- §6 dfnt_tspc_1: not computed (cell not built).
- §6 dfdet_tspc_1: not computed (cell not built); to be printed beside the source paper's 24 and 8.
- §6 dfdet_tspc_2: not computed (cell not built); to be printed beside the source paper's 24 and 8.

## §7 Datasheet of every dynamic flop
- §7 dfpt_tspc_1: no datasheet: area, pins, function, per-corner delay and energy, lowest clock rate holding data at 125 C, clock slew limit (and CLK max_transition in Liberty), output ripple / VDD beside 10 %: none measured.
- §7 dfnt_tspc_1: no datasheet (cell not built).
- §7 dfdet_tspc_1: no datasheet (cell not built).
- §7 dfdet_tspc_2: no datasheet (cell not built).

## §8 Figures
- F1 devices and clocked devices of dfdet_tspc_1: not reported (cell not built).
- F2 post-extraction clk-to-Q of dfdet_tspc_1 beside sg13g2_dfrbp_1, tt and ss: not reported (cell not built; no bench).
- F3 post-extraction energy per clock edge and per data bit: not reported (cell not built; no bench).
- F4 lowest clock rate holding data at 125 C, each dynamic flop: not reported (no bench).
- F5 clock slew limit, each dynamic flop: not reported and not written to Liberty (no bench).
- F6 output ripple / VDD, each dynamic flop: not reported (no bench).
- F7 DETFF capture under Monte Carlo: not run (dfdet_tspc_1 not built; no Monte Carlo bench).
- F8 PFD dead zone and offset under Monte Carlo: not run (pfd_tspc_1 not built).
- F9 bbpd offset under Monte Carlo against one tdcvern_1 LSB: not run (bbpd_det_1 and tdcvern_1 not built).
- F10 differential delay mismatch of dcodly_diff_1 under Monte Carlo: not run (cell not built).
- F11 tdcvern_1 LSB at tt: not reported (cell not built).
- §8 Monte Carlo runs: no bench: 50 samples in CI, 500 with a make target, fixed seeds; none exists.
- §8 Monte Carlo gate: no check that fails when no mismatch model loads or all samples are equal.

## §9 The block
- §9 spine block: block/ holds the ditap_spine sources, but no make target routes it yet and no merged GDS has passed the kit DRC (without density) or LVS.
- §9 full block: the 4-stage DCO, the 16-stage TDC line sampled by the dual-edge flops, and pfd_tspc_1 with bbpd_det_1 need cells not yet built.

## §10 Sign-off checks
- C1 dfpt_tspc_1: kit KLayout DRC (run_drc.py --no_density) of the cell rebuilt from source not run (no layout source).
- C2 dfpt_tspc_1: DRC of the abutment array (kit cells on both sides, flipped row above) not run.
- C3 dfpt_tspc_1: LVS against the CDL source not run; the LVS in context (the cell instantiated by position) not run.
- C4 dfpt_tspc_1: ngspice on the extracted netlist with parasitics against the Verilog model, tt and ss: not run.
- C6 Liberty and block: OpenSTA has read no Liberty file of the project; no block routed; no merged-GDS DRC or LVS.
- C7 dfpt_tspc_1: no committed LEF to compare with a regenerated one.
- C8 dfpt_tspc_1: no committed Liberty to compare with regenerated figures.
- C9 dfpt_tspc_1: no Verilog specify block to compare with the Liberty file.
- C10 dfpt_tspc_1: no arc re-simulated against a Liberty table.
- C11 dfpt_tspc_1: no KLayout XOR of Activ, GatPoly and Metal1 against the kit cells (no GDS).
- C12 CI run: no green run of .ci/run on a clean clone has been measured against 60 minutes.
- §10 cells other than dfpt_tspc_1: C1, C2, C3, C4 or C5 (as §10 states for each cell), C7 to C11: not run; the cells are not built.
- C5 dcodly_diff_1, dcodly_diff_2, biasmir_1, d2s_1, dcocap_1, dcocap_2, dcocap_4, biasfeed_1: no stated swing or DC test (cells not built).

## §11 Faults
- D6 dfpt_tspc_1: a Liberty delay halved, caught by the Liberty check (C8): written by the characterisation work (tests/t/30_char_d6.sh), not yet seen passing in a CI run.
- §11 cells other than dfpt_tspc_1: D1 to D8 not run (the cells are not built); the gate runs one fixed list of faults on every design.
- P1 dfdet_tspc_1 and dfdet_tspc_2: no patch (the dual-edge mux clock gates swapped; caught by simulation naming the lost edge).
- P2 dfnt_tspc_1: no patch (node N4 cut; caught by LVS and simulation).
- P3 pfd_tspc_1: no patch (UP and DN swapped in the layout; caught by LVS and simulation).
- P4 differential cells: no patch (BIAS and VDD ports swapped in the subcircuit line; caught by LVS).
- P5 Monte Carlo: no patch (seeds fixed so that every sample is equal; caught by the spread check).

## §12 Timing constraints and corner pairs
- §12 constraints test: no test compares the project's SDC, derates, limits and corner-RC pairs with the values of §12 and the corner rows of §2.

## §13 CI order
- §13 CI order: the build stage runs cells-build, char-build, block-build, e-build in that order; it does not yet stop the other cells until the central cells, the routed block and the sequential cells' Liberty arcs pass.

## Failing test cases

## Problems found in files the finder could not touch
