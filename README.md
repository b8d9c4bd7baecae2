# DITAP

Dual-edge TSPC timing cells for the IHP SG13G2 kit (ihp-sg13g2), built to abut and route
beside the kit's sg13g2_stdcell. The product is defined in the DITAP specification; the
contributor rules are in CONTRIBUTING.md.

Cells built so far (one row of 3.78 um, 9 sites of 0.48 um each; pins Q_N, CLK, D, VDD, VSS):

| cell | what it is | datasheet |
|---|---|---|
| dfpt_tspc_1 | positive-edge TSPC D flop, inverting: Q_N is the complement of D captured at the rising CLK edge | views/doc/dfpt_tspc_1.md |
| dfnt_tspc_1 | negative-edge TSPC D flop, inverting: Q_N is the complement of D captured at the falling CLK edge | views/doc/dfnt_tspc_1.md |

UNMET.md lists what the specification asks for and is not yet built or met, and every failing
test case. A failing test listed there does not fail CI only while each of its failures is
a case that its row names by key (`` case `KEY` ``, matching the test's
`` FAIL case `KEY`: `` lines); any other failure of a listed test fails CI.

## Limits of the dynamic flops

dfpt_tspc_1 and dfnt_tspc_1 are dynamic (TSPC) flops: they hold a value only while the clock
runs, and after a slow clock edge a storage node can be left part-way, so that the held
output drifts through the phase that follows. Two figures of each datasheet bound their use,
and they are measured together (`make char-build`, 2026-12-18, char/kinds/flop.tcl):

- F4, the lowest clock rate that holds data at 125 C, per process (the tt, ss and ff MOS
  sections at their corner VDD): a 50 % clock, D disagreeing with the stored value through
  both phases, the least output load of the tables (0.001 pF, where a floating output drifts
  fastest). The search finds the longest period that holds and, within 1.2 % beyond it, one
  that loses data. Each row of the table below (and of the datasheet's F4 table) states two
  rates, each 10 % away from the search's (a guard for the solver's tolerance): the lowest
  clock rate, 1.10 x the rate found, from which up the flop holds data at every CLK
  transition up to the row's and every output load from 0.001 pF to the output load of §12,
  0.010 pF (at 0.3 pF, ss and the CLK max_transition, Q_N is still switching 1 ns after the
  clock ramp, where the judged span starts, so the check counts a loss: a row of
  tests/cases/sheet/f4_rows.txt, 2026-12-18); and the rate of 1.10 x the failing period, at
  and below which it loses data at the row's CLK transition and the least load. Both are said of the periods the search runs, 10 ns to 2000 us (100 MHz down
  to 0.5 kHz). Between the two rates the flops can hold or lose data. At the ss corner, which
  is at 125 C, the search runs at a CLK transition of 0.100 ns and again at the Liberty CLK
  max_transition: the higher rate is the process's lowest clock rate and holds at every CLK
  transition up to the max_transition, while a clock with a 0.100 ns transition holds down
  to the lowest clock rate of its own row.
- F5 and the Liberty CLK max_transition (0.95 x F5, at most 2.5074 ns), per corner of the
  DITAP specification, §2: the clock slew limit is searched with short clock phases and, at
  the tt and ff corners, with phases as long as those of the lowest clock rate of F4, so the
  CLK max_transition holds for every clock from that rate up: dfpt_tspc_1 tt 1.5676, ss
  2.5074, ff 0.7406 ns; dfnt_tspc_1 tt 1.4056, ss 2.5074, ff 0.6965 ns. At ss the phases are
  bounded by F4 at the CLK max_transition instead.

The F4 rows (`make char-build`, 2026-12-18; tests/t/35_sheet_f4.sh compares them with the
datasheets and runs the rows of tests/cases/sheet/f4_rows.txt, among them those of the case
c-f4-below-rate, against what they say):

| cell | process at 125 C | CLK transition (ns) | lowest clock rate (kHz) | loses data at and below (kHz) |
|---|---|---|---|---|
| dfpt_tspc_1 | tt | 0.1000 | 1104.5 | 902.0 |
| dfpt_tspc_1 | ss | 0.1000 | 168.0 | 137.2 |
| dfpt_tspc_1 | ss | 2.5074 (CLK max_transition) | 891.2 | 727.8 |
| dfpt_tspc_1 | ff | 0.1000 | 6001.5 | 4901.1 |
| dfnt_tspc_1 | tt | 0.1000 | 1888.5 | 1542.2 |
| dfnt_tspc_1 | ss | 0.1000 | 315.9 | 258.0 |
| dfnt_tspc_1 | ss | 2.5074 (CLK max_transition) | 2396.9 | 1957.4 |
| dfnt_tspc_1 | ff | 0.1000 | 11154.5 | 9109.4 |

