# dfpt_tspc_1: positive-edge TSPC D flop, inverting

The first DITAP cell, carried through every sign-off step of the DITAP specification, §10.
Q_N is the complement of D captured at the rising CLK edge. Pins: D, CLK (inputs), Q_N
(output), VDD, VSS (rails, kit positions). Ten sg13_lv devices, L = 0.13 um; circuit and
its reconstruction from the source paper ("Design and simulation of a high-speed, low-power
dynamic dual-edge flip-flop", §2-1 and §3) in the header of `cells/dfpt_tspc_1/dfpt_tspc_1.cdl`.

Runs named below:
- **CI-f89b61c**: `HOME=$(mktemp -d) bash .ci/run` on a clean clone of main at commit
  f89b61c, 2026-12-17: 41 passed, 0 failed, wall time 504 s (the specification's C12 limit
  is 60 minutes). Every check result below is from a test of that run.
- **CHAR2**: the characterisation, described under "Timing and power" below.
- **CHAR3**: `make char-build CHAR_JOBS=8`, 2026-12-18: the same benches as CHAR2 for every
  table, with the lowest clock rate at 125 C (F4) and the clock slew limit (F5) measured
  together (char/kinds/flop.tcl: the limit searched with clock phases up to the longest
  phase of F4 at tt and ff; F4 at ss also at the CLK max_transition).
- **CI-e56a972**: `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of main
  at commit e56a972, pinned to 2 cores, 2026-12-17: wall time 1494 s (the specification's C12
  limit is 60 minutes; the build stage took 999 s of it), 48 passed, 2 failed: 40_c13_kit
  (check C13, listed in UNMET.md) and 00_unmet_complete (its planted cases, mended in the
  next commit). Its characterisation checks passed: C8 (the regenerated Liberty files
  against views/lib), C9, C10 and the entry checks at tt, ss and ff, D6, and the total
  energy against OpenSTA.
- **TRIP**: `tclsh cells/dfpt_tspc_1/trip_m5m6.tcl`, 2026-12-17.
- **PEX1**: `make cells-build`, then `TOP=$PWD TEST_DIR=$PWD/build/tests/10_cell_pex bash
  tests/t/10_cell_pex.sh`, 2026-12-18: every case as expected.

## Layout
| item | value | run |
|---|---|---|
| size | 4.32 x 3.78 um, 9 CoreSites, area 16.33 um2 | LEF SIZE, CI-f89b61c |
| layers | Activ, GatPoly, Metal1 (pins and all wiring on Metal1; no Metal2) | LEF of CI-f89b61c |
| devices / clocked devices (§6) | 10 / 4, from the Magic LVS netlist; the source paper's dual-edge flop has 24 / 8 | test 40_devcount, CI-f89b61c |
| second-stage switching point (M5/M6, the source paper §3) | N1 = 0.607 V for N2 = 0.600 V at tt | TRIP |

Floor plan: one PMOS and one NMOS row of Magic generator devices at 0.51 um pitch, three
Metal1 tracks between them (tracks 1, 2 = CLK, 3); N1 and N2 cross the CLK track on their
own gate poly. Ties under the rails, NWell and pSD edges read from the kit, pSD band added
to the GDS (`template/`). The layout source is written with the template's floor-plan procs
(rows, gate columns, tracks, drops, rail straps, gate contacts), which the falling-edge twin
dfnt_tspc_1 shares; its GDS is unchanged by that rewrite (a KLayout XOR of every layer and
text against the GDS of the earlier source gave no difference, 2026-12-17). The names of the
inner nodes N1 and N2 are written on the kit's TEXT layer (63/0), not on the Metal1 pin text
layer, so that the kit's LVS sees the five pins of the CDL only.

## Sign-off (the DITAP specification, §10), run CI-f89b61c
| check | result | test |
|---|---|---|
| C1 kit DRC of the cell (no density, main and maximal decks) | 0 errors | 10_cell_c1_drc |
| C2 kit DRC of the abutment array (kit cells on both sides, mirrored, flipped rows sharing VDD and VSS) | 0 errors; the same array without the pSD band has 22 pSD.b errors | 10_cell_c2_abut |
| C3 LVS against the CDL, and in context by the Verilog model's port order | match, match | 10_cell_c3_lvs |
| C4 extracted netlist in ngspice against the Verilog model, tt and ss (the netlist's parasitics: see "Extracted netlist" below, run PEX1) | 80 of 80 sampled bits equal at each corner | 40_c4_cosim |
| C6 OpenSTA reads the three Liberty files; spine block routed; merged GDS DRC and LVS | read without messages; DRC 0 errors; LVS match | 50_block_libread, 50_block_drc, 50_block_lvs |
| C7 committed LEF against the regenerated one | equal | 10_cell_c7_lef |
| C8 committed Liberty against regenerated (run CI-e56a972) | within 1 % or 0.5 ps | 30_char_c8 |
| C9 Verilog specify delays against the Liberty file | equal | 30_char_c9 |
| C10 CLK->Q_N arc re-simulated by an independent bench at tt, ss and ff, four table points each (run CI-e56a972) | within 5 % or 2 ps | 30_char_c10 |
| C11 XOR of Activ, GatPoly, Metal1 against the 84 kit cells | no kit cell equal | 40_c11_xor |

Faults of §11 (each a patch applied to a copy; the undamaged copy passes the same check),
run CI-f89b61c: D1 (Metal1 spacing cut, DRC M1.b), D2 (the only contact of the D gate
removed, LVS), D3 (D and CLK swapped in the layout, LVS), D4 (N2 cut, LVS), D5 (a LEF pin
moved 0.005 um, LEF check), D6 (a Liberty delay halved, C8 and C10), D7 (M3's W just past
the LVS tolerance of 1e-6 relative, both ways, LVS alone), D8 (CLK and D swapped in the
.SUBCKT line, LVS in context): each made its check fail.

## Extracted netlist (run PEX1)
The netlist that C4, the characterisation, the datasheet runs and the independent benches
simulate, build/dfpt_tspc_1/dfpt_tspc_1.pex.spice, is Magic's extraction of the devices with
the wiring's capacitance to the substrate and between nets (no resistance): 39 capacitors.
`make pex` writes it only when `signoff/pex_check.sh` passes it: each named net's
capacitance, and the cell's total, between half and twice an estimate computed from the GDS
with the kit's interconnect stack (sg13g2_typ.itf: plate, edge fringe and same-layer
coupling of Metal1 and GatPoly; the Magic extraction rules are not read). Sum of the
capacitors on each net, fF:

| net | netlist | estimate | ratio |
|---|---|---|---|
| CLK | 1.870 | 1.365 | 1.371 |
| D | 0.591 | 0.445 | 1.327 |
| N1 | 1.374 | 1.048 | 1.311 |
| N2 | 1.437 | 1.075 | 1.337 |
| Q_N | 0.643 | 0.512 | 1.255 |
| VDD | 1.486 | 1.710 | 0.869 |
| VSS | 1.539 | 1.568 | 0.981 |
| total | 4.962 | 4.216 | 1.177 |

A netlist written without capacitance (Magic's `extract no capacitance`, test 10_cell_pex)
fails the check, and `make pex` then writes no .pex.spice.

## Timing and power (post-extraction, run CHAR2)
Run **CHAR2**: `make char-build CHAR_JOBS=5` (char/char.tcl on the extracted netlist at tt,
ss and ff, then char/liberty.tcl), 2026-12-17, 1231 ngspice runs at most per corner, 4 min 32 s
wall on 5 jobs; the committed views/lib files are those of run CHAR3 (the same table values, and the CLK max_transition of CHAR3). How each entry is
measured is written in the header of each Liberty file. Tables on the kit's own index
values: 7 x 7 delay, transition and power (to 2.5074 ns and 0.3 pF), 4 x 4 setup and hold,
min_pulse_width on the kit's 4 clock slews.

At the DITAP specification, §12 point (input transition 0.100 ns, load 0.010 pF):

| corner | CLK->Q_N rise / fall, simulated at the point (worst of 8 data histories) | the same from the Liberty tables (bilinear) | setup D rise / fall (Liberty) | hold D rise / fall (Liberty) |
|---|---|---|---|---|
| tt (1.20 V, 25 C) | 155.0 / 113.7 ps | 152.7 / 109.8 ps | 178.6 / 125.4 ps | 60.1 / -67.0 ps |
| ss (1.08 V, 125 C) | 225.5 / 161.3 ps | 222.3 / 159.3 ps | 267.6 / 183.2 ps | 91.7 / -101.3 ps |
| ff (1.32 V, -40 C) | 110.3 / 88.7 ps | 108.1 / 81.4 ps | 121.1 / 84.0 ps | 42.5 / -37.6 ps |

Setup and hold: 10 % CLK->Q_N push-out, with Q_N watched until 0.5 ns after the clock edge
that ends a 5 ns high phase (half the §12 ref_clk period), 13-step bisection, 0.010 pF.

| corner | clock slew limit (F5), data moving in either phase, run CHAR3 | CLK max_transition (0.95 x F5, at most 2.5074 ns), run CHAR3 | least CLK high / low pulse at 0.0186 ns | output ripple at the §12 point (F6) | leakage, mean of 8 states |
|---|---|---|---|---|---|
| tt | 1.650 ns | 1.568 ns | 83.3 / 107.7 ps | 4.96 % of VDD | 86.0 pW |
| ss | 4.845 ns | 2.5074 ns | 128.4 / 162.6 ps | 4.76 % of VDD | 533.5 pW |
| ff | 0.780 ns | 0.741 ns | 61.3 / 69.8 ps | 4.98 % of VDD | 165.4 pW |

The source paper reports about 10 % ripple for its 90 nm flop (compared, not a pass mark).
The clock slew limit holds for every clock from the lowest clock rate of the datasheet up
(F4, run CHAR3: 1104.5 kHz tt, 891.2 kHz ss at the CLK max_transition, 6001.5 kHz ff, at
125 C); README.md, "Limits of the dynamic flops", says what it does not cover.
Pin capacitance (greatest state): CLK 7.46 fF, D 3.44 fF at tt. Above the clock slew limit
the cell does not capture every data history: the table points there are listed in UNMET.md.

Total energy, OpenSTA against ngspice (`make e-energy`, 2026-12-17; a one-flop design, CLK
1 GHz, fixed-seed random D moving 0.2 ns after each rising edge, 200 cycles): OpenSTA with
the Liberty files of CHAR2's code / ngspice on the extracted netlist = 0.999 (tt), 0.998 (ss),
1.003 (ff), within the 10 % of the DITAP specification, §5. The same bench on the kit's
sg13g2_dfrbp_1 with the kit's own Liberty gives 1.75 (tt) and 1.73 (ss) (a finding about the
kit's file, listed in UNMET.md).

## Spine block (run CI-f89b61c)
ORFS on ihp-sg13g2: four dfpt_tspc_1 sampling a 4-tap kit delay line, kit flops and gates
around them, 2.000 ns clock and the other §12 values. Worst slack, each corner with its
RC rules of §2:

| corner | setup | hold |
|---|---|---|
| tt (typ Liberty, nom RC) | 0.782 ns | 0.032 ns |
| ss (slow Liberty, max RC) | 0.347 ns | 0.059 ns |
| ff (fast Liberty, min RC) | 1.050 ns | 0.011 ns |

Block stage times in that run: flow 68 s, merged-GDS DRC 65 s, LVS 10 s.

## Datasheet
The one-page datasheet, views/doc/dfpt_tspc_1.md, with the §12 point per corner, energy per
clock edge and per data bit, leakage, F4, F5 and F6 and the CLK->Q_N plot, is written by
`make lib` (its runs by `make sheet-build`); each figure there names its run.

## Not done
Listed in UNMET.md: the table points above the clock slew limit, which cannot be the worst
over every data history; the one leakage state per corner at ss and ff that does not settle
while Q_N holds.
