# Characteriser against the kit: sg13g2_dfrbp_1 (check C13)

Check C13 of the DITAP specification (§10): the project's characteriser, run on the kit's
sg13g2_dfrbp_1 (the kit's CDL netlist, RESET_B tied high), must reproduce the kit's
published Liberty files at tt and ss (the corners of §2) at the kit's own index points:
delay and transition within 10 %; setup, hold, min_pulse_width, pin capacitance, internal
power and leakage within a factor of 1.5, reported side by side with their ratios
(ours / kit).

This file is written by `make c13-report` from the results of `make e-c13`; do not edit it.
It holds one section per points setting: CI runs `make e-c13` on a fixed subset of the
kit's index points (`C13_POINTS`, the first, middle and last of each 7-point axis and the
first and last of each 4-point axis), to stay within the CI time of §10 C12;
`make e-c13 C13_POINTS=all` runs every kit index point into the same folder. Each run's
section is written from that run's results and names its commands and dates; the section
of the other setting is kept as it was last written.

## Ratios ours/kit per entry kind, each run and corner

Least .. greatest ratio over the points compared (points under a floor not counted; the
equal-shares row is ours against ours), and the verdict of the kind.

| entry kind | every kit index point, tt | every kit index point, ss | CI subset, tt | CI subset, ss |
|---|---|---|---|---|
| delay (cell_rise, cell_fall) | 0.906 .. 1.001 (196 pts) PASS | 0.902 .. 0.997 (196 pts) PASS | 0.914 .. 1.001 (36 pts) PASS | 0.923 .. 0.997 (36 pts) PASS |
| transition (rise, fall) | 0.971 .. 1.017 (196 pts) PASS | 0.978 .. 1.029 (196 pts) PASS | 0.983 .. 1.017 (36 pts) PASS | 0.982 .. 1.029 (36 pts) PASS |
| setup (rise, fall constraint) | 0.926 .. 1.160 (32 pts) PASS | 0.895 .. 1.157 (32 pts) PASS | 0.977 .. 1.096 (8 pts) PASS | 0.975 .. 1.096 (8 pts) PASS |
| hold (rise, fall constraint) | 0.743 .. 1.095 (32 pts) PASS | 0.623 .. 1.740 (32 pts) FAIL (2 out) | 0.743 .. 1.055 (8 pts) PASS | 0.623 .. 1.198 (8 pts) FAIL (1 out) |
| min_pulse_width (CLK) | 1.010 .. 1.138 (8 pts) PASS | 1.010 .. 1.123 (8 pts) PASS | 1.010 .. 1.138 (4 pts) PASS | 1.010 .. 1.123 (4 pts) PASS |
| pin capacitance (CLK, D) | 0.646 .. 1.475 (14 pts) FAIL (1 out) | 0.643 .. 1.506 (14 pts) FAIL (2 out) | 0.646 .. 1.475 (14 pts) FAIL (1 out) | 0.643 .. 1.506 (14 pts) FAIL (2 out) |
| internal power, outputs from CLK, per event: sum of our tables of the event against each kit table less 0.5*C*VDD^2 | 0.838 .. 0.923 (196 pts) PASS | 0.839 .. 0.918 (196 pts) PASS | 0.842 .. 0.923 (36 pts) PASS | 0.850 .. 0.918 (36 pts) PASS |
| internal power, outputs: our tables of one event against each other (equal shares) | 0.990 .. 1.015 (98 pts) PASS | 0.993 .. 1.010 (98 pts) PASS | 0.990 .. 1.012 (18 pts) PASS | 0.996 .. 1.005 (18 pts) PASS |
| internal power, CLK pin, by state | 0.512 .. 1.207 (56 pts) FAIL (13 out) | 0.565 .. 1.185 (56 pts) FAIL (10 out) | 0.512 .. 1.203 (24 pts) FAIL (5 out) | 0.569 .. 1.183 (24 pts) FAIL (4 out) |
| internal power, D pin, by state (the kit's states at the active clock level) | 0.609 .. 1.689 (28 pts) FAIL (24 out) | 0.592 .. 1.637 (28 pts) FAIL (28 out) | 0.792 .. 1.404 (12 pts) FAIL (8 out) | 0.592 .. 1.637 (12 pts) FAIL (12 out) |
| leakage, by state | 0.848 .. 0.969 (8 pts) PASS | 0.981 .. 1.045 (8 pts) PASS | 0.848 .. 0.969 (8 pts) PASS | 0.981 .. 1.045 (8 pts) PASS |
| cell_leakage_power | 0.956 .. 0.956 (1 pts) PASS | 1.101 .. 1.101 (1 pts) PASS | 0.956 .. 0.956 (1 pts) PASS | 1.101 .. 1.101 (1 pts) PASS |

## How the figures are compared

- Points: the points of each of our tables. The characteriser runs the index points that
  `C13_POINTS` selects by position from the kit's templates (char/char.tcl -points); the
  comparer is given the same setting and fails unless each table of ours holds exactly
  those index values. Each index value of ours must be an index value of the kit's table
  (else it fails), and the kit's value is read at that exact index (no interpolation). The
  kit's points that ours has not are counted in the column "kit points not characterised
  (subset)": not compared, and not a pass. Figures are named by their position in the
  kit's table ([row][column]) with the point's index values. A kit table written as a
  scalar holds at every point of ours.
- Limits: "within 10 %" is |ours - kit| <= 0.10 |kit|; "factor 1.5" is
  1/1.5 <= ours/kit <= 1.5, and a value of the other sign fails.
- Floors, where a ratio says nothing (never a waiver; the points under a floor are counted
  in the tables):
  - setup, hold and min_pulse_width: where |kit| < 40 ps, |ours - kit| <= 20 ps. The kit's
    setup and hold values cross zero (setup rise constraint 0.00157 ns at tt, CLK slew
    1.263 ns), where a ratio is noise; at |kit| = 40 ps the factor allows up to 60 ps,
    20 ps above, so the two limits meet.
  - internal power: where |kit| < 2 fJ, |ours - kit| <= 1 fJ: 1 fJ is less than the energy
    a timing tool books for one transition of the D pin's capacitance (0.5*C*VDD^2 =
    1.1 fJ for the kit's 1.55 fF at 1.2 V); the kit writes a scalar 0 for the CLK rise in
    the states where the edge changes the output (that energy is in the output arc), which
    has no ratio. At |kit| = 2 fJ the factor allows 1 fJ above, so the limits meet.
  - none for delay, transition, pin capacitance and leakage (the kit's least delay or
    transition of this cell is 15.9 ps, its least leakage 486 pW).
- Internal power of the output arcs, the load: the kit's rise_power and fall_power of Q
  and Q_N grow by 0.5*C*VDD^2 per pF of the pin's own load (the comparer measures the
  slope from the least to the greatest load index in every table row and fails unless it
  is within 5 % of 0.5*VDD^2; the measured range is in the "kit power basis" lines below):
  the kit books half of the load's C*VDD^2 into each output transition. The project's
  Liberty files book internal energy without the load (supply energy less C_load*VDD^2 of
  the outputs that rise, as their header states; the timing tool adds 0.5*C*VDD^2 per
  output transition). The kit's values are taken less 0.5*C*VDD^2 (C the point's load
  index, VDD of the corner). On the other basis (ours + 0.5*C*VDD^2 against the kit's
  value) the load term would swamp the cell's energy at large loads and hide a factor
  of 2.
