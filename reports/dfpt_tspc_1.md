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
- **CHAR**: `make lib` (characterisation with `make char-build`, NETLIST=pex, on the
  extracted netlist), 2026-12-17; its Liberty files are the committed views/lib files, and
  CI-f89b61c found the regenerated figures within the C8 limit of them.
- **TRIP**: `tclsh cells/dfpt_tspc_1/trip_m5m6.tcl`, 2026-12-17.

## Layout
| item | value | run |
|---|---|---|
| size | 4.32 x 3.78 um, 9 CoreSites, area 16.33 um2 | LEF SIZE, CI-f89b61c |
| layers | Activ, GatPoly, Metal1 (pins and all wiring on Metal1; no Metal2) | LEF of CI-f89b61c |
| devices / clocked devices (§6) | 10 / 4, from the Magic LVS netlist; the source paper's dual-edge flop has 24 / 8 | test 40_devcount, CI-f89b61c |
| second-stage switching point (M5/M6, the source paper §3) | N1 = 0.607 V for N2 = 0.600 V at tt | TRIP |

Floor plan: one PMOS and one NMOS row of Magic generator devices at 0.51 um pitch, three
Metal1 tracks between them (R1, R2 = CLK, R3); N1 and N2 cross the CLK track on their own
gate poly. Ties under the rails, NWell and pSD edges read from the kit, pSD band added to
the GDS (`template/`).

## Sign-off (the DITAP specification, §10), run CI-f89b61c
| check | result | test |
|---|---|---|
| C1 kit DRC of the cell (no density, main and maximal decks) | 0 errors | 10_cell_c1_drc |
| C2 kit DRC of the abutment array (kit cells on both sides, mirrored, flipped rows sharing VDD and VSS) | 0 errors; the same array without the pSD band has 22 pSD.b errors | 10_cell_c2_abut |
| C3 LVS against the CDL, and in context by the Verilog model's port order | match, match | 10_cell_c3_lvs |
| C4 extracted netlist in ngspice against the Verilog model, tt and ss | 80 of 80 sampled bits equal at each corner | 40_c4_cosim |
| C6 OpenSTA reads the three Liberty files; spine block routed; merged GDS DRC and LVS | read without messages; DRC 0 errors; LVS match | 50_block_libread, 50_block_drc, 50_block_lvs |
| C7 committed LEF against the regenerated one | equal | 10_cell_c7_lef |
| C8 committed Liberty against regenerated | within 1 % or 0.5 ps | 30_char_c8 |
| C9 Verilog specify delays against the Liberty file | equal | 30_char_c9 |
| C10 CLK->Q_N arc re-simulated by an independent bench (tt) | within 5 % or 2 ps | 30_char_c10 |
| C11 XOR of Activ, GatPoly, Metal1 against the 84 kit cells | no kit cell equal | 40_c11_xor |

Faults of §11 (each a patch applied to a copy; the undamaged copy passes the same check),
run CI-f89b61c: D1 (Metal1 spacing cut, DRC M1.b), D2 (the only contact of the D gate
removed, LVS), D3 (D and CLK swapped in the layout, LVS), D4 (N2 cut, LVS), D5 (a LEF pin
moved 0.005 um, LEF check), D6 (a Liberty delay halved, C8 and C10), D7 (M3's W just past
the LVS tolerance of 1e-6 relative, both ways, LVS alone), D8 (CLK and D swapped in the
.SUBCKT line, LVS in context): each made its check fail.

## Timing (post-extraction, from the Liberty tables of CHAR)
At input transition 0.100 ns and load 0.010 pF (the DITAP specification, §12), bilinear
interpolation of the 3 x 3 tables:

| corner | CLK->Q_N rise | CLK->Q_N fall | setup D rise / fall | hold D rise / fall |
|---|---|---|---|---|
| tt (1.20 V, 25 C) | 152.1 ps | 109.4 ps | 187.6 / 140.0 ps | 65.3 / -102.2 ps |
| ss (1.08 V, 125 C) | 222.4 ps | 158.8 ps | 268.2 / 188.5 ps | 89.6 / -139.0 ps |
| ff (1.32 V, -40 C) | 106.8 ps | 80.6 ps | 134.4 / 101.6 ps | 52.1 / -68.7 ps |

Setup and hold: CLK->Q_N push-out of at most 10 %, 12-step bisection at 0.010 pF.
Pin capacitance at tt: CLK 6.9 fF, D 3.4 fF. Leakage (mean of the 8 states): 98.5 pW at tt,
561 pW at ss, 180 pW at ff. Output ripple from clock feed-through: 2.35 % of VDD at tt
(slew 0.0966 ns, load 0.0234 pF), CHAR; the source paper reports about 10 % for its 90 nm
flop (compared, not a pass mark).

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

## Not done
Listed in UNMET.md: the datasheet; energy per edge and per bit; the lowest clock rate that
holds data at 125 C (F4); the clock slew limit (F5: no failure up to 2.5074 ns, the
greatest slew searched, which is written to Liberty as CLK max_transition); CLK
min_pulse_width; Q_N characterised only to 0.0648 pF; C10 and the entry checks at tt only.