What these figures do not cover, said plainly:
- They hold at the three corners of §2 only: tt at 25 C, ss at 125 C, ff at -40 C. The tt
  and ff MOS sections at 125 C are no corner, and there the flops lose data at clock slews far
  below the tt and ff CLK max_transition: dfpt_tspc_1 at 0.9 ns with a 200 ns clock and
  dfnt_tspc_1 at 0.9 ns with a 20 ns clock (tt, 125 C), dfpt_tspc_1 at 0.4 ns and dfnt_tspc_1
  at 0.3 ns with a 20 ns clock (ff, 125 C). These rows are tests/cases/sheet/f5_hot.txt, and
  tests/t/35_sheet_f5.sh checks that each loses data. No Liberty file of this library can say
  so: a design that may run a typical or fast die hot must keep the clock slew at these flops
  below those values by its own constraint.
- The clock slew limit and F4 are searched with the data sequences written in
  char/kinds/flop.tcl and checked with the independent sequences of
  char/check/sheet/indep_sheet.tcl and the rows of the case that found the long-phase drift
  (tests/cases/sheet/f5_case.txt); other data patterns are not proven.

## On a fresh machine

    make lib          # builds the library: every cell from its Tcl layout source, then views/
    bash .ci/run      # installs and checks the tools, runs the tests, prints UNMET.md

`make lib` writes the committed views (views/lef, views/lib, views/verilog, views/cdl,
views/doc) from the sources, and the library GDS build/views/ditap.gds (GDS is never
committed). The characterisation is its long part: it prints, per cell and corner, how many
ngspice runs are done of at most how many (`char.tcl: dfpt_tspc_1 tt: 250 of at most 1231
ngspice runs done`). `.ci/run` calls `make test`, which rebuilds everything under build/ and compares
it with the committed views; it never writes views/. It runs `make test` on two CPUs of the
machine (the first two it may use), as the DITAP specification, §10 C12 asks for a CI run
within 60 minutes on a machine with 2 cores: the wall time it prints and its C12 row are a
C12 measurement wherever it runs, and the row names the number of cores. C12 is not met on
the machine this project is built on (8 Xeon CPUs at 2.0 GHz): a run on a clean clone at
3770867 took 4199 s, 70 minutes, on two of them (2026-12-18). UNMET.md lists it, and
`.ci/run` counts C12 as failed and, while that row stands, as a listed miss.

## Tree