- Internal power of the output arcs, the event: a clock edge that captures a new value
  switches both outputs (Q rises and Q_N falls, or the reverse). The project's writer
  shares the event's internal energy equally between the outputs that switch (its header
  says so): each of its tables holds a share. The kit's table of each output holds about
  the whole event's energy: its Q and Q_N tables of one event agree (within 8.1 % at tt and
  5.0 % at ss, less 0.5*C*VDD^2, as the comparer measured the kit's files on 2026-12-17),
  and the project's energy check (`make e-energy`, 2026-12-17, the kit's cell at tt)
  measured in ngspice 31 to 34 fJ in a clock phase whose edge changes the outputs (supply
  energy less the load's C*VDD^2), near one kit table (about 30 fJ less 0.5*C*VDD^2),
  while OpenSTA with the kit's file books the event on both outputs (17.9 uW from CLK->Q
  and as much from CLK->Q_N). So the figure compared is the
  event's: at each point, the sum of our tables of the event (Q rise_power + Q_N
  fall_power, and Q fall_power + Q_N rise_power) against the kit's table of each output
  less 0.5*C*VDD^2, factor 1.5. Two conditions of this basis are checked first, at every
  compared point:
  - the kit's two tables of the event agree within 10 % (the greater at most 1.10 x the
    lesser, both less 0.5*C*VDD^2); else the point fails as a problem naming both tables;
    the greatest ratio found is in the "kit power basis" lines below;
  - our two tables of the event agree within 10 % likewise (equal shares; the writer's two
    runs of a point differ only in which output carries the point's load): the row
    "our tables of one event against each other", whose figures out of limit fail. The sum
    alone would let a factor of 2 in one of our tables pass: 2 + 1 shares against the kit's
    whole event is a factor of 1.5 on the sum, and our sums are 0.84 to 0.92 of the kit's
    at tt, so the sum would show about 1.3.
- States: the kit's "when" strings (which mix & and *) are read as conjunctions of
  literals; a state with RESET_B low is not compared. Each state of ours is compared with
  every kit state it does not contradict (the kit's CLK-pin state "(D * RESET_B * Q *
  !Q_N)" with our "D&Q&!Q_N"; our D-pin states "Q&!Q_N" and "!Q&Q_N" with the kit's "CLK").
  A kit state with no state of ours, or the reverse, fails.
- The D pin's kit states with CLK low (the kit's "(!CLK * RESET_B)") are not compared and
  are listed under each corner: the project's Liberty files hold the D energies of the
  active clock phase (CLK high for this rising-edge cell) only, as their header states (a
  D change in the other phase is in the characteriser's results file, not in the Liberty
  file), so these kit states have no counterpart. They are neither a pass nor a failure.
  The kit's state "CLK" is compared.
- An input pin's internal power without "when" is not compared, in either file: it
  summarises the states, which are compared. The kit's copies one state's table (CLK:
  the rise of "(D * RESET_B * Q * !Q_N)" and the fall of "(D * RESET_B * !Q * Q_N)"; D:
  "CLK"); the project's files leave it out (their header: OpenSTA would add it to the
  states and count the pin's energy twice).
- cell_leakage_power as each file defines it: the kit's is its own figure (its states
  include RESET_B low), ours the mean of our states.
- Not compared: the RESET_B pin, the arcs and internal power related to RESET_B (RESET_B
  is tied high), the states with RESET_B low, the input pins' internal power without
  "when" and the D pin's states with CLK low (above).
- A kit entry of a compared kind that ours lacks, an entry of ours that the kit lacks, a
  missing point, an index value of ours that is not one of the kit's, a table of ours
  whose index is not the one the points setting selects, or a token that is not a number
  fails.

The netlist simulated is the kit's CDL (as C13 names it): it gives each device's W and L;
the kit's MOS model computes the diffusion areas from W when none are given (W x 0.34 um,
the values the kit's SPICE netlist sg13g2_stdcell.spice writes for this cell). Neither
netlist has wiring capacitance.
The project's measurement definitions (thresholds, data histories, energy windows,
constraint and pulse-width criteria) are stated in the header of the project's Liberty
file (build/e/c13/lib/c13_<corner>.lib).

<!-- c13 run begin: all -->
## Run: every kit index point (C13_POINTS=all)

- points: all (every kit index point); index values slews (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074) of 7; loads (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3) of 7; cslews (0.0186, 0.51636, 1.263, 2.5074) of 4; mslews (0.0186, 0.51636, 1.263, 2.5074) of 4; pslews (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074) of 7
- make command: `make e-c13 CHAR_JOBS=2 C13_POINTS=all`
- characterisation, started 2026-12-17 15:48:09 UTC, ended 2026-12-17 16:08:34 UTC, exit 0 (1225 s of wall time, both corners):
  `tclsh char/char.tcl -cell sg13g2_dfrbp_1 -cfg char/check/c13/sg13g2_dfrbp_1.tcl -netlist $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl -kitdir $PDK_ROOT/ihp-sg13g2 -rundir build/e/c13/char -corners "tt ss" -jobs 2 `
- Liberty file at tt, 2026-12-17 16:08:34 UTC:
  `tclsh char/liberty.tcl -corner tt -resdir build/e/c13/char -cells sg13g2_dfrbp_1 -cfg char/check/c13/sg13g2_dfrbp_1.tcl -lef $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef -kitdir $PDK_ROOT/ihp-sg13g2 -out build/e/c13/lib/c13_tt.lib`
- Liberty file at ss, 2026-12-17 16:09:23 UTC:
  `tclsh char/liberty.tcl -corner ss -resdir build/e/c13/char -cells sg13g2_dfrbp_1 -cfg char/check/c13/sg13g2_dfrbp_1.tcl -lef $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef -kitdir $PDK_ROOT/ihp-sg13g2 -out build/e/c13/lib/c13_ss.lib`
- comparison at tt, 2026-12-17 16:13:03 UTC:
  `tclsh char/check/c13/compare.tcl -cfg char/check/c13/sg13g2_dfrbp_1.tcl -points "all" -md build/e/c13/tt.md build/e/c13/lib/c13_tt.lib $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib sg13g2_dfrbp_1 tt`
- comparison at ss, 2026-12-17 16:13:04 UTC:
  `tclsh char/check/c13/compare.tcl -cfg char/check/c13/sg13g2_dfrbp_1.tcl -points "all" -md build/e/c13/ss.md build/e/c13/lib/c13_ss.lib $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib sg13g2_dfrbp_1 ss`
- section written 2026-12-17 16:13 UTC by `make c13-report` from build/e/c13

Verdict of this run:

```
C13 FAIL: 2 of 2 corner(s) failed (points: all, every kit index point)
  C13 FAIL tt: 0 problem(s), 38 figure(s) out of limit (listed below)
  C13 FAIL ss: 0 problem(s), 42 figure(s) out of limit (listed below)
```

### tt, every kit index point

- kit power basis: output internal power grows by (0.994 .. 1.007) x 0.5*C*VDD^2 from the least to the greatest load (28 table rows)
- kit power basis: the kit's output tables of one event agree within 8.1 % (greatest ratio 1.081: Q internal_power(CLK) rise_power[4][7] and Q_N internal_power(CLK) fall_power[4][7] (input_transition_time 0.3294, total_output_net_capacitance 0.3)), less 0.5*C*VDD^2; 10 % at most

