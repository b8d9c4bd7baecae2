# UNMET: the list of misses

Every cell, view, figure, check and planted fault of the DITAP specification not yet built or
met, every test case that fails, and every problem found in a file its finder could not touch.
CI prints this file on every run (`.ci/run`, `tests/run.sh`). No release is cut while it holds
a row. When a thing lands and its test passes, delete its row.

Format, read by `tests/t/00_unmet_format.sh` and `tests/run.sh`:
- after the first `## ` heading, every line is a `## ` heading, a blank line, a row, or a
  continuation of the row above (indented by two spaces);
- a row is `- ID subject: reason`. ID is a section of the DITAP specification (`§4`), a
  figure, check or fault id of its machine-read tables (`F1`..`F11`, `C1`..`C13`, `P1`..`P5`,
  `D1`..`D8`), or a test, `` test `NAME` `` for `tests/t/NAME.sh`; the reason is not empty;
- test rows stand only in the section "Failing test cases", and each names the failing
  cases it covers, at least one, each on a continuation line `` case `KEY` `` (indented by two
  spaces; a continuation line that begins with the word "case" is such a line). KEY is the
  stable key that the test prints on the failure's line, `` FAIL case `KEY`: message ``:
  a figure's name, cell, corner, table index or case label, never a measured number;
- a listed test that fails counts as failed but does not fail CI (a listed miss) only when
  every failure it prints is keyed and its row names each key; any other failure of it
  (another cell, entry, corner or case, one more than listed, an unkeyed failure, a test
  that stops before its count line or times out) fails CI, as does an unlisted failure.
  A case of a row that did not fail is reported, so that the row shrinks (`tests/run.sh`,
  step 3 of its header).

## §3 Cell template
- §3 bias rail pin: the Metal3 BIAS (and BIASP) rail, one y offset and one width defined once in the template, is not defined; the differential cells of §4 need it.

## §4 Cells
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
- §5 dfpt_tspc_1 Liberty, table points above the clock slew limit: the §5 rule "each table value is the worst over the data histories the cell can see" cannot hold where the cell does not capture every history: at tt the Q_N tables at clock slew 2.5074 ns (load 0.001 pF: 4 of 8 histories fail), at ff at 1.263 and 2.5074 ns (every load), are the worst over the histories that capture; at ff the setup, hold and low-pulse entries at those clock slews, where no capture was found, repeat the value of the next lower clock slew (at least the triangular pulse). CLK max_transition (tt 1.568, ff 0.741 ns: 0.95 x the clock slew limit, make char-build 2026-12-18) stops a timing tool below them; the results files name each point (beyond_limit). The same holds for dfnt_tspc_1 at the same clock slews (tt 2.5074 ns; ff 1.263 and 2.5074 ns; CLK max_transition tt 1.406, ff 0.697 ns).
- §5 dfpt_tspc_1 Liberty, leakage: at ss and ff the state CLK&D&Q_N does not settle by the rule of the Liberty header while Q_N still holds its value (a dynamic node drifts); its value is the least window mean while Q_N is right.
- §5 dfnt_tspc_1 Liberty, leakage: states that do not settle by the rule of the Liberty header while Q_N holds (tt 2, ss 3, ff 1 of 8) take the least window mean while Q_N is right, and for this cell that mean is negative in the first windows (charge that the last clock edge pushed onto a floating node drains into VDD): their leakage_power values are negative (down to -506 pW at ff), and cell_leakage_power at tt is -35 pW (make char-build, 2026-12-17). A state of a dynamic flop held in one clock phase has no settled leakage; the Liberty header's rule does not give a usable value for it.
- §5 dfdet_tspc_1: no view (CDL, layout source, LEF, Verilog model, Liberty tt/ss/ff, datasheet).
- §5 dfdet_tspc_2: no view (CDL, layout source, LEF, Verilog model, Liberty tt/ss/ff, datasheet).
- §5 pfd_tspc_1: no view (CDL, layout source, LEF, Verilog model, Liberty tt/ss/ff, datasheet).
- §5 dcodly_diff_1: no view (CDL, layout source, LEF, Verilog model, Liberty tt/ss/ff, datasheet).
- §5 bbpd_det_1: no view (CDL, layout source, LEF, Verilog model, Liberty tt/ss/ff, datasheet).
- §5 group 6 cells (dcodly_diff_2, dcocap_1, dcocap_2, dcocap_4, biasmir_1, biasfeed_1, d2s_1, tdcdly_1, tdcvern_1): no view of any.