| folder | what it holds |
|---|---|
| cells/<cell>/ | one cell: `<cell>.tcl` (layout source, Magic Tcl), `<cell>.cdl` (schematic source), `<cell>.v` (Verilog model; its specify block is written from the Liberty file), `char.tcl` (characterisation data: the kind of benches, clock edge, pins and their functions) |
| template/ | the row template and the floor-plan procs (template.tcl: rows, gate columns, Metal1 tracks, drops, rail straps, gate contacts), the pSD band and pin-text step of the written GDS (psd_band.py), kit values read at build time (kit_values.py) |
| signoff/ | one small script per step (DRC, abutment DRC, LVS, extraction, the extracted netlist's capacitance against the layout, LEF), each with one verdict parser |
| char/ | the characteriser (`char.tcl`; benches by cell kind in `kinds/`, e.g. `kinds/flop.tcl` for edge-triggered flops), the Liberty writer, the Verilog view writer, and `check/`: the checks of the Liberty files (C8, the independent simulation of C10 and of each entry type, C13 against the kit's own Liberty, total energy against OpenSTA) |
| views/ | committed library views: cdl, lef, lib, verilog, doc |
| block/ | the ORFS block (spine block for now) |
| tests/ | `t/` test scripts, `cases/` inputs written here, `fixtures/` files taken from elsewhere, `patches/` planted faults |
| reports/ | short reports, each figure naming the run that made it |

## Build products (not committed, under build/)

| path | made by |
|---|---|
| build/<cell>/<cell>.gds | `make gds CELL=<cell>` (Magic, then the template's pSD band added with KLayout) |
| build/<cell>/<cell>.lef | `make lef CELL=<cell>` |
| build/<cell>/<cell>.lvs.spice | `make lvsnet CELL=<cell>` (Magic `extract style ngspice(lvs)`, no parasitics) |
| build/<cell>/<cell>.pex.spice | `make pex CELL=<cell>` (Magic: the devices, the wiring's capacitance to the substrate and between nets; no resistance). Written only when `signoff/pex_check.sh` passes it: the netlist holds capacitors, and the capacitance of each named net (the pins and the labelled inner nodes) and of the whole cell is at least half and at most twice an estimate from the cell's GDS and the kit's interconnect stack (sg13g2_typ.itf); report in build/<cell>/pex/verdict.txt, test 10_cell_pex |
| build/template/kit.tcl | kit values read from the kit LEF and GDS |
| build/views/ditap.lef, ditap.cdl | the library LEF and CDL regenerated from source (`make lef-lib cdl-lib`) |
| build/views/ditap.gds | the library GDS, every cell's GDS in one file (`make gds-lib`; also made by `make lib` and `make cells-build`) |
| build/char/<NETLIST>/ | ngspice runs of the characterisation (`make char-build`, NETLIST=pex or cdl, default pex); one results file per corner and cell, `<corner>/<cell>.res` |
| build/lib/ | regenerated Liberty files, one per corner, from the extracted netlists (NETLIST=cdl writes build/lib-cdl/ instead) |
| build/verilog/ditap.v | regenerated Verilog view, specify delays from the tt Liberty file |
| build/sheet/<cell>/ | the datasheet runs of a flop (`make sheet-build`): the output ripple with D pulses, energy per clock edge and per data bit; results in sheet.res (F4, the lowest clock rate at 125 C, and F5, the clock slew limit, are measured by the characterisation and kept in its results files) |
| build/doc/ | the regenerated datasheets, `<cell>.md` and its plot `<cell>_clkq.svg` (`make sheet-build`; `make doc-views`, run by `make lib`, copies them to views/doc) |
| build/e/ | C4 co-simulation, C11 XOR and device counts, C13 (the characteriser on the kit's sg13g2_dfrbp_1 against the kit's Liberty: `e-c13`, build/e/c13/) and the total energy of OpenSTA against ngspice (`e-energy`, build/e/energy/) (`make e-build`) |
| build/block/ | the ORFS run and its C6 sign-off runs (`make block-build`): libread/, flow/, sta/, drc/, lvs/, times.txt |
| build/tests/ | one folder and one .out file per test (`make test`) |

Variables: `CELL` (default dfpt_tspc_1); `KIT` (must be ihp-sg13g2, under `$PDK_ROOT`).
The environment's `$PDK` is not read by the build.

## Using the library in OpenROAD-flow-scripts

After `make lib`, these lines in a design's `config.mk` (platform ihp-sg13g2) give the flow
the DITAP cells: the library LEF and the Liberty files are the committed views, the GDS is
the library GDS that `make lib` writes (every cell's GDS merged, one top-level cell per
DITAP cell; GDS files are not committed). Set `DITAP_HOME` to the folder of this
repository.

```make
DITAP_HOME := /path/to/ditap
export ADDITIONAL_LEFS      += $(DITAP_HOME)/views/lef/ditap.lef
export ADDITIONAL_TYP_LIBS  += $(DITAP_HOME)/views/lib/ditap_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(DITAP_HOME)/views/lib/ditap_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS += $(DITAP_HOME)/views/lib/ditap_fast_1p32V_m40C.lib
export ADDITIONAL_GDS       += $(DITAP_HOME)/build/views/ditap.gds
export DONT_USE_CELLS       += $(shell sed -n 's/^MACRO //p' $(DITAP_HOME)/views/lef/ditap.lef)
```

- Liberty per corner: the ihp-sg13g2 platform (`$FLOW_HOME/platforms/ihp-sg13g2/config.mk`)
  builds `TYP_LIB_FILES`, `SLOW_LIB_FILES` and `FAST_LIB_FILES` from its own Liberty file of
  each corner and `ADDITIONAL_TYP_LIBS`, `ADDITIONAL_SLOW_LIBS`, `ADDITIONAL_FAST_LIBS`;
  `LIB_FILES` (synthesis, and every step when `CORNERS` is not set) is `TYP_LIB_FILES`, and
  with `CORNERS = typ slow fast` each corner reads its `<CORNER>_LIB_FILES`
  (`$FLOW_HOME/scripts/read_liberty.tcl`). `ADDITIONAL_LIBS` is not read by this platform:
  the one flow script that names it (`$FLOW_HOME/scripts/synth_preamble.tcl`) only asks
  whether it is set, to black-box the Liberty cells when Yosys reads the Verilog with the
  slang front end. So the lines above give the three corners and no `ADDITIONAL_LIBS` (read
  in the installed ORFS on 2026-12-17).
- `DONT_USE_CELLS`: the DITAP cells (the MACROs of the library LEF) are placed only where
  the design's Verilog instantiates them; synthesis and resizing do not pick them.
- The spine block (`block/config.mk`, `make block-build`) uses these same lines, with
  `DITAP_HOME` set to this repository; `tests/t/00_readme_orfs.sh` fails when they differ.

## Tool versions
Run with Magic 8.3.629, KLayout 0.30.8, netgen 1.5.321, ngspice 45, OpenROAD 26Q2 with
ORFS, OpenSTA 3.1.0, Yosys 0.69, Icarus Verilog 13.0, tclsh 8.6.16 (versions read on
2026-12-17 on this machine).