| entry kind | limit | points compared | of these under the floor | kit points not characterised (subset) | least ours/kit | greatest ours/kit | worst point: ours, kit (ns, pF, pJ, pW) | verdict |
|---|---|---|---|---|---|---|---|---|
| delay (cell_rise, cell_fall) | within 10 % | 196 | 0 | 0 | 0.906 | 1.001 | Q_N cell_rise[2][1] (input_net_transition 0.0966, total_output_net_capacitance 0.001): 0.156, 0.1722 (ratio 0.9058) | PASS |
| transition (rise, fall) | within 10 % | 196 | 0 | 0 | 0.971 | 1.017 | Q_N fall_transition[7][2] (input_net_transition 2.5074, total_output_net_capacitance 0.0234): 0.1046, 0.1077 (ratio 0.9712) | PASS |
| setup (rise, fall constraint) | factor 1.5; +-20 ps where the kit's value is within +-40 ps | 32 | 4 | 0 | 0.926 | 1.160 | D setup_rising rise_constraint[1][2] (constrained_pin_transition 0.0186, related_pin_transition 0.51636): 0.04659, 0.04018 (ratio 1.16) | PASS |
| hold (rise, fall constraint) | factor 1.5; +-20 ps where the kit's value is within +-40 ps | 32 | 4 | 0 | 0.743 | 1.095 | D hold_rising rise_constraint[1][1] (constrained_pin_transition 0.0186, related_pin_transition 0.0186): -0.04178, -0.05624 (ratio 0.743) | PASS |
| min_pulse_width (CLK) | factor 1.5; +-20 ps where the kit's value is within +-40 ps | 8 | 0 | 0 | 1.010 | 1.138 | CLK min_pulse_width fall_constraint[1] (constrained_pin_transition 0.0186): 0.1492, 0.1311 (ratio 1.138) | PASS |
| pin capacitance (CLK, D) | factor 1.5 | 14 | 0 | 0 | 0.646 | 1.475 | D fall_capacitance_range[2]: 0.001713, 0.002652 (ratio 0.6462) | FAIL (1 out) |
| internal power, outputs from CLK, per event: sum of our tables of the event against each kit table less 0.5*C*VDD^2 | factor 1.5; +-1 fJ where the kit's value is within +-2 fJ | 196 | 0 | 0 | 0.838 | 0.923 | Q internal_power(CLK) fall_power[2][3] (input_transition_time 0.0966, total_output_net_capacitance 0.039; ours Q fall_power + Q_N rise_power): 0.02587, 0.03086 (ratio 0.8381) | PASS |
| internal power, outputs: our tables of one event against each other (equal shares) | within 10 % of each other (factor 1.1) | 98 | 0 | 0 | 0.990 | 1.015 | Q internal_power(CLK) fall_power[5][4] / Q_N internal_power(CLK) rise_power[5][4] (input_transition_time 0.6408, total_output_net_capacitance 0.0648; ours' shares of the event Q fall, Q_N rise): 0.01391, 0.0137 (ratio 1.015) | PASS |
| internal power, CLK pin, by state | factor 1.5; +-1 fJ where the kit's value is within +-2 fJ | 56 | 14 | 0 | 0.512 | 1.207 | CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[1] (input_transition_time 0.0186): 0.02071, 0.04042 (ratio 0.5122) | FAIL (13 out) |
| internal power, D pin, by state (the kit's states at the active clock level) | factor 1.5; +-1 fJ where the kit's value is within +-2 fJ | 28 | 20 | 0 | 0.609 | 1.689 | D internal_power when Q&!Q_N (kit CLK) fall_power[5] (input_transition_time 0.6408): 0.003343, 0.001639 (ratio 2.04) | FAIL (24 out) |
| leakage, by state | factor 1.5 | 8 | 0 | 0 | 0.848 | 0.969 | leakage_power when !CLK&D&Q&!Q_N (kit !CLK&D&RESET_B&Q&!Q_N): 534.4, 630.5 (ratio 0.8476) | PASS |
| cell_leakage_power | factor 1.5 | 1 | 0 | 0 | 0.956 | 0.956 | cell_leakage_power: 542, 567 (ratio 0.9558) | PASS |

<!-- c13 ratio | every kit index point | tt | delay (cell_rise, cell_fall) | 196 | 0.906 | 1.001 | PASS -->
<!-- c13 ratio | every kit index point | tt | transition (rise, fall) | 196 | 0.971 | 1.017 | PASS -->
<!-- c13 ratio | every kit index point | tt | setup (rise, fall constraint) | 32 | 0.926 | 1.160 | PASS -->
<!-- c13 ratio | every kit index point | tt | hold (rise, fall constraint) | 32 | 0.743 | 1.095 | PASS -->
<!-- c13 ratio | every kit index point | tt | min_pulse_width (CLK) | 8 | 1.010 | 1.138 | PASS -->
<!-- c13 ratio | every kit index point | tt | pin capacitance (CLK, D) | 14 | 0.646 | 1.475 | FAIL (1 out) -->
<!-- c13 ratio | every kit index point | tt | internal power, outputs from CLK, per event: sum of our tables of the event against each kit table less 0.5*C*VDD^2 | 196 | 0.838 | 0.923 | PASS -->
<!-- c13 ratio | every kit index point | tt | internal power, outputs: our tables of one event against each other (equal shares) | 98 | 0.990 | 1.015 | PASS -->
<!-- c13 ratio | every kit index point | tt | internal power, CLK pin, by state | 56 | 0.512 | 1.207 | FAIL (13 out) -->
<!-- c13 ratio | every kit index point | tt | internal power, D pin, by state (the kit's states at the active clock level) | 28 | 0.609 | 1.689 | FAIL (24 out) -->
<!-- c13 ratio | every kit index point | tt | leakage, by state | 8 | 0.848 | 0.969 | PASS -->
<!-- c13 ratio | every kit index point | tt | cell_leakage_power | 1 | 0.956 | 0.956 | PASS -->

Verdict at tt: `C13 FAIL tt: 0 problem(s), 38 figure(s) out of limit`

Kit entries not compared at tt, by the project's stated convention (2; neither a pass nor a failure):

- D internal_power when (!CLK * RESET_B) fall_power: the kit's D energy with CLK low (the inactive clock phase); the project's Liberty files hold the D energies of the active clock phase only, as their header states
- D internal_power when (!CLK * RESET_B) rise_power: the kit's D energy with CLK low (the inactive clock phase); the project's Liberty files hold the D energies of the active clock phase only, as their header states

Entries with figures out of limit at tt (38 figures in all; each figure is listed after the table):

| entry | figures out | least ours/kit | greatest ours/kit |
|---|---|---|---|
| D fall_capacitance_range | 1 | 0.646 | 0.646 |
| CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power | 7 | 0.512 | 0.642 |
| CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power | 5 | 0.610 | 0.646 |
| CLK internal_power when !D&!Q&Q_N (kit (!D * RESET_B * !Q * Q_N)) rise_power | 1 | 0.662 | 0.662 |
| D internal_power when !Q&Q_N (kit CLK) fall_power | 6 | 1.677 | 2.558 |
| D internal_power when Q&!Q_N (kit CLK) fall_power | 6 | 1.689 | 2.573 |
| D internal_power when !Q&Q_N (kit CLK) rise_power | 6 | 0.178 | 0.626 |
| D internal_power when Q&!Q_N (kit CLK) rise_power | 6 | 0.160 | 0.609 |

<details><summary>Each figure out of limit at tt (38)</summary>

```
D fall_capacitance_range[2] ours 0.00171331 kit 0.00265152 (ratio 0.6462; factor 1.5)
CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[1] (input_transition_time 0.0186) ours 0.020705 kit 0.0404243 (ratio 0.5122; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[2] (input_transition_time 0.0966) ours 0.0204838 kit 0.0391551 (ratio 0.5231; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[3] (input_transition_time 0.174) ours 0.0206327 kit 0.0389641 (ratio 0.5295; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[4] (input_transition_time 0.3294) ours 0.0210949 kit 0.0390112 (ratio 0.5407; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[5] (input_transition_time 0.6408) ours 0.0222252 kit 0.0399031 (ratio 0.557; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[6] (input_transition_time 1.263) ours 0.02478 kit 0.0421391 (ratio 0.5881; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[7] (input_transition_time 2.5074) ours 0.0302965 kit 0.0472151 (ratio 0.6417; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[1] (input_transition_time 0.0186) ours 0.0126803 kit 0.0207225 (ratio 0.6119; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[2] (input_transition_time 0.0966) ours 0.0124311 kit 0.020366 (ratio 0.6104; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[3] (input_transition_time 0.174) ours 0.0125613 kit 0.0204305 (ratio 0.6148; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[4] (input_transition_time 0.3294) ours 0.0129226 kit 0.0207112 (ratio 0.6239; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[5] (input_transition_time 0.6408) ours 0.0139216 kit 0.021536 (ratio 0.6464; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when !D&!Q&Q_N (kit (!D * RESET_B * !Q * Q_N)) rise_power[2] (input_transition_time 0.0966) ours 0.00692469 kit 0.0104533 (ratio 0.6624; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[1] (input_transition_time 0.0186) ours 0.00274788 kit 0.00115114 (ratio 2.387; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[2] (input_transition_time 0.0966) ours 0.00271567 kit 0.00106159 (ratio 2.558; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[3] (input_transition_time 0.174) ours 0.00277256 kit 0.00111105 (ratio 2.495; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[4] (input_transition_time 0.3294) ours 0.0029066 kit 0.00125973 (ratio 2.307; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[5] (input_transition_time 0.6408) ours 0.00331974 kit 0.00163857 (ratio 2.026; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[6] (input_transition_time 1.263) ours 0.00424896 kit 0.00253395 (ratio 1.677; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[1] (input_transition_time 0.0186) ours 0.00276923 kit 0.00115114 (ratio 2.406; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[2] (input_transition_time 0.0966) ours 0.00273113 kit 0.00106159 (ratio 2.573; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[3] (input_transition_time 0.174) ours 0.00281158 kit 0.00111105 (ratio 2.531; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[4] (input_transition_time 0.3294) ours 0.00292542 kit 0.00125973 (ratio 2.322; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[5] (input_transition_time 0.6408) ours 0.00334293 kit 0.00163857 (ratio 2.04; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[6] (input_transition_time 1.263) ours 0.00427982 kit 0.00253395 (ratio 1.689; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[1] (input_transition_time 0.0186) ours 0.000289809 kit 0.0015204 (ratio 0.1906; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[2] (input_transition_time 0.0966) ours 0.000253702 kit 0.00142386 (ratio 0.1782; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[3] (input_transition_time 0.174) ours 0.000282608 kit 0.00146215 (ratio 0.1933; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[4] (input_transition_time 0.3294) ours 0.000438113 kit 0.00159749 (ratio 0.2743; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[5] (input_transition_time 0.6408) ours 0.000831646 kit 0.0019463 (ratio 0.4273; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[6] (input_transition_time 1.263) ours 0.00175483 kit 0.00280168 (ratio 0.6263; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[1] (input_transition_time 0.0186) ours 0.000257394 kit 0.0015204 (ratio 0.1693; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[2] (input_transition_time 0.0966) ours 0.000227171 kit 0.00142386 (ratio 0.1595; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[3] (input_transition_time 0.174) ours 0.000255168 kit 0.00146215 (ratio 0.1745; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[4] (input_transition_time 0.3294) ours 0.000405543 kit 0.00159749 (ratio 0.2539; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[5] (input_transition_time 0.6408) ours 0.000793247 kit 0.0019463 (ratio 0.4076; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[6] (input_transition_time 1.263) ours 0.00170686 kit 0.00280168 (ratio 0.6092; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
```

</details>

### ss, every kit index point

- kit power basis: output internal power grows by (0.995 .. 1.004) x 0.5*C*VDD^2 from the least to the greatest load (28 table rows)
- kit power basis: the kit's output tables of one event agree within 5.0 % (greatest ratio 1.05: Q internal_power(CLK) fall_power[5][7] and Q_N internal_power(CLK) rise_power[5][7] (input_transition_time 0.6408, total_output_net_capacitance 0.3)), less 0.5*C*VDD^2; 10 % at most

| entry kind | limit | points compared | of these under the floor | kit points not characterised (subset) | least ours/kit | greatest ours/kit | worst point: ours, kit (ns, pF, pJ, pW) | verdict |
|---|---|---|---|---|---|---|---|---|
| delay (cell_rise, cell_fall) | within 10 % | 196 | 0 | 0 | 0.902 | 0.997 | Q_N cell_rise[2][1] (input_net_transition 0.0966, total_output_net_capacitance 0.001): 0.2291, 0.2541 (ratio 0.9015) | PASS |
| transition (rise, fall) | within 10 % | 196 | 0 | 0 | 0.978 | 1.029 | Q_N fall_transition[7][1] (input_net_transition 2.5074, total_output_net_capacitance 0.001): 0.0605, 0.0588 (ratio 1.029) | PASS |
| setup (rise, fall constraint) | factor 1.5; +-20 ps where the kit's value is within +-40 ps | 32 | 3 | 0 | 0.895 | 1.157 | D setup_rising fall_constraint[1][2] (constrained_pin_transition 0.0186, related_pin_transition 0.51636): 0.02789, 0.01023 (ratio 2.726) | PASS |
| hold (rise, fall constraint) | factor 1.5; +-20 ps where the kit's value is within +-40 ps | 32 | 3 | 0 | 0.623 | 1.740 | D hold_rising fall_constraint[3][4] (constrained_pin_transition 1.263, related_pin_transition 2.5074): -0.09607, -0.05521 (ratio 1.74) | FAIL (2 out) |
| min_pulse_width (CLK) | factor 1.5; +-20 ps where the kit's value is within +-40 ps | 8 | 0 | 0 | 1.010 | 1.123 | CLK min_pulse_width fall_constraint[1] (constrained_pin_transition 0.0186): 0.2407, 0.2144 (ratio 1.123) | PASS |
| pin capacitance (CLK, D) | factor 1.5 | 14 | 0 | 0 | 0.643 | 1.506 | D fall_capacitance_range[2]: 0.001614, 0.002511 (ratio 0.6428) | FAIL (2 out) |
| internal power, outputs from CLK, per event: sum of our tables of the event against each kit table less 0.5*C*VDD^2 | factor 1.5; +-1 fJ where the kit's value is within +-2 fJ | 196 | 0 | 0 | 0.839 | 0.918 | Q internal_power(CLK) rise_power[3][4] (input_transition_time 0.174, total_output_net_capacitance 0.0648; ours Q rise_power + Q_N fall_power): 0.01999, 0.02382 (ratio 0.839) | PASS |
| internal power, outputs: our tables of one event against each other (equal shares) | within 10 % of each other (factor 1.1) | 98 | 0 | 0 | 0.993 | 1.010 | Q internal_power(CLK) fall_power[4][3] / Q_N internal_power(CLK) rise_power[4][3] (input_transition_time 0.3294, total_output_net_capacitance 0.039; ours' shares of the event Q fall, Q_N rise): 0.0104, 0.0103 (ratio 1.01) | PASS |
| internal power, CLK pin, by state | factor 1.5; +-1 fJ where the kit's value is within +-2 fJ | 56 | 14 | 0 | 0.565 | 1.185 | CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[3] (input_transition_time 0.174): 0.009753, 0.01725 (ratio 0.5653) | FAIL (10 out) |
| internal power, D pin, by state (the kit's states at the active clock level) | factor 1.5; +-1 fJ where the kit's value is within +-2 fJ | 28 | 24 | 0 | 0.592 | 1.637 | D internal_power when Q&!Q_N (kit CLK) fall_power[4] (input_transition_time 0.3294): 0.002284, 0.0009781 (ratio 2.336) | FAIL (28 out) |
| leakage, by state | factor 1.5 | 8 | 0 | 0 | 0.981 | 1.045 | leakage_power when !CLK&!D&Q&!Q_N (kit !CLK&!D&RESET_B&Q&!Q_N): 3320, 3177 (ratio 1.045) | PASS |
| cell_leakage_power | factor 1.5 | 1 | 0 | 0 | 1.101 | 1.101 | cell_leakage_power: 2900, 2634 (ratio 1.101) | PASS |

<!-- c13 ratio | every kit index point | ss | delay (cell_rise, cell_fall) | 196 | 0.902 | 0.997 | PASS -->
<!-- c13 ratio | every kit index point | ss | transition (rise, fall) | 196 | 0.978 | 1.029 | PASS -->
<!-- c13 ratio | every kit index point | ss | setup (rise, fall constraint) | 32 | 0.895 | 1.157 | PASS -->
<!-- c13 ratio | every kit index point | ss | hold (rise, fall constraint) | 32 | 0.623 | 1.740 | FAIL (2 out) -->
<!-- c13 ratio | every kit index point | ss | min_pulse_width (CLK) | 8 | 1.010 | 1.123 | PASS -->
<!-- c13 ratio | every kit index point | ss | pin capacitance (CLK, D) | 14 | 0.643 | 1.506 | FAIL (2 out) -->
<!-- c13 ratio | every kit index point | ss | internal power, outputs from CLK, per event: sum of our tables of the event against each kit table less 0.5*C*VDD^2 | 196 | 0.839 | 0.918 | PASS -->
<!-- c13 ratio | every kit index point | ss | internal power, outputs: our tables of one event against each other (equal shares) | 98 | 0.993 | 1.010 | PASS -->
<!-- c13 ratio | every kit index point | ss | internal power, CLK pin, by state | 56 | 0.565 | 1.185 | FAIL (10 out) -->
<!-- c13 ratio | every kit index point | ss | internal power, D pin, by state (the kit's states at the active clock level) | 28 | 0.592 | 1.637 | FAIL (28 out) -->
<!-- c13 ratio | every kit index point | ss | leakage, by state | 8 | 0.981 | 1.045 | PASS -->
<!-- c13 ratio | every kit index point | ss | cell_leakage_power | 1 | 1.101 | 1.101 | PASS -->

Verdict at ss: `C13 FAIL ss: 0 problem(s), 42 figure(s) out of limit`

Kit entries not compared at ss, by the project's stated convention (2; neither a pass nor a failure):

- D internal_power when (!CLK * RESET_B) fall_power: the kit's D energy with CLK low (the inactive clock phase); the project's Liberty files hold the D energies of the active clock phase only, as their header states
- D internal_power when (!CLK * RESET_B) rise_power: the kit's D energy with CLK low (the inactive clock phase); the project's Liberty files hold the D energies of the active clock phase only, as their header states

Entries with figures out of limit at ss (42 figures in all; each figure is listed after the table):

| entry | figures out | least ours/kit | greatest ours/kit |
|---|---|---|---|
| CLK fall_capacitance | 1 | 1.506 | 1.506 |
| D fall_capacitance_range | 1 | 0.643 | 0.643 |
| CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power | 1 | 0.600 | 0.600 |
| CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power | 7 | 0.565 | 0.641 |
| CLK internal_power when !D&!Q&Q_N (kit (!D * RESET_B * !Q * Q_N)) rise_power | 2 | 0.656 | 0.665 |
| D internal_power when !Q&Q_N (kit CLK) fall_power | 7 | 1.591 | 2.259 |
| D internal_power when Q&!Q_N (kit CLK) fall_power | 7 | 1.637 | 2.336 |
| D internal_power when !Q&Q_N (kit CLK) rise_power | 7 | 0.198 | 0.606 |
| D internal_power when Q&!Q_N (kit CLK) rise_power | 7 | 0.182 | 0.592 |
| D hold_rising fall_constraint | 2 | 0.623 | 1.740 |

<details><summary>Each figure out of limit at ss (42)</summary>

```
CLK fall_capacitance ours 0.00354587 kit 0.00235507 (ratio 1.506; factor 1.5)
D fall_capacitance_range[2] ours 0.0016141 kit 0.00251104 (ratio 0.6428; factor 1.5)
CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[1] (input_transition_time 0.0186) ours 0.016487 kit 0.0274601 (ratio 0.6004; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[1] (input_transition_time 0.0186) ours 0.0100937 kit 0.0177424 (ratio 0.5689; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[2] (input_transition_time 0.0966) ours 0.00985224 kit 0.0174025 (ratio 0.5661; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[3] (input_transition_time 0.174) ours 0.00975308 kit 0.0172539 (ratio 0.5653; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[4] (input_transition_time 0.3294) ours 0.00986706 kit 0.0172975 (ratio 0.5704; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[5] (input_transition_time 0.6408) ours 0.0101234 kit 0.0176144 (ratio 0.5747; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[6] (input_transition_time 1.263) ours 0.010932 kit 0.0182936 (ratio 0.5976; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[7] (input_transition_time 2.5074) ours 0.01292 kit 0.0201643 (ratio 0.6407; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when !D&!Q&Q_N (kit (!D * RESET_B * !Q * Q_N)) rise_power[2] (input_transition_time 0.0966) ours 0.00558786 kit 0.00840483 (ratio 0.6648; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when !D&!Q&Q_N (kit (!D * RESET_B * !Q * Q_N)) rise_power[3] (input_transition_time 0.174) ours 0.00549043 kit 0.00836712 (ratio 0.6562; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[1] (input_transition_time 0.0186) ours 0.00224981 kit 0.00109032 (ratio 2.063; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[2] (input_transition_time 0.0966) ours 0.0021182 kit 0.000965278 (ratio 2.194; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[3] (input_transition_time 0.174) ours 0.00216054 kit 0.00095629 (ratio 2.259; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[4] (input_transition_time 0.3294) ours 0.00220065 kit 0.000978072 (ratio 2.25; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[5] (input_transition_time 0.6408) ours 0.00231865 kit 0.00114266 (ratio 2.029; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[6] (input_transition_time 1.263) ours 0.00262826 kit 0.0014161 (ratio 1.856; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[7] (input_transition_time 2.5074) ours 0.00333671 kit 0.00209754 (ratio 1.591; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[1] (input_transition_time 0.0186) ours 0.00231057 kit 0.00109032 (ratio 2.119; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[2] (input_transition_time 0.0966) ours 0.00218717 kit 0.000965278 (ratio 2.266; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[3] (input_transition_time 0.174) ours 0.00221734 kit 0.00095629 (ratio 2.319; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[4] (input_transition_time 0.3294) ours 0.00228433 kit 0.000978072 (ratio 2.336; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[5] (input_transition_time 0.6408) ours 0.00239243 kit 0.00114266 (ratio 2.094; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[6] (input_transition_time 1.263) ours 0.00271207 kit 0.0014161 (ratio 1.915; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[7] (input_transition_time 2.5074) ours 0.00343373 kit 0.00209754 (ratio 1.637; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[1] (input_transition_time 0.0186) ours 0.000361959 kit 0.00144847 (ratio 0.2499; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[2] (input_transition_time 0.0966) ours 0.000264991 kit 0.00133758 (ratio 0.1981; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[3] (input_transition_time 0.174) ours 0.000290963 kit 0.00132153 (ratio 0.2202; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[4] (input_transition_time 0.3294) ours 0.000313287 kit 0.00135859 (ratio 0.2306; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[5] (input_transition_time 0.6408) ours 0.000448579 kit 0.00147513 (ratio 0.3041; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[6] (input_transition_time 1.263) ours 0.000768872 kit 0.00178164 (ratio 0.4316; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[7] (input_transition_time 2.5074) ours 0.00150639 kit 0.00248426 (ratio 0.6064; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[1] (input_transition_time 0.0186) ours 0.000355833 kit 0.00144847 (ratio 0.2457; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[2] (input_transition_time 0.0966) ours 0.000243949 kit 0.00133758 (ratio 0.1824; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[3] (input_transition_time 0.174) ours 0.000270382 kit 0.00132153 (ratio 0.2046; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[4] (input_transition_time 0.3294) ours 0.000292117 kit 0.00135859 (ratio 0.215; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[5] (input_transition_time 0.6408) ours 0.000423472 kit 0.00147513 (ratio 0.2871; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[6] (input_transition_time 1.263) ours 0.000738735 kit 0.00178164 (ratio 0.4146; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[7] (input_transition_time 2.5074) ours 0.00147102 kit 0.00248426 (ratio 0.5921; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D hold_rising fall_constraint[1][1] (constrained_pin_transition 0.0186, related_pin_transition 0.0186) ours -0.0289465 kit -0.0464586 (ratio 0.6231; factor 1.5; +-20 ps where the kit's value is within +-40 ps)
D hold_rising fall_constraint[3][4] (constrained_pin_transition 1.263, related_pin_transition 2.5074) ours -0.0960669 kit -0.055208 (ratio 1.74; factor 1.5; +-20 ps where the kit's value is within +-40 ps)
```

</details>
<!-- c13 run end -->
<!-- c13 run begin: slews {1 4 7} loads {1 4 7} cslews {1 4} mslews {1 4} pslews {1 4 7} -->
## Run: the CI subset of the kit's index points (C13_POINTS default)

- points: subset slews {1 4 7}, loads {1 4 7}, cslews {1 4}, mslews {1 4}, pslews {1 4 7}; index values slews (0.0186, 0.3294, 2.5074) of 7; loads (0.001, 0.0648, 0.3) of 7; cslews (0.0186, 2.5074) of 4; mslews (0.0186, 2.5074) of 4; pslews (0.0186, 0.3294, 2.5074) of 7
- make command: `make e-c13 CHAR_JOBS=2`
- characterisation, started 2026-12-17 15:40:53 UTC, ended 2026-12-17 15:47:21 UTC, exit 0 (388 s of wall time, both corners):
  `tclsh char/char.tcl -cell sg13g2_dfrbp_1 -cfg char/check/c13/sg13g2_dfrbp_1.tcl -netlist $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl -kitdir $PDK_ROOT/ihp-sg13g2 -rundir build/e/c13/char -corners "tt ss" -jobs 2 -points "slews {1 4 7} loads {1 4 7} cslews {1 4} mslews {1 4} pslews {1 4 7}"`
- Liberty file at tt, 2026-12-17 16:19:13 UTC:
  `tclsh char/liberty.tcl -corner tt -resdir build/e/c13/char -cells sg13g2_dfrbp_1 -cfg char/check/c13/sg13g2_dfrbp_1.tcl -lef $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef -kitdir $PDK_ROOT/ihp-sg13g2 -out build/e/c13/lib/c13_tt.lib`
- Liberty file at ss, 2026-12-17 16:19:14 UTC:
  `tclsh char/liberty.tcl -corner ss -resdir build/e/c13/char -cells sg13g2_dfrbp_1 -cfg char/check/c13/sg13g2_dfrbp_1.tcl -lef $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef -kitdir $PDK_ROOT/ihp-sg13g2 -out build/e/c13/lib/c13_ss.lib`
- comparison at tt, 2026-12-17 16:19:13 UTC:
  `tclsh char/check/c13/compare.tcl -cfg char/check/c13/sg13g2_dfrbp_1.tcl -points "slews {1 4 7} loads {1 4 7} cslews {1 4} mslews {1 4} pslews {1 4 7}" -md build/e/c13/tt.md build/e/c13/lib/c13_tt.lib $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib sg13g2_dfrbp_1 tt`
- comparison at ss, 2026-12-17 16:19:14 UTC:
  `tclsh char/check/c13/compare.tcl -cfg char/check/c13/sg13g2_dfrbp_1.tcl -points "slews {1 4 7} loads {1 4 7} cslews {1 4} mslews {1 4} pslews {1 4 7}" -md build/e/c13/ss.md build/e/c13/lib/c13_ss.lib $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib sg13g2_dfrbp_1 ss`
- section written 2026-12-17 16:19 UTC by `make c13-report` from build/e/c13

Verdict of this run:

```
C13 FAIL: 2 of 2 corner(s) failed (points: subset slews {1 4 7} loads {1 4 7} cslews {1 4} mslews {1 4} pslews {1 4 7})
  C13 FAIL tt: 0 problem(s), 14 figure(s) out of limit (listed below)
  C13 FAIL ss: 0 problem(s), 19 figure(s) out of limit (listed below)
```

### tt, CI subset

- kit power basis: output internal power grows by (0.994 .. 1.007) x 0.5*C*VDD^2 from the least to the greatest load (28 table rows)
- kit power basis: the kit's output tables of one event agree within 8.1 % (greatest ratio 1.081: Q internal_power(CLK) rise_power[4][7] and Q_N internal_power(CLK) fall_power[4][7] (input_transition_time 0.3294, total_output_net_capacitance 0.3)), less 0.5*C*VDD^2; 10 % at most

| entry kind | limit | points compared | of these under the floor | kit points not characterised (subset) | least ours/kit | greatest ours/kit | worst point: ours, kit (ns, pF, pJ, pW) | verdict |
|---|---|---|---|---|---|---|---|---|
| delay (cell_rise, cell_fall) | within 10 % | 36 | 0 | 160 | 0.914 | 1.001 | Q_N cell_rise[1][1] (input_net_transition 0.0186, total_output_net_capacitance 0.001): 0.1228, 0.1344 (ratio 0.9138) | PASS |
| transition (rise, fall) | within 10 % | 36 | 0 | 160 | 0.983 | 1.017 | Q_N fall_transition[7][4] (input_net_transition 2.5074, total_output_net_capacitance 0.0648): 0.2128, 0.2165 (ratio 0.9826) | PASS |
| setup (rise, fall constraint) | factor 1.5; +-20 ps where the kit's value is within +-40 ps | 8 | 1 | 24 | 0.977 | 1.096 | D setup_rising rise_constraint[4][1] (constrained_pin_transition 2.5074, related_pin_transition 0.0186): 0.564, 0.5146 (ratio 1.096) | PASS |
| hold (rise, fall constraint) | factor 1.5; +-20 ps where the kit's value is within +-40 ps | 8 | 1 | 24 | 0.743 | 1.055 | D hold_rising rise_constraint[1][1] (constrained_pin_transition 0.0186, related_pin_transition 0.0186): -0.04178, -0.05624 (ratio 0.743) | PASS |
| min_pulse_width (CLK) | factor 1.5; +-20 ps where the kit's value is within +-40 ps | 4 | 0 | 4 | 1.010 | 1.138 | CLK min_pulse_width fall_constraint[1] (constrained_pin_transition 0.0186): 0.1492, 0.1311 (ratio 1.138) | PASS |
| pin capacitance (CLK, D) | factor 1.5 | 14 | 0 | 0 | 0.646 | 1.475 | D fall_capacitance_range[2]: 0.001713, 0.002652 (ratio 0.6462) | FAIL (1 out) |
| internal power, outputs from CLK, per event: sum of our tables of the event against each kit table less 0.5*C*VDD^2 | factor 1.5; +-1 fJ where the kit's value is within +-2 fJ | 36 | 0 | 160 | 0.842 | 0.923 | Q internal_power(CLK) rise_power[4][7] (input_transition_time 0.3294, total_output_net_capacitance 0.3; ours Q rise_power + Q_N fall_power): 0.02564, 0.03045 (ratio 0.8418) | PASS |
| internal power, outputs: our tables of one event against each other (equal shares) | within 10 % of each other (factor 1.1) | 18 | 0 | 80 | 0.990 | 1.012 | Q internal_power(CLK) fall_power[4][4] / Q_N internal_power(CLK) rise_power[4][4] (input_transition_time 0.3294, total_output_net_capacitance 0.0648; ours' shares of the event Q fall, Q_N rise): 0.01335, 0.01319 (ratio 1.012) | PASS |
| internal power, CLK pin, by state | factor 1.5; +-1 fJ where the kit's value is within +-2 fJ | 24 | 6 | 32 | 0.512 | 1.203 | CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[1] (input_transition_time 0.0186): 0.02071, 0.04042 (ratio 0.5122) | FAIL (5 out) |
| internal power, D pin, by state (the kit's states at the active clock level) | factor 1.5; +-1 fJ where the kit's value is within +-2 fJ | 12 | 8 | 16 | 0.792 | 1.404 | D internal_power when Q&!Q_N (kit CLK) fall_power[4] (input_transition_time 0.3294): 0.002925, 0.00126 (ratio 2.322) | FAIL (8 out) |
| leakage, by state | factor 1.5 | 8 | 0 | 0 | 0.848 | 0.969 | leakage_power when !CLK&D&Q&!Q_N (kit !CLK&D&RESET_B&Q&!Q_N): 534.4, 630.5 (ratio 0.8476) | PASS |
| cell_leakage_power | factor 1.5 | 1 | 0 | 0 | 0.956 | 0.956 | cell_leakage_power: 542, 567 (ratio 0.9558) | PASS |

<!-- c13 ratio | CI subset | tt | delay (cell_rise, cell_fall) | 36 | 0.914 | 1.001 | PASS -->
<!-- c13 ratio | CI subset | tt | transition (rise, fall) | 36 | 0.983 | 1.017 | PASS -->
<!-- c13 ratio | CI subset | tt | setup (rise, fall constraint) | 8 | 0.977 | 1.096 | PASS -->
<!-- c13 ratio | CI subset | tt | hold (rise, fall constraint) | 8 | 0.743 | 1.055 | PASS -->
<!-- c13 ratio | CI subset | tt | min_pulse_width (CLK) | 4 | 1.010 | 1.138 | PASS -->
<!-- c13 ratio | CI subset | tt | pin capacitance (CLK, D) | 14 | 0.646 | 1.475 | FAIL (1 out) -->
<!-- c13 ratio | CI subset | tt | internal power, outputs from CLK, per event: sum of our tables of the event against each kit table less 0.5*C*VDD^2 | 36 | 0.842 | 0.923 | PASS -->
<!-- c13 ratio | CI subset | tt | internal power, outputs: our tables of one event against each other (equal shares) | 18 | 0.990 | 1.012 | PASS -->
<!-- c13 ratio | CI subset | tt | internal power, CLK pin, by state | 24 | 0.512 | 1.203 | FAIL (5 out) -->
<!-- c13 ratio | CI subset | tt | internal power, D pin, by state (the kit's states at the active clock level) | 12 | 0.792 | 1.404 | FAIL (8 out) -->
<!-- c13 ratio | CI subset | tt | leakage, by state | 8 | 0.848 | 0.969 | PASS -->
<!-- c13 ratio | CI subset | tt | cell_leakage_power | 1 | 0.956 | 0.956 | PASS -->

Verdict at tt: `C13 FAIL tt: 0 problem(s), 14 figure(s) out of limit`

Kit entries not compared at tt, by the project's stated convention (2; neither a pass nor a failure):

- D internal_power when (!CLK * RESET_B) fall_power: the kit's D energy with CLK low (the inactive clock phase); the project's Liberty files hold the D energies of the active clock phase only, as their header states
- D internal_power when (!CLK * RESET_B) rise_power: the kit's D energy with CLK low (the inactive clock phase); the project's Liberty files hold the D energies of the active clock phase only, as their header states

Entries with figures out of limit at tt (14 figures in all; each figure is listed after the table):

| entry | figures out | least ours/kit | greatest ours/kit |
|---|---|---|---|
| D fall_capacitance_range | 1 | 0.646 | 0.646 |
| CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power | 3 | 0.512 | 0.642 |
| CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power | 2 | 0.612 | 0.624 |
| D internal_power when !Q&Q_N (kit CLK) fall_power | 2 | 2.307 | 2.387 |
| D internal_power when Q&!Q_N (kit CLK) fall_power | 2 | 2.322 | 2.406 |
| D internal_power when !Q&Q_N (kit CLK) rise_power | 2 | 0.191 | 0.274 |
| D internal_power when Q&!Q_N (kit CLK) rise_power | 2 | 0.169 | 0.254 |

<details><summary>Each figure out of limit at tt (14)</summary>

```
D fall_capacitance_range[2] ours 0.00171331 kit 0.00265152 (ratio 0.6462; factor 1.5)
CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[1] (input_transition_time 0.0186) ours 0.020705 kit 0.0404243 (ratio 0.5122; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[4] (input_transition_time 0.3294) ours 0.0210949 kit 0.0390112 (ratio 0.5407; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[7] (input_transition_time 2.5074) ours 0.0302965 kit 0.0472151 (ratio 0.6417; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[1] (input_transition_time 0.0186) ours 0.0126803 kit 0.0207225 (ratio 0.6119; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[4] (input_transition_time 0.3294) ours 0.0129226 kit 0.0207112 (ratio 0.6239; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[1] (input_transition_time 0.0186) ours 0.00274788 kit 0.00115114 (ratio 2.387; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[4] (input_transition_time 0.3294) ours 0.0029066 kit 0.00125973 (ratio 2.307; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[1] (input_transition_time 0.0186) ours 0.00276923 kit 0.00115114 (ratio 2.406; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[4] (input_transition_time 0.3294) ours 0.00292542 kit 0.00125973 (ratio 2.322; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[1] (input_transition_time 0.0186) ours 0.000289809 kit 0.0015204 (ratio 0.1906; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[4] (input_transition_time 0.3294) ours 0.000438113 kit 0.00159749 (ratio 0.2743; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[1] (input_transition_time 0.0186) ours 0.000257394 kit 0.0015204 (ratio 0.1693; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[4] (input_transition_time 0.3294) ours 0.000405543 kit 0.00159749 (ratio 0.2539; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
```

</details>

### ss, CI subset

- kit power basis: output internal power grows by (0.995 .. 1.004) x 0.5*C*VDD^2 from the least to the greatest load (28 table rows)
- kit power basis: the kit's output tables of one event agree within 5.0 % (greatest ratio 1.05: Q internal_power(CLK) rise_power[4][7] and Q_N internal_power(CLK) fall_power[4][7] (input_transition_time 0.3294, total_output_net_capacitance 0.3)), less 0.5*C*VDD^2; 10 % at most

| entry kind | limit | points compared | of these under the floor | kit points not characterised (subset) | least ours/kit | greatest ours/kit | worst point: ours, kit (ns, pF, pJ, pW) | verdict |
|---|---|---|---|---|---|---|---|---|
| delay (cell_rise, cell_fall) | within 10 % | 36 | 0 | 160 | 0.923 | 0.997 | Q_N cell_rise[1][1] (input_net_transition 0.0186, total_output_net_capacitance 0.001): 0.1942, 0.2102 (ratio 0.9235) | PASS |
| transition (rise, fall) | within 10 % | 36 | 0 | 160 | 0.982 | 1.029 | Q_N fall_transition[7][1] (input_net_transition 2.5074, total_output_net_capacitance 0.001): 0.0605, 0.0588 (ratio 1.029) | PASS |
| setup (rise, fall constraint) | factor 1.5; +-20 ps where the kit's value is within +-40 ps | 8 | 1 | 24 | 0.975 | 1.096 | D setup_rising rise_constraint[1][1] (constrained_pin_transition 0.0186, related_pin_transition 0.0186): 0.2064, 0.1883 (ratio 1.096) | PASS |
| hold (rise, fall constraint) | factor 1.5; +-20 ps where the kit's value is within +-40 ps | 8 | 0 | 24 | 0.623 | 1.198 | D hold_rising fall_constraint[1][1] (constrained_pin_transition 0.0186, related_pin_transition 0.0186): -0.02895, -0.04646 (ratio 0.6231) | FAIL (1 out) |
| min_pulse_width (CLK) | factor 1.5; +-20 ps where the kit's value is within +-40 ps | 4 | 0 | 4 | 1.010 | 1.123 | CLK min_pulse_width fall_constraint[1] (constrained_pin_transition 0.0186): 0.2407, 0.2144 (ratio 1.123) | PASS |
| pin capacitance (CLK, D) | factor 1.5 | 14 | 0 | 0 | 0.643 | 1.506 | D fall_capacitance_range[2]: 0.001614, 0.002511 (ratio 0.6428) | FAIL (2 out) |
| internal power, outputs from CLK, per event: sum of our tables of the event against each kit table less 0.5*C*VDD^2 | factor 1.5; +-1 fJ where the kit's value is within +-2 fJ | 36 | 0 | 160 | 0.850 | 0.918 | Q internal_power(CLK) rise_power[1][4] (input_transition_time 0.0186, total_output_net_capacitance 0.0648; ours Q rise_power + Q_N fall_power): 0.02045, 0.02405 (ratio 0.8502) | PASS |
| internal power, outputs: our tables of one event against each other (equal shares) | within 10 % of each other (factor 1.1) | 18 | 0 | 80 | 0.996 | 1.005 | Q internal_power(CLK) fall_power[7][4] / Q_N internal_power(CLK) rise_power[7][4] (input_transition_time 2.5074, total_output_net_capacitance 0.0648; ours' shares of the event Q fall, Q_N rise): 0.01219, 0.01213 (ratio 1.005) | PASS |
| internal power, CLK pin, by state | factor 1.5; +-1 fJ where the kit's value is within +-2 fJ | 24 | 6 | 32 | 0.569 | 1.183 | CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[1] (input_transition_time 0.0186): 0.01009, 0.01774 (ratio 0.5689) | FAIL (4 out) |
| internal power, D pin, by state (the kit's states at the active clock level) | factor 1.5; +-1 fJ where the kit's value is within +-2 fJ | 12 | 8 | 16 | 0.592 | 1.637 | D internal_power when Q&!Q_N (kit CLK) fall_power[4] (input_transition_time 0.3294): 0.002284, 0.0009781 (ratio 2.336) | FAIL (12 out) |
| leakage, by state | factor 1.5 | 8 | 0 | 0 | 0.981 | 1.045 | leakage_power when !CLK&!D&Q&!Q_N (kit !CLK&!D&RESET_B&Q&!Q_N): 3320, 3177 (ratio 1.045) | PASS |
| cell_leakage_power | factor 1.5 | 1 | 0 | 0 | 1.101 | 1.101 | cell_leakage_power: 2900, 2634 (ratio 1.101) | PASS |

<!-- c13 ratio | CI subset | ss | delay (cell_rise, cell_fall) | 36 | 0.923 | 0.997 | PASS -->
<!-- c13 ratio | CI subset | ss | transition (rise, fall) | 36 | 0.982 | 1.029 | PASS -->
<!-- c13 ratio | CI subset | ss | setup (rise, fall constraint) | 8 | 0.975 | 1.096 | PASS -->
<!-- c13 ratio | CI subset | ss | hold (rise, fall constraint) | 8 | 0.623 | 1.198 | FAIL (1 out) -->
<!-- c13 ratio | CI subset | ss | min_pulse_width (CLK) | 4 | 1.010 | 1.123 | PASS -->
<!-- c13 ratio | CI subset | ss | pin capacitance (CLK, D) | 14 | 0.643 | 1.506 | FAIL (2 out) -->
<!-- c13 ratio | CI subset | ss | internal power, outputs from CLK, per event: sum of our tables of the event against each kit table less 0.5*C*VDD^2 | 36 | 0.850 | 0.918 | PASS -->
<!-- c13 ratio | CI subset | ss | internal power, outputs: our tables of one event against each other (equal shares) | 18 | 0.996 | 1.005 | PASS -->
<!-- c13 ratio | CI subset | ss | internal power, CLK pin, by state | 24 | 0.569 | 1.183 | FAIL (4 out) -->
<!-- c13 ratio | CI subset | ss | internal power, D pin, by state (the kit's states at the active clock level) | 12 | 0.592 | 1.637 | FAIL (12 out) -->
<!-- c13 ratio | CI subset | ss | leakage, by state | 8 | 0.981 | 1.045 | PASS -->
<!-- c13 ratio | CI subset | ss | cell_leakage_power | 1 | 1.101 | 1.101 | PASS -->

Verdict at ss: `C13 FAIL ss: 0 problem(s), 19 figure(s) out of limit`

Kit entries not compared at ss, by the project's stated convention (2; neither a pass nor a failure):

- D internal_power when (!CLK * RESET_B) fall_power: the kit's D energy with CLK low (the inactive clock phase); the project's Liberty files hold the D energies of the active clock phase only, as their header states
- D internal_power when (!CLK * RESET_B) rise_power: the kit's D energy with CLK low (the inactive clock phase); the project's Liberty files hold the D energies of the active clock phase only, as their header states

Entries with figures out of limit at ss (19 figures in all; each figure is listed after the table):

| entry | figures out | least ours/kit | greatest ours/kit |
|---|---|---|---|
| CLK fall_capacitance | 1 | 1.506 | 1.506 |
| D fall_capacitance_range | 1 | 0.643 | 0.643 |
| CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power | 1 | 0.600 | 0.600 |
| CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power | 3 | 0.569 | 0.641 |
| D internal_power when !Q&Q_N (kit CLK) fall_power | 3 | 1.591 | 2.250 |
| D internal_power when Q&!Q_N (kit CLK) fall_power | 3 | 1.637 | 2.336 |
| D internal_power when !Q&Q_N (kit CLK) rise_power | 3 | 0.231 | 0.606 |
| D internal_power when Q&!Q_N (kit CLK) rise_power | 3 | 0.215 | 0.592 |
| D hold_rising fall_constraint | 1 | 0.623 | 0.623 |

<details><summary>Each figure out of limit at ss (19)</summary>

```
CLK fall_capacitance ours 0.00354587 kit 0.00235507 (ratio 1.506; factor 1.5)
D fall_capacitance_range[2] ours 0.0016141 kit 0.00251104 (ratio 0.6428; factor 1.5)
CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[1] (input_transition_time 0.0186) ours 0.016487 kit 0.0274601 (ratio 0.6004; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[1] (input_transition_time 0.0186) ours 0.0100937 kit 0.0177424 (ratio 0.5689; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[4] (input_transition_time 0.3294) ours 0.00986706 kit 0.0172975 (ratio 0.5704; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[7] (input_transition_time 2.5074) ours 0.01292 kit 0.0201643 (ratio 0.6407; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[1] (input_transition_time 0.0186) ours 0.00224981 kit 0.00109032 (ratio 2.063; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[4] (input_transition_time 0.3294) ours 0.00220065 kit 0.000978072 (ratio 2.25; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[7] (input_transition_time 2.5074) ours 0.00333671 kit 0.00209754 (ratio 1.591; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[1] (input_transition_time 0.0186) ours 0.00231057 kit 0.00109032 (ratio 2.119; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[4] (input_transition_time 0.3294) ours 0.00228433 kit 0.000978072 (ratio 2.336; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[7] (input_transition_time 2.5074) ours 0.00343373 kit 0.00209754 (ratio 1.637; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[1] (input_transition_time 0.0186) ours 0.000361959 kit 0.00144847 (ratio 0.2499; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[4] (input_transition_time 0.3294) ours 0.000313287 kit 0.00135859 (ratio 0.2306; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[7] (input_transition_time 2.5074) ours 0.00150639 kit 0.00248426 (ratio 0.6064; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[1] (input_transition_time 0.0186) ours 0.000355833 kit 0.00144847 (ratio 0.2457; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[4] (input_transition_time 0.3294) ours 0.000292117 kit 0.00135859 (ratio 0.215; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[7] (input_transition_time 2.5074) ours 0.00147102 kit 0.00248426 (ratio 0.5921; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D hold_rising fall_constraint[1][1] (constrained_pin_transition 0.0186, related_pin_transition 0.0186) ours -0.0289465 kit -0.0464586 (ratio 0.6231; factor 1.5; +-20 ps where the kit's value is within +-40 ps)
```

</details>
<!-- c13 run end -->