## §6 Device counts
- §6 dfdet_tspc_1: not computed (cell not built); to be printed beside the source paper's 24 and 8.
- §6 dfdet_tspc_2: not computed (cell not built); to be printed beside the source paper's 24 and 8.

## §7 Datasheet of every dynamic flop
- §7 energy per clock edge and per data bit (dfpt_tspc_1, dfnt_tspc_1): from the datasheet runs only (make sheet-build, 2026-12-17); no independent simulation compares them, as it does the other datasheet figures.
- §7 dfdet_tspc_1: no datasheet (cell not built).
- §7 dfdet_tspc_2: no datasheet (cell not built).

## §8 Figures
- F1 devices and clocked devices of dfdet_tspc_1: not reported (cell not built).
- F2 post-extraction clk-to-Q of dfdet_tspc_1 beside sg13g2_dfrbp_1, tt and ss: not reported (cell not built; no bench).
- F3 post-extraction energy per clock edge and per data bit: not reported (cell not built; no bench).
- F4 lowest clock rate holding data at 125 C, each dynamic flop: reported for dfpt_tspc_1 and dfnt_tspc_1 (views/doc); dfdet_tspc_1 and dfdet_tspc_2 are not built.
- F5 clock slew limit, each dynamic flop: reported for dfpt_tspc_1 and dfnt_tspc_1 (views/doc, and CLK max_transition in Liberty); dfdet_tspc_1 and dfdet_tspc_2 are not built. The limit is searched at the three corners of §2 only: with the tt and ff MOS sections at 125 C, which are no corner, the flops lose data at clock slews far below the tt and ff CLK max_transition (0.9 ns at tt and 0.3 to 0.4 ns at ff with a 20 ns or 200 ns clock, rows of tests/cases/sheet/f5_hot.txt that test 35_sheet_f5 requires to lose data, 2026-12-18; README.md, "Limits of the dynamic flops"); no Liberty file can state that limit.
- F5 independent check of the limit from above: where the search had long phases (tt, ff), char/check/sheet/indep_sheet.tcl f5 requires its run at 1.05 x the page's limit to fail, not 1.03 x as with short phases only. Its own long-phase sequence held up to 3.7 % above the characteriser's limit (dfnt_tspc_1 at ff, test 35_sheet_f5, 2026-12-18): near the limit the held output reaches VDD/2 during the capturing ramp, which the characteriser counts as a failure and this check, judging the value before that ramp, does not. The two judgements are not aligned; a limit found up to 5 % too low at tt or ff would pass this check.
- F4 guard: the stated lowest clock rate is 1.10 x the rate found, and the rate at and below which data is lost that of 1.10 x the search's failing period, from a spread of up to 3 % between ngspice tolerances (reltol 1e-3 against 1e-4) measured with a deck outside the build (2026-12-18); no make target reruns that comparison.
- F6 output ripple / VDD, each dynamic flop: reported for dfpt_tspc_1 and dfnt_tspc_1 beside the source paper's about 10 % (views/doc); dfdet_tspc_1 and dfdet_tspc_2 are not built. With D pulsing to the other value and back within a cycle that holds a value (a hazard on D), Q_N of the single-edge flops moves about 21 % (dfpt_tspc_1) and 24 % (dfnt_tspc_1) of VDD (make sheet-build, 2026-12-17), beyond the paper's about 10 %; the characterisation's F6 (5 to 6 %) covers D moving at most once a cycle.
- F7 DETFF capture under Monte Carlo: not run (dfdet_tspc_1 not built; no Monte Carlo bench).
- F8 PFD dead zone and offset under Monte Carlo: not run (pfd_tspc_1 not built).
- F9 bbpd offset under Monte Carlo against one tdcvern_1 LSB: not run (bbpd_det_1 and tdcvern_1 not built).
- F10 differential delay mismatch of dcodly_diff_1 under Monte Carlo: not run (cell not built).
- F11 tdcvern_1 LSB at tt: not reported (cell not built).
- §8 Monte Carlo runs: no bench: 50 samples in CI, 500 with a make target, fixed seeds; none exists.
- §8 Monte Carlo gate: no check that fails when no mismatch model loads or all samples are equal.

## §9 The block
- §9 full block: the 4-stage DCO, the 16-stage TDC line sampled by the dual-edge flops, and pfd_tspc_1 with bbpd_det_1 need cells not yet built.

## §10 Sign-off checks
- C6 block: the block of §9 is the spine block only (dfpt_tspc_1 sampling a kit delay line, dfnt_tspc_1 taking the samples again at the falling clock edge); the full block needs the cells of §4 not yet built.
- §10 cells other than dfpt_tspc_1 and dfnt_tspc_1: C1, C2, C3, C4 or C5 (as §10 states for each cell), C7 to C11: not run; the cells are not built.
- C5 dcodly_diff_1, dcodly_diff_2, biasmir_1, d2s_1, dcocap_1, dcocap_2, dcocap_4, biasfeed_1: no stated swing or DC test (cells not built).
- C10 dfpt_tspc_1 and dfnt_tspc_1: test 30_char_c10 fails on dfnt_tspc_1 at tt: fall_transition[7][7] (CLK slew 2.5074 ns, load 0.3 pF, above the CLK max_transition of 1.406 ns) is 3.354 ns in the Liberty and 1.227 ns in the independent simulation. The characteriser measures the 20-80 % time of a history whose floating Q_N had sagged to 0.925 V, below 80 % of VDD, before the clock edge; the independent simulation counts that history as one that does not capture right and leaves it out. The two definitions differ above the clock slew limit. The test's cases on dfpt_tspc_1, and on dfnt_tspc_1 at ss and ff, pass; as the test fails, C10 is not claimed for either cell.
- C6 cells other than dfpt_tspc_1 and dfnt_tspc_1: not in the block and no Liberty file of theirs read by OpenSTA; the cells are not built.
- C12 on a machine with 2 cores: not met on this machine. `bash .ci/run` on a clean clone of main at 3770867 (2026-12-18), which runs the tests on 2 of the machine's 8 CPUs (Intel Xeon at 2.0 GHz; the other CPUs idle but for about a minute of tests): 4199 s, past the 3600 s of C12; the build stage took 2171 s of it (the characterisation of the two cells 1299 s), and the slowest tests 35_sheet_f5 609 s, 35_sheet_f4 590 s, 30_char_entries 455 s, 30_char_entries_ff 427 s, 30_char_entries_ss 419 s, two at a time; 58 passed and 5 failed (the listed tests, each on the cases its row names). `.ci/run` counts C12 in every run; while this row stands, a run past 60 minutes is a listed miss, and a run within them prints that the row does not hold on its machine.
- C13 the characteriser run on the kit's sg13g2_dfrbp_1 (kit CDL, RESET_B high) against the kit's published Liberty: not met (make e-c13 and make e-c13 C13_POINTS=all, 2026-12-17; reports/char-vs-kit.md). Within their limits at tt and ss: delay (0.90 to 1.00 of the kit's), transition, setup, min_pulse_width, output internal power per event (0.84 to 0.92), leakage. Out: D fall_capacitance_range greatest state 0.65 (tt) and 0.64 (ss) of the kit's, CLK fall_capacitance 1.51 at ss; CLK pin internal power on falls in the states with Q high (least 0.51; the kit's values depend on Q, ours on D against Q only; cause not established); D pin internal power with CLK high, rise 0.17 to 0.63 and fall 1.6 to 2.6 of the kit's while rise plus fall agrees (1.03 to 1.19): the two files split the event's energy differently between the D edges; at ss hold fall [1][1] (-29 against -46 ps) and, with every point, [3][4]. The kit's CDL has no wiring capacitance while the kit's Liberty comes from an extracted cell (about 3 fJ of the CLK rise energy). In CI the comparison runs at a fixed subset of the kit's index points (slews 1, 4, 7; loads 1, 4, 7; constraint slews 1, 4; pulse-width slews 1, 4; pin-energy slews 1, 4, 7), to keep CI within C12.

## §11 Faults
- §11 cells other than dfpt_tspc_1: D1 to D8 not run. On dfnt_tspc_1 (built) the faults D1 to D8 are not planted: tests/t/90_fault_d*.sh plant them in dfpt_tspc_1 only, and dfnt_tspc_1 has its own fault P2 (tests/t/90_fault_p2.sh). The other cells are not built.
- P1 dfdet_tspc_1 and dfdet_tspc_2: no patch (the dual-edge mux clock gates swapped; caught by simulation naming the lost edge).
- P3 pfd_tspc_1: no patch (UP and DN swapped in the layout; caught by LVS and simulation).
- P4 differential cells: no patch (BIAS and VDD ports swapped in the subcircuit line; caught by LVS).
- P5 Monte Carlo: no patch (seeds fixed so that every sample is equal; caught by the spread check).

## §13 CI order
- §13 CI order: the build stage runs cells-build, char-build, block-build, e-build in that order and stops at the first area that fails (tests/tests.mk); the staged order of §13 by cell group (central cells and the routed block, then the sequential cells' Liberty arcs, then the other cells) is not enforced, as only the single-edge flops dfpt_tspc_1 and dfnt_tspc_1 are built.

## Failing test cases
- test `30_char_c10`: C10 of dfnt_tspc_1 at tt fails at fall_transition[7][7], above the clock slew limit (see the row of C10 above); with it the test's 4.9 % and 1.9 ps pass cases on dfnt_tspc_1 at tt fail too, each on that figure. Every other case of the test, on both cells at every corner, passes (cases: `TEST_JOBS=1 bash tests/run.sh --no-build 30_char_c10`, 2026-12-18).
  case `dfnt_tspc_1 tt: fall_transition[7][7]`
  case `dfnt_tspc_1 tt case rel_up_4.9: fall_transition[7][7]`
  case `dfnt_tspc_1 tt case rel_dn_4.9: fall_transition[7][7]`
  case `dfnt_tspc_1 tt case abs_up_1.9: fall_transition[7][7]`
  case `dfnt_tspc_1 tt case abs_dn_1.9: fall_transition[7][7]`
- test `30_char_entries`: the independent simulation of every Liberty entry type, tt: 8 of 169 comparisons of dfnt_tspc_1 out of limit: the leakage of 4 states and cell_leakage_power (-35.2 pW in the Liberty, 7.5 pW simulated: states of a dynamic node that do not settle, see the §5 row of its leakage); CLK rise_power[2] when "D&Q_N" (-1.87 against -1.43 fJ) and CLK fall_power[2] when "!D&Q_N" (5.38 against 4.83 fJ), where the characteriser's 14-edge sequence holds no history like the independent one (the two benches set the state by different histories, and this cell's clock pin energy depends on them); fall_transition[7][7] above the clock slew limit (as C10). Every comparison of dfpt_tspc_1 passes, and every planted case of the test behaves as required: the row names no other case, so any other failure fails CI (cases: `TEST_JOBS=1 bash tests/run.sh --no-build 30_char_entries`, 2026-12-18).
  case `dfnt_tspc_1 tt: fall_transition[7][7]`
  case `dfnt_tspc_1 tt: leakage when "!CLK&!D&Q_N"`
  case `dfnt_tspc_1 tt: leakage when "!CLK&D&Q_N"`
  case `dfnt_tspc_1 tt: leakage when "CLK&!D&Q_N"`
  case `dfnt_tspc_1 tt: leakage when "CLK&D&!Q_N"`
  case `dfnt_tspc_1 tt: cell_leakage_power`
  case `dfnt_tspc_1 tt: CLK rise_power[2] when "D&Q_N"`
  case `dfnt_tspc_1 tt: CLK fall_power[2] when "!D&Q_N"`
- test `30_char_entries_ss`: the same at ss: 8 of 168 comparisons of dfnt_tspc_1 out of limit: the leakage of 5 states; Q_N rise_power[4][5] (5.25 against 6.30 fJ) and [7][7] (4.44 against 6.29 fJ); CLK rise_power[2] when "D&Q_N" (-1.23 against -0.84 fJ). Every comparison of dfpt_tspc_1 passes, and every planted case behaves as required (the row names no other case; cases: `TEST_JOBS=1 bash tests/run.sh --no-build 30_char_entries_ss`, 2026-12-18).
  case `dfnt_tspc_1 ss: leakage when "!CLK&!D&!Q_N"`
  case `dfnt_tspc_1 ss: leakage when "!CLK&!D&Q_N"`
  case `dfnt_tspc_1 ss: leakage when "!CLK&D&Q_N"`
  case `dfnt_tspc_1 ss: leakage when "CLK&D&!Q_N"`
  case `dfnt_tspc_1 ss: leakage when "CLK&D&Q_N"`
  case `dfnt_tspc_1 ss: Q_N rise_power[4][5]`
  case `dfnt_tspc_1 ss: Q_N rise_power[7][7]`
  case `dfnt_tspc_1 ss: CLK rise_power[2] when "D&Q_N"`
- test `30_char_entries_ff`: the same at ff: 3 of 169 comparisons of dfnt_tspc_1 out of limit: leakage when "CLK&D&!Q_N" (27.6 against 69.6 pW); CLK rise_power[2] and [5] when "D&Q_N" (-2.68 and -2.26 against -2.18 and -1.86 fJ). Every comparison of dfpt_tspc_1 passes, and every planted case behaves as required (the row names no other case; cases: `TEST_JOBS=1 bash tests/run.sh --no-build 30_char_entries_ff`, 2026-12-18).
  case `dfnt_tspc_1 ff: leakage when "CLK&D&!Q_N"`
  case `dfnt_tspc_1 ff: CLK rise_power[2] when "D&Q_N"`
  case `dfnt_tspc_1 ff: CLK rise_power[5] when "D&Q_N"`
- test `40_c13_kit`: check C13 fails at tt and ss (see the row of C13 above: pin capacitance, CLK and D pin internal power, one hold point at ss), on the figures named below (the CI subset of points; `make e-c13 CHAR_JOBS=2` and `bash tests/run.sh --no-build 40_c13_kit`, 2026-12-18); every planted case of the test behaves as required (the row names no other case).
  case `sg13g2_dfrbp_1 tt: D fall_capacitance_range[2]`
  case `sg13g2_dfrbp_1 tt: CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[1]`
  case `sg13g2_dfrbp_1 tt: CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[4]`
  case `sg13g2_dfrbp_1 tt: CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[7]`
  case `sg13g2_dfrbp_1 tt: CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[1]`
  case `sg13g2_dfrbp_1 tt: CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[4]`
  case `sg13g2_dfrbp_1 tt: D internal_power when !Q&Q_N (kit CLK) fall_power[1]`
  case `sg13g2_dfrbp_1 tt: D internal_power when !Q&Q_N (kit CLK) fall_power[4]`
  case `sg13g2_dfrbp_1 tt: D internal_power when Q&!Q_N (kit CLK) fall_power[1]`
  case `sg13g2_dfrbp_1 tt: D internal_power when Q&!Q_N (kit CLK) fall_power[4]`
  case `sg13g2_dfrbp_1 tt: D internal_power when !Q&Q_N (kit CLK) rise_power[1]`
  case `sg13g2_dfrbp_1 tt: D internal_power when !Q&Q_N (kit CLK) rise_power[4]`
  case `sg13g2_dfrbp_1 tt: D internal_power when Q&!Q_N (kit CLK) rise_power[1]`
  case `sg13g2_dfrbp_1 tt: D internal_power when Q&!Q_N (kit CLK) rise_power[4]`
  case `sg13g2_dfrbp_1 ss: CLK fall_capacitance`
  case `sg13g2_dfrbp_1 ss: D fall_capacitance_range[2]`
  case `sg13g2_dfrbp_1 ss: CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[1]`
  case `sg13g2_dfrbp_1 ss: CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[1]`
  case `sg13g2_dfrbp_1 ss: CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[4]`
  case `sg13g2_dfrbp_1 ss: CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[7]`
  case `sg13g2_dfrbp_1 ss: D internal_power when !Q&Q_N (kit CLK) fall_power[1]`
  case `sg13g2_dfrbp_1 ss: D internal_power when !Q&Q_N (kit CLK) fall_power[4]`
  case `sg13g2_dfrbp_1 ss: D internal_power when !Q&Q_N (kit CLK) fall_power[7]`
  case `sg13g2_dfrbp_1 ss: D internal_power when Q&!Q_N (kit CLK) fall_power[1]`
  case `sg13g2_dfrbp_1 ss: D internal_power when Q&!Q_N (kit CLK) fall_power[4]`
  case `sg13g2_dfrbp_1 ss: D internal_power when Q&!Q_N (kit CLK) fall_power[7]`
  case `sg13g2_dfrbp_1 ss: D internal_power when !Q&Q_N (kit CLK) rise_power[1]`
  case `sg13g2_dfrbp_1 ss: D internal_power when !Q&Q_N (kit CLK) rise_power[4]`
  case `sg13g2_dfrbp_1 ss: D internal_power when !Q&Q_N (kit CLK) rise_power[7]`
  case `sg13g2_dfrbp_1 ss: D internal_power when Q&!Q_N (kit CLK) rise_power[1]`
  case `sg13g2_dfrbp_1 ss: D internal_power when Q&!Q_N (kit CLK) rise_power[4]`
  case `sg13g2_dfrbp_1 ss: D internal_power when Q&!Q_N (kit CLK) rise_power[7]`
  case `sg13g2_dfrbp_1 ss: D hold_rising fall_constraint[1][1]`

## Problems found in files the finder could not touch
- §2 ngspice: ngspice 45 stopped with "Timestep too small" on some dfpt_tspc_1 decks whose largest time step was exactly 2 ps (3, 4 and 5 ps ran); the shared toolchain notes do not say so and are not this project's file. The characterisation now runs with a 50 ps largest step and trtol=1 (no stop seen); a deck that stops is a failed run in the characterisation and in the independent bench.
- §5 kit Liberty energy: OpenSTA's total power of the kit's sg13g2_dfrbp_1 with the kit's own Liberty is 1.75 (tt) and 1.73 (ss) times the ngspice supply power of the cell extracted from the kit GDS on the same stimulus (make e-energy, 2026-12-17): its internal_power groups without "when" are added by OpenSTA to the state groups, and its Q and Q_N tables each hold the whole event energy with half of C x VDD^2 in it. A finding about the kit's file, which this project does not edit.
- §9 ORFS platform: the flow's ihp-sg13g2 platform holds older copies of the kit's Liberty files (revision 0.1.3, the kit under PDK_ROOT has 0.1.4, with other footprints and capacitance ranges); the flow's own corners read those, the sign-off STA reads the kit's.
