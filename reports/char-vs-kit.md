# Characteriser against the kit: sg13g2_dfrbp_1 (check C13)

Check C13 of the DITAP specification (§10): the project's characteriser, run on the kit's
sg13g2_dfrbp_1 (the kit's CDL netlist, RESET_B tied high), must reproduce the kit's
published Liberty files at tt and ss (the corners of §2) at the kit's own index points:
delay and transition within 10 %; setup, hold, min_pulse_width, pin capacitance, internal
power and leakage within a factor of 1.5, reported side by side with their ratios
(ours / kit).

This file is written by `make c13-report` from the results of `make e-c13`; do not edit it.

## The run

Written 2026-12-17 14:51 UTC from build/e/c13. The steps, as `make e-c13` ran them:

- characterisation, started 2026-12-17 14:22:48 UTC, ended 2026-12-17 14:46:14 UTC, exit 0:
  `tclsh char/char.tcl -cell sg13g2_dfrbp_1 -cfg char/check/c13/sg13g2_dfrbp_1.tcl -netlist $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl -kitdir $PDK_ROOT/ihp-sg13g2 -rundir build/e/c13/char -corners "tt ss" -jobs 2`
- Liberty file at tt, 2026-12-17 14:46:14 UTC:
  `tclsh char/liberty.tcl -corner tt -resdir build/e/c13/char -cells sg13g2_dfrbp_1 -cfg char/check/c13/sg13g2_dfrbp_1.tcl -lef $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef -kitdir $PDK_ROOT/ihp-sg13g2 -out build/e/c13/lib/c13_tt.lib`
- Liberty file at ss, 2026-12-17 14:47:19 UTC:
  `tclsh char/liberty.tcl -corner ss -resdir build/e/c13/char -cells sg13g2_dfrbp_1 -cfg char/check/c13/sg13g2_dfrbp_1.tcl -lef $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef -kitdir $PDK_ROOT/ihp-sg13g2 -out build/e/c13/lib/c13_ss.lib`
- comparison at tt, 2026-12-17 14:47:17 UTC:
  `tclsh char/check/c13/compare.tcl -cfg char/check/c13/sg13g2_dfrbp_1.tcl -md build/e/c13/tt.md build/e/c13/lib/c13_tt.lib $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib sg13g2_dfrbp_1 tt`
- comparison at ss, 2026-12-17 14:49:10 UTC:
  `tclsh char/check/c13/compare.tcl -cfg char/check/c13/sg13g2_dfrbp_1.tcl -md build/e/c13/ss.md build/e/c13/lib/c13_ss.lib $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib sg13g2_dfrbp_1 ss`

## Verdict

```
C13 FAIL: 2 of 2 corner(s) failed
  C13 FAIL tt: 0 problem(s), 262 figure(s) out of limit (listed below)
  C13 FAIL ss: 0 problem(s), 266 figure(s) out of limit (listed below)
```

## How the figures are compared

- Points: every index point of every compared table that the kit's file publishes; the
  project's tables use the kit's index values (an index that differs fails). A kit table
  written as a scalar holds at every index point of ours.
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
- Internal power of the output arcs: the kit's rise_power and fall_power of Q and Q_N grow
  by 0.5*C*VDD^2 per pF of the pin's own load (the comparer measures the slope from the
  least to the greatest load index in every table row and fails unless it is within 5 % of
  0.5*VDD^2; the measured range is in the "kit power basis" line of each corner below):
  the kit books half of the load's C*VDD^2 into each output transition. The project's
  Liberty files book internal energy without the load (supply energy less C_load*VDD^2 of
  the outputs that rise, as their header states; the timing tool adds 0.5*C*VDD^2 per
  output transition). The two are compared on the cell's own energy: the kit's value less
  0.5*C*VDD^2 (C the point's load index, VDD of the corner) against ours as written. On
  the other basis (ours + 0.5*C*VDD^2 against the kit's value) the load term would swamp
  the cell's energy at large loads and hide a factor of 2.
- States: the kit's "when" strings (which mix & and *) are read as conjunctions of
  literals; a state with RESET_B low is not compared. Each state of ours is compared with
  every kit state it does not contradict (the kit's D-pin state "CLK" with ours
  "CLK&Q&!Q_N" and "CLK&!Q&Q_N"; a state of ours that does not name CLK holds at either
  clock level and is compared with the kit's "CLK" and "(!CLK * RESET_B)" alike). A kit
  state with no state of ours, or the reverse, fails.
- An input pin's internal power without "when" is not compared, in either file: it
  summarises the states, which are compared. The kit's copies one state's table (CLK:
  the rise of "(D * RESET_B * Q * !Q_N)" and the fall of "(D * RESET_B * !Q * Q_N)"; D:
  "CLK"); the project's files leave it out (their header: OpenSTA would add it to the
  states and count the pin's energy twice).
- cell_leakage_power as each file defines it: the kit's is its own figure (its states
  include RESET_B low), ours the mean of our states.
- Not compared: the RESET_B pin, the arcs and internal power related to RESET_B (RESET_B
  is tied high), the states with RESET_B low, and the input pins' internal power without
  "when" (above).
- A kit entry of a compared kind that ours lacks, an entry of ours that the kit lacks, a
  missing point or a token that is not a number fails.

The netlist simulated is the kit's CDL (as C13 names it): it gives each device's W and L;
the kit's MOS model computes the diffusion areas from W when none are given (W x 0.34 um,
the values the kit's SPICE netlist sg13g2_stdcell.spice writes for this cell). Neither
netlist has wiring capacitance.
The project's measurement definitions (thresholds, data histories, energy windows,
constraint and pulse-width criteria) are stated in the header of the project's Liberty
file (build/e/c13/lib/c13_<corner>.lib).

## tt

Kit power basis: output internal power grows by (0.994 .. 1.007) x 0.5*C*VDD^2 from the least to the greatest load (28 table rows)

| entry kind | limit | points | of these under the floor | least ours/kit | greatest ours/kit | worst point: ours, kit (ns, pF, pJ, pW) | verdict |
|---|---|---|---|---|---|---|---|
| delay (cell_rise, cell_fall) | within 10 % | 196 | 0 | 0.906 | 1.001 | Q_N cell_rise[2][1] (input_net_transition 0.0966, total_output_net_capacitance 0.001): 0.156, 0.1722 (ratio 0.9058) | PASS |
| transition (rise, fall) | within 10 % | 196 | 0 | 0.971 | 1.017 | Q_N fall_transition[7][2] (input_net_transition 2.5074, total_output_net_capacitance 0.0234): 0.1046, 0.1077 (ratio 0.9712) | PASS |
| setup (rise, fall constraint) | factor 1.5; +-20 ps where the kit's value is within +-40 ps | 32 | 4 | 0.932 | 1.160 | D setup_rising rise_constraint[1][2] (constrained_pin_transition 0.0186, related_pin_transition 0.51636): 0.04659, 0.04018 (ratio 1.16) | PASS |
| hold (rise, fall constraint) | factor 1.5; +-20 ps where the kit's value is within +-40 ps | 32 | 4 | 0.743 | 1.095 | D hold_rising rise_constraint[1][1] (constrained_pin_transition 0.0186, related_pin_transition 0.0186): -0.04178, -0.05624 (ratio 0.743) | PASS |
| min_pulse_width (CLK) | factor 1.5; +-20 ps where the kit's value is within +-40 ps | 8 | 0 | 1.010 | 1.138 | CLK min_pulse_width fall_constraint[1] (constrained_pin_transition 0.0186): 0.1492, 0.1311 (ratio 1.138) | PASS |
| pin capacitance (CLK, D) | factor 1.5 | 14 | 0 | 0.646 | 1.475 | D fall_capacitance_range[2]: 0.001713, 0.002652 (ratio 0.6462) | FAIL (1 out) |
| internal power, outputs from CLK (kit less 0.5*C*VDD^2) | factor 1.5; +-1 fJ where the kit's value is within +-2 fJ | 196 | 0 | 0.418 | 0.462 | Q internal_power(CLK) rise_power[2][4] (input_transition_time 0.0966, total_output_net_capacitance 0.0648): 0.0125, 0.0299 (ratio 0.418) | FAIL (196 out) |
| internal power, CLK pin, by state | factor 1.5; +-1 fJ where the kit's value is within +-2 fJ | 56 | 14 | 0.512 | 1.208 | CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[1] (input_transition_time 0.0186): 0.02071, 0.04042 (ratio 0.5122) | FAIL (13 out) |
| internal power, D pin, by state | factor 1.5; +-1 fJ where the kit's value is within +-2 fJ | 56 | 20 | 0.019 | 1.689 | D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) rise_power[2] (input_transition_time 0.0966): 0.0002272, 0.01173 (ratio 0.01937) | FAIL (52 out) |
| leakage, by state | factor 1.5 | 8 | 0 | 0.876 | 0.951 | leakage_power when CLK&D&!Q&Q_N (kit CLK&D&RESET_B&!Q&Q_N): 528, 603.1 (ratio 0.8755) | PASS |
| cell_leakage_power | factor 1.5 | 1 | 0 | 0.966 | 0.966 | cell_leakage_power: 547.8, 567 (ratio 0.9661) | PASS |

Verdict at tt: `C13 FAIL tt: 0 problem(s), 262 figure(s) out of limit`

Entries with figures out of limit at tt (262 figures in all; each figure is listed after the table):

| entry | figures out | least ours/kit | greatest ours/kit |
|---|---|---|---|
| D fall_capacitance_range | 1 | 0.646 | 0.646 |
| CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power | 7 | 0.512 | 0.642 |
| CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power | 5 | 0.610 | 0.646 |
| CLK internal_power when !D&!Q&Q_N (kit (!D * RESET_B * !Q * Q_N)) rise_power | 1 | 0.662 | 0.662 |
| D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) fall_power | 7 | 0.313 | 0.510 |
| D internal_power when !Q&Q_N (kit CLK) fall_power | 6 | 1.677 | 2.558 |
| D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) fall_power | 7 | 0.315 | 0.514 |
| D internal_power when Q&!Q_N (kit CLK) fall_power | 6 | 1.689 | 2.573 |
| D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) rise_power | 7 | 0.022 | 0.252 |
| D internal_power when !Q&Q_N (kit CLK) rise_power | 6 | 0.178 | 0.626 |
| D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) rise_power | 7 | 0.019 | 0.248 |
| D internal_power when Q&!Q_N (kit CLK) rise_power | 6 | 0.160 | 0.609 |
| Q_N internal_power(CLK) fall_power | 49 | 0.423 | 0.460 |
| Q_N internal_power(CLK) rise_power | 49 | 0.419 | 0.457 |
| Q internal_power(CLK) fall_power | 49 | 0.421 | 0.462 |
| Q internal_power(CLK) rise_power | 49 | 0.418 | 0.458 |

<details><summary>Each figure out of limit at tt (262)</summary>

```
D fall_capacitance_range[2] ours 0.00171331 kit 0.00265152 (ratio 0.6462; factor 1.5)
CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[1] (input_transition_time 0.0186) ours 0.020705 kit 0.0404243 (ratio 0.5122; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[2] (input_transition_time 0.0966) ours 0.0204838 kit 0.0391551 (ratio 0.5231; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[3] (input_transition_time 0.174) ours 0.0206325 kit 0.0389641 (ratio 0.5295; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[4] (input_transition_time 0.3294) ours 0.0210947 kit 0.0390112 (ratio 0.5407; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[5] (input_transition_time 0.6408) ours 0.0222252 kit 0.0399031 (ratio 0.557; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[6] (input_transition_time 1.263) ours 0.02478 kit 0.0421391 (ratio 0.5881; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[7] (input_transition_time 2.5074) ours 0.0302965 kit 0.0472151 (ratio 0.6417; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[1] (input_transition_time 0.0186) ours 0.0126887 kit 0.0207225 (ratio 0.6123; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[2] (input_transition_time 0.0966) ours 0.0124311 kit 0.020366 (ratio 0.6104; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[3] (input_transition_time 0.174) ours 0.0125831 kit 0.0204305 (ratio 0.6159; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[4] (input_transition_time 0.3294) ours 0.0129227 kit 0.0207112 (ratio 0.6239; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[5] (input_transition_time 0.6408) ours 0.0139216 kit 0.021536 (ratio 0.6464; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when !D&!Q&Q_N (kit (!D * RESET_B * !Q * Q_N)) rise_power[2] (input_transition_time 0.0966) ours 0.00692483 kit 0.0104533 (ratio 0.6625; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) fall_power[1] (input_transition_time 0.0186) ours 0.00274788 kit 0.00878455 (ratio 0.3128; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) fall_power[2] (input_transition_time 0.0966) ours 0.00271567 kit 0.00867643 (ratio 0.313; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) fall_power[3] (input_transition_time 0.174) ours 0.00277256 kit 0.00867083 (ratio 0.3198; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) fall_power[4] (input_transition_time 0.3294) ours 0.00290659 kit 0.00877627 (ratio 0.3312; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) fall_power[5] (input_transition_time 0.6408) ours 0.00331973 kit 0.00915303 (ratio 0.3627; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) fall_power[6] (input_transition_time 1.263) ours 0.00424894 kit 0.010106 (ratio 0.4204; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) fall_power[7] (input_transition_time 2.5074) ours 0.00623114 kit 0.0122203 (ratio 0.5099; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[1] (input_transition_time 0.0186) ours 0.00274788 kit 0.00115114 (ratio 2.387; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[2] (input_transition_time 0.0966) ours 0.00271567 kit 0.00106159 (ratio 2.558; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[3] (input_transition_time 0.174) ours 0.00277256 kit 0.00111105 (ratio 2.495; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[4] (input_transition_time 0.3294) ours 0.00290659 kit 0.00125973 (ratio 2.307; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[5] (input_transition_time 0.6408) ours 0.00331973 kit 0.00163857 (ratio 2.026; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[6] (input_transition_time 1.263) ours 0.00424894 kit 0.00253395 (ratio 1.677; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) fall_power[1] (input_transition_time 0.0186) ours 0.00276923 kit 0.00878455 (ratio 0.3152; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) fall_power[2] (input_transition_time 0.0966) ours 0.00273112 kit 0.00867643 (ratio 0.3148; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) fall_power[3] (input_transition_time 0.174) ours 0.00281158 kit 0.00867083 (ratio 0.3243; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) fall_power[4] (input_transition_time 0.3294) ours 0.00292542 kit 0.00877627 (ratio 0.3333; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) fall_power[5] (input_transition_time 0.6408) ours 0.00334291 kit 0.00915303 (ratio 0.3652; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) fall_power[6] (input_transition_time 1.263) ours 0.0042798 kit 0.010106 (ratio 0.4235; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) fall_power[7] (input_transition_time 2.5074) ours 0.00627593 kit 0.0122203 (ratio 0.5136; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[1] (input_transition_time 0.0186) ours 0.00276923 kit 0.00115114 (ratio 2.406; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[2] (input_transition_time 0.0966) ours 0.00273112 kit 0.00106159 (ratio 2.573; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[3] (input_transition_time 0.174) ours 0.00281158 kit 0.00111105 (ratio 2.531; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[4] (input_transition_time 0.3294) ours 0.00292542 kit 0.00125973 (ratio 2.322; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[5] (input_transition_time 0.6408) ours 0.00334291 kit 0.00163857 (ratio 2.04; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[6] (input_transition_time 1.263) ours 0.0042798 kit 0.00253395 (ratio 1.689; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) rise_power[1] (input_transition_time 0.0186) ours 0.000289803 kit 0.0117986 (ratio 0.02456; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) rise_power[2] (input_transition_time 0.0966) ours 0.000253695 kit 0.0117252 (ratio 0.02164; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) rise_power[3] (input_transition_time 0.174) ours 0.0002826 kit 0.011764 (ratio 0.02402; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) rise_power[4] (input_transition_time 0.3294) ours 0.000438104 kit 0.0118294 (ratio 0.03704; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) rise_power[5] (input_transition_time 0.6408) ours 0.000831634 kit 0.0121138 (ratio 0.06865; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) rise_power[6] (input_transition_time 1.263) ours 0.00175482 kit 0.0129562 (ratio 0.1354; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) rise_power[7] (input_transition_time 2.5074) ours 0.0037605 kit 0.0149152 (ratio 0.2521; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[1] (input_transition_time 0.0186) ours 0.000289803 kit 0.0015204 (ratio 0.1906; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[2] (input_transition_time 0.0966) ours 0.000253695 kit 0.00142386 (ratio 0.1782; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[3] (input_transition_time 0.174) ours 0.0002826 kit 0.00146215 (ratio 0.1933; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[4] (input_transition_time 0.3294) ours 0.000438104 kit 0.00159749 (ratio 0.2742; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[5] (input_transition_time 0.6408) ours 0.000831634 kit 0.0019463 (ratio 0.4273; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[6] (input_transition_time 1.263) ours 0.00175482 kit 0.00280168 (ratio 0.6263; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) rise_power[1] (input_transition_time 0.0186) ours 0.000257388 kit 0.0117986 (ratio 0.02182; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) rise_power[2] (input_transition_time 0.0966) ours 0.000227164 kit 0.0117252 (ratio 0.01937; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) rise_power[3] (input_transition_time 0.174) ours 0.00025516 kit 0.011764 (ratio 0.02169; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) rise_power[4] (input_transition_time 0.3294) ours 0.000405534 kit 0.0118294 (ratio 0.03428; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) rise_power[5] (input_transition_time 0.6408) ours 0.000793235 kit 0.0121138 (ratio 0.06548; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) rise_power[6] (input_transition_time 1.263) ours 0.00170684 kit 0.0129562 (ratio 0.1317; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) rise_power[7] (input_transition_time 2.5074) ours 0.00369776 kit 0.0149152 (ratio 0.2479; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[1] (input_transition_time 0.0186) ours 0.000257388 kit 0.0015204 (ratio 0.1693; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[2] (input_transition_time 0.0966) ours 0.000227164 kit 0.00142386 (ratio 0.1595; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[3] (input_transition_time 0.174) ours 0.00025516 kit 0.00146215 (ratio 0.1745; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[4] (input_transition_time 0.3294) ours 0.000405534 kit 0.00159749 (ratio 0.2539; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[5] (input_transition_time 0.6408) ours 0.000793235 kit 0.0019463 (ratio 0.4076; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[6] (input_transition_time 1.263) ours 0.00170684 kit 0.00280168 (ratio 0.6092; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[1][1] (input_transition_time 0.0186, total_output_net_capacitance 0.001) ours 0.0125567 kit 0.0293715 (ratio 0.4275; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[1][2] (input_transition_time 0.0186, total_output_net_capacitance 0.0234) ours 0.0127949 kit 0.0300463 (ratio 0.4258; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[1][3] (input_transition_time 0.0186, total_output_net_capacitance 0.039) ours 0.0128321 kit 0.0300618 (ratio 0.4269; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[1][4] (input_transition_time 0.0186, total_output_net_capacitance 0.0648) ours 0.0128584 kit 0.0299992 (ratio 0.4286; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[1][5] (input_transition_time 0.0186, total_output_net_capacitance 0.108) ours 0.0128698 kit 0.029754 (ratio 0.4325; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[1][6] (input_transition_time 0.0186, total_output_net_capacitance 0.18) ours 0.0128701 kit 0.029153 (ratio 0.4415; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[1][7] (input_transition_time 0.0186, total_output_net_capacitance 0.3) ours 0.0128815 kit 0.028272 (ratio 0.4556; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[2][1] (input_transition_time 0.0966, total_output_net_capacitance 0.001) ours 0.0123325 kit 0.0289182 (ratio 0.4265; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[2][2] (input_transition_time 0.0966, total_output_net_capacitance 0.0234) ours 0.012553 kit 0.0296499 (ratio 0.4234; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[2][3] (input_transition_time 0.0966, total_output_net_capacitance 0.039) ours 0.0125954 kit 0.0297774 (ratio 0.423; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[2][4] (input_transition_time 0.0966, total_output_net_capacitance 0.0648) ours 0.0126255 kit 0.0296755 (ratio 0.4255; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[2][5] (input_transition_time 0.0966, total_output_net_capacitance 0.108) ours 0.0126271 kit 0.029333 (ratio 0.4305; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[2][6] (input_transition_time 0.0966, total_output_net_capacitance 0.18) ours 0.0126359 kit 0.02878 (ratio 0.4391; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[2][7] (input_transition_time 0.0966, total_output_net_capacitance 0.3) ours 0.0126473 kit 0.028004 (ratio 0.4516; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[3][1] (input_transition_time 0.174, total_output_net_capacitance 0.001) ours 0.0123898 kit 0.0289032 (ratio 0.4287; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[3][2] (input_transition_time 0.174, total_output_net_capacitance 0.0234) ours 0.0126121 kit 0.0295256 (ratio 0.4272; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[3][3] (input_transition_time 0.174, total_output_net_capacitance 0.039) ours 0.0126421 kit 0.0295936 (ratio 0.4272; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[3][4] (input_transition_time 0.174, total_output_net_capacitance 0.0648) ours 0.0126741 kit 0.0298451 (ratio 0.4247; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[3][5] (input_transition_time 0.174, total_output_net_capacitance 0.108) ours 0.0126741 kit 0.029369 (ratio 0.4315; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[3][6] (input_transition_time 0.174, total_output_net_capacitance 0.18) ours 0.0126858 kit 0.028868 (ratio 0.4394; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[3][7] (input_transition_time 0.174, total_output_net_capacitance 0.3) ours 0.0127026 kit 0.027939 (ratio 0.4547; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[4][1] (input_transition_time 0.3294, total_output_net_capacitance 0.001) ours 0.012502 kit 0.0291528 (ratio 0.4288; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[4][2] (input_transition_time 0.3294, total_output_net_capacitance 0.0234) ours 0.0127151 kit 0.0298294 (ratio 0.4263; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[4][3] (input_transition_time 0.3294, total_output_net_capacitance 0.039) ours 0.0127487 kit 0.0298642 (ratio 0.4269; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[4][4] (input_transition_time 0.3294, total_output_net_capacitance 0.0648) ours 0.0127869 kit 0.02964 (ratio 0.4314; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[4][5] (input_transition_time 0.3294, total_output_net_capacitance 0.108) ours 0.0127923 kit 0.02963 (ratio 0.4317; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[4][6] (input_transition_time 0.3294, total_output_net_capacitance 0.18) ours 0.0127997 kit 0.030085 (ratio 0.4255; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[4][7] (input_transition_time 0.3294, total_output_net_capacitance 0.3) ours 0.0128222 kit 0.028176 (ratio 0.4551; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[5][1] (input_transition_time 0.6408, total_output_net_capacitance 0.001) ours 0.0130188 kit 0.0300227 (ratio 0.4336; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[5][2] (input_transition_time 0.6408, total_output_net_capacitance 0.0234) ours 0.0131864 kit 0.0305448 (ratio 0.4317; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[5][3] (input_transition_time 0.6408, total_output_net_capacitance 0.039) ours 0.0132252 kit 0.0307136 (ratio 0.4306; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[5][4] (input_transition_time 0.6408, total_output_net_capacitance 0.0648) ours 0.0132628 kit 0.03081 (ratio 0.4305; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[5][5] (input_transition_time 0.6408, total_output_net_capacitance 0.108) ours 0.0132833 kit 0.030635 (ratio 0.4336; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[5][6] (input_transition_time 0.6408, total_output_net_capacitance 0.18) ours 0.0133059 kit 0.030013 (ratio 0.4433; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[5][7] (input_transition_time 0.6408, total_output_net_capacitance 0.3) ours 0.0133209 kit 0.031337 (ratio 0.4251; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[6][1] (input_transition_time 1.263, total_output_net_capacitance 0.001) ours 0.0142748 kit 0.0323314 (ratio 0.4415; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[6][2] (input_transition_time 1.263, total_output_net_capacitance 0.0234) ours 0.0144099 kit 0.0326984 (ratio 0.4407; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[6][3] (input_transition_time 1.263, total_output_net_capacitance 0.039) ours 0.014452 kit 0.0328291 (ratio 0.4402; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[6][4] (input_transition_time 1.263, total_output_net_capacitance 0.0648) ours 0.0144853 kit 0.0329159 (ratio 0.4401; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[6][5] (input_transition_time 1.263, total_output_net_capacitance 0.108) ours 0.0145064 kit 0.033122 (ratio 0.438; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[6][6] (input_transition_time 1.263, total_output_net_capacitance 0.18) ours 0.0145181 kit 0.033006 (ratio 0.4399; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[6][7] (input_transition_time 1.263, total_output_net_capacitance 0.3) ours 0.014543 kit 0.031623 (ratio 0.4599; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[7][1] (input_transition_time 2.5074, total_output_net_capacitance 0.001) ours 0.0171047 kit 0.0375568 (ratio 0.4554; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[7][2] (input_transition_time 2.5074, total_output_net_capacitance 0.0234) ours 0.0171564 kit 0.0377782 (ratio 0.4541; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[7][3] (input_transition_time 2.5074, total_output_net_capacitance 0.039) ours 0.0172073 kit 0.0378674 (ratio 0.4544; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[7][4] (input_transition_time 2.5074, total_output_net_capacitance 0.0648) ours 0.0172353 kit 0.0379157 (ratio 0.4546; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[7][5] (input_transition_time 2.5074, total_output_net_capacitance 0.108) ours 0.0172541 kit 0.037818 (ratio 0.4562; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[7][6] (input_transition_time 2.5074, total_output_net_capacitance 0.18) ours 0.0172696 kit 0.037874 (ratio 0.456; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[7][7] (input_transition_time 2.5074, total_output_net_capacitance 0.3) ours 0.0172905 kit 0.037954 (ratio 0.4556; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[1][1] (input_transition_time 0.0186, total_output_net_capacitance 0.001) ours 0.0128645 kit 0.0301026 (ratio 0.4274; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[1][2] (input_transition_time 0.0186, total_output_net_capacitance 0.0234) ours 0.0130113 kit 0.0308488 (ratio 0.4218; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[1][3] (input_transition_time 0.0186, total_output_net_capacitance 0.039) ours 0.0130398 kit 0.0309198 (ratio 0.4217; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[1][4] (input_transition_time 0.0186, total_output_net_capacitance 0.0648) ours 0.0130408 kit 0.0309692 (ratio 0.4211; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[1][5] (input_transition_time 0.0186, total_output_net_capacitance 0.108) ours 0.0131631 kit 0.030844 (ratio 0.4268; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[1][6] (input_transition_time 0.0186, total_output_net_capacitance 0.18) ours 0.0132071 kit 0.030582 (ratio 0.4319; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[1][7] (input_transition_time 0.0186, total_output_net_capacitance 0.3) ours 0.0132404 kit 0.030281 (ratio 0.4373; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[2][1] (input_transition_time 0.0966, total_output_net_capacitance 0.001) ours 0.0127082 kit 0.0297781 (ratio 0.4268; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[2][2] (input_transition_time 0.0966, total_output_net_capacitance 0.0234) ours 0.0128511 kit 0.0306118 (ratio 0.4198; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[2][3] (input_transition_time 0.0966, total_output_net_capacitance 0.039) ours 0.0128655 kit 0.0307162 (ratio 0.4189; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[2][4] (input_transition_time 0.0966, total_output_net_capacitance 0.0648) ours 0.0128719 kit 0.0307005 (ratio 0.4193; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[2][5] (input_transition_time 0.0966, total_output_net_capacitance 0.108) ours 0.0129949 kit 0.030618 (ratio 0.4244; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[2][6] (input_transition_time 0.0966, total_output_net_capacitance 0.18) ours 0.0130515 kit 0.030299 (ratio 0.4308; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[2][7] (input_transition_time 0.0966, total_output_net_capacitance 0.3) ours 0.0130825 kit 0.030242 (ratio 0.4326; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[3][1] (input_transition_time 0.174, total_output_net_capacitance 0.001) ours 0.0128135 kit 0.0298859 (ratio 0.4287; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[3][2] (input_transition_time 0.174, total_output_net_capacitance 0.0234) ours 0.0129524 kit 0.0306139 (ratio 0.4231; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[3][3] (input_transition_time 0.174, total_output_net_capacitance 0.039) ours 0.0129782 kit 0.0307502 (ratio 0.4221; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[3][4] (input_transition_time 0.174, total_output_net_capacitance 0.0648) ours 0.012966 kit 0.030779 (ratio 0.4213; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[3][5] (input_transition_time 0.174, total_output_net_capacitance 0.108) ours 0.0131065 kit 0.030632 (ratio 0.4279; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[3][6] (input_transition_time 0.174, total_output_net_capacitance 0.18) ours 0.01315 kit 0.030463 (ratio 0.4317; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[3][7] (input_transition_time 0.174, total_output_net_capacitance 0.3) ours 0.0131817 kit 0.030189 (ratio 0.4366; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[4][1] (input_transition_time 0.3294, total_output_net_capacitance 0.001) ours 0.013033 kit 0.0302276 (ratio 0.4312; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[4][2] (input_transition_time 0.3294, total_output_net_capacitance 0.0234) ours 0.013168 kit 0.0310055 (ratio 0.4247; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[4][3] (input_transition_time 0.3294, total_output_net_capacitance 0.039) ours 0.0131977 kit 0.031025 (ratio 0.4254; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[4][4] (input_transition_time 0.3294, total_output_net_capacitance 0.0648) ours 0.0131918 kit 0.0310146 (ratio 0.4253; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[4][5] (input_transition_time 0.3294, total_output_net_capacitance 0.108) ours 0.0133135 kit 0.031142 (ratio 0.4275; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[4][6] (input_transition_time 0.3294, total_output_net_capacitance 0.18) ours 0.0133587 kit 0.03078 (ratio 0.434; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[4][7] (input_transition_time 0.3294, total_output_net_capacitance 0.3) ours 0.0133931 kit 0.031327 (ratio 0.4275; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[5][1] (input_transition_time 0.6408, total_output_net_capacitance 0.001) ours 0.0135819 kit 0.0312315 (ratio 0.4349; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[5][2] (input_transition_time 0.6408, total_output_net_capacitance 0.0234) ours 0.0137386 kit 0.0319637 (ratio 0.4298; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[5][3] (input_transition_time 0.6408, total_output_net_capacitance 0.039) ours 0.0137579 kit 0.0320286 (ratio 0.4296; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[5][4] (input_transition_time 0.6408, total_output_net_capacitance 0.0648) ours 0.0137005 kit 0.0321455 (ratio 0.4262; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[5][5] (input_transition_time 0.6408, total_output_net_capacitance 0.108) ours 0.0138272 kit 0.032103 (ratio 0.4307; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[5][6] (input_transition_time 0.6408, total_output_net_capacitance 0.18) ours 0.013893 kit 0.031892 (ratio 0.4356; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[5][7] (input_transition_time 0.6408, total_output_net_capacitance 0.3) ours 0.0139433 kit 0.031428 (ratio 0.4437; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[6][1] (input_transition_time 1.263, total_output_net_capacitance 0.001) ours 0.0149112 kit 0.0336011 (ratio 0.4438; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[6][2] (input_transition_time 1.263, total_output_net_capacitance 0.0234) ours 0.0150239 kit 0.0342916 (ratio 0.4381; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[6][3] (input_transition_time 1.263, total_output_net_capacitance 0.039) ours 0.0150415 kit 0.0344427 (ratio 0.4367; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[6][4] (input_transition_time 1.263, total_output_net_capacitance 0.0648) ours 0.0150637 kit 0.0344854 (ratio 0.4368; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[6][5] (input_transition_time 1.263, total_output_net_capacitance 0.108) ours 0.015184 kit 0.034528 (ratio 0.4398; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[6][6] (input_transition_time 1.263, total_output_net_capacitance 0.18) ours 0.0151916 kit 0.034551 (ratio 0.4397; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[6][7] (input_transition_time 1.263, total_output_net_capacitance 0.3) ours 0.015231 kit 0.033995 (ratio 0.448; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[7][1] (input_transition_time 2.5074, total_output_net_capacitance 0.001) ours 0.0176829 kit 0.0387242 (ratio 0.4566; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[7][2] (input_transition_time 2.5074, total_output_net_capacitance 0.0234) ours 0.0177855 kit 0.0393929 (ratio 0.4515; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[7][3] (input_transition_time 2.5074, total_output_net_capacitance 0.039) ours 0.0177933 kit 0.039521 (ratio 0.4502; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[7][4] (input_transition_time 2.5074, total_output_net_capacitance 0.0648) ours 0.01779 kit 0.039511 (ratio 0.4503; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[7][5] (input_transition_time 2.5074, total_output_net_capacitance 0.108) ours 0.0179063 kit 0.039651 (ratio 0.4516; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[7][6] (input_transition_time 2.5074, total_output_net_capacitance 0.18) ours 0.0179657 kit 0.039631 (ratio 0.4533; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[7][7] (input_transition_time 2.5074, total_output_net_capacitance 0.3) ours 0.0180021 kit 0.039549 (ratio 0.4552; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[1][1] (input_transition_time 0.0186, total_output_net_capacitance 0.001) ours 0.0128645 kit 0.0300716 (ratio 0.4278; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[1][2] (input_transition_time 0.0186, total_output_net_capacitance 0.0234) ours 0.01314 kit 0.0307132 (ratio 0.4278; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[1][3] (input_transition_time 0.0186, total_output_net_capacitance 0.039) ours 0.013166 kit 0.0307146 (ratio 0.4287; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[1][4] (input_transition_time 0.0186, total_output_net_capacitance 0.0648) ours 0.0131814 kit 0.0306294 (ratio 0.4304; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[1][5] (input_transition_time 0.0186, total_output_net_capacitance 0.108) ours 0.0131985 kit 0.030319 (ratio 0.4353; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[1][6] (input_transition_time 0.0186, total_output_net_capacitance 0.18) ours 0.0132146 kit 0.02973 (ratio 0.4445; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[1][7] (input_transition_time 0.0186, total_output_net_capacitance 0.3) ours 0.0132233 kit 0.028809 (ratio 0.459; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[2][1] (input_transition_time 0.0966, total_output_net_capacitance 0.001) ours 0.0127082 kit 0.0297535 (ratio 0.4271; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[2][2] (input_transition_time 0.0966, total_output_net_capacitance 0.0234) ours 0.0129894 kit 0.0304939 (ratio 0.426; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[2][3] (input_transition_time 0.0966, total_output_net_capacitance 0.039) ours 0.0130014 kit 0.0308639 (ratio 0.4212; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[2][4] (input_transition_time 0.0966, total_output_net_capacitance 0.0648) ours 0.0130202 kit 0.0303985 (ratio 0.4283; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[2][5] (input_transition_time 0.0966, total_output_net_capacitance 0.108) ours 0.0130272 kit 0.030046 (ratio 0.4336; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[2][6] (input_transition_time 0.0966, total_output_net_capacitance 0.18) ours 0.0130505 kit 0.029488 (ratio 0.4426; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[2][7] (input_transition_time 0.0966, total_output_net_capacitance 0.3) ours 0.0130558 kit 0.028534 (ratio 0.4576; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[3][1] (input_transition_time 0.174, total_output_net_capacitance 0.001) ours 0.0128135 kit 0.0298993 (ratio 0.4286; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[3][2] (input_transition_time 0.174, total_output_net_capacitance 0.0234) ours 0.0130962 kit 0.0305132 (ratio 0.4292; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[3][3] (input_transition_time 0.174, total_output_net_capacitance 0.039) ours 0.0131334 kit 0.0305339 (ratio 0.4301; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[3][4] (input_transition_time 0.174, total_output_net_capacitance 0.0648) ours 0.0131444 kit 0.0306386 (ratio 0.429; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[3][5] (input_transition_time 0.174, total_output_net_capacitance 0.108) ours 0.013149 kit 0.030191 (ratio 0.4355; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[3][6] (input_transition_time 0.174, total_output_net_capacitance 0.18) ours 0.0131655 kit 0.029512 (ratio 0.4461; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[3][7] (input_transition_time 0.174, total_output_net_capacitance 0.3) ours 0.0131886 kit 0.028978 (ratio 0.4551; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[4][1] (input_transition_time 0.3294, total_output_net_capacitance 0.001) ours 0.013033 kit 0.03022 (ratio 0.4313; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[4][2] (input_transition_time 0.3294, total_output_net_capacitance 0.0234) ours 0.0133085 kit 0.0309365 (ratio 0.4302; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[4][3] (input_transition_time 0.3294, total_output_net_capacitance 0.039) ours 0.0133351 kit 0.0309862 (ratio 0.4304; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[4][4] (input_transition_time 0.3294, total_output_net_capacitance 0.0648) ours 0.0133519 kit 0.0307395 (ratio 0.4344; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[4][5] (input_transition_time 0.3294, total_output_net_capacitance 0.108) ours 0.0133627 kit 0.030632 (ratio 0.4362; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[4][6] (input_transition_time 0.3294, total_output_net_capacitance 0.18) ours 0.0133821 kit 0.030879 (ratio 0.4334; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[4][7] (input_transition_time 0.3294, total_output_net_capacitance 0.3) ours 0.013391 kit 0.029011 (ratio 0.4616; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[5][1] (input_transition_time 0.6408, total_output_net_capacitance 0.001) ours 0.0135819 kit 0.0312121 (ratio 0.4351; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[5][2] (input_transition_time 0.6408, total_output_net_capacitance 0.0234) ours 0.01386 kit 0.0318617 (ratio 0.435; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[5][3] (input_transition_time 0.6408, total_output_net_capacitance 0.039) ours 0.0138991 kit 0.0320231 (ratio 0.434; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[5][4] (input_transition_time 0.6408, total_output_net_capacitance 0.0648) ours 0.0139124 kit 0.0320529 (ratio 0.434; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[5][5] (input_transition_time 0.6408, total_output_net_capacitance 0.108) ours 0.0139092 kit 0.031986 (ratio 0.4349; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[5][6] (input_transition_time 0.6408, total_output_net_capacitance 0.18) ours 0.0139282 kit 0.031007 (ratio 0.4492; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[5][7] (input_transition_time 0.6408, total_output_net_capacitance 0.3) ours 0.0139501 kit 0.032612 (ratio 0.4278; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[6][1] (input_transition_time 1.263, total_output_net_capacitance 0.001) ours 0.0149112 kit 0.0336095 (ratio 0.4437; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[6][2] (input_transition_time 1.263, total_output_net_capacitance 0.0234) ours 0.0151904 kit 0.0341793 (ratio 0.4444; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[6][3] (input_transition_time 1.263, total_output_net_capacitance 0.039) ours 0.015207 kit 0.0342486 (ratio 0.444; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[6][4] (input_transition_time 1.263, total_output_net_capacitance 0.0648) ours 0.0152245 kit 0.0344139 (ratio 0.4424; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[6][5] (input_transition_time 1.263, total_output_net_capacitance 0.108) ours 0.0152368 kit 0.034476 (ratio 0.442; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[6][6] (input_transition_time 1.263, total_output_net_capacitance 0.18) ours 0.0152491 kit 0.034459 (ratio 0.4425; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[6][7] (input_transition_time 1.263, total_output_net_capacitance 0.3) ours 0.0152578 kit 0.033493 (ratio 0.4556; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[7][1] (input_transition_time 2.5074, total_output_net_capacitance 0.001) ours 0.0176829 kit 0.0387066 (ratio 0.4568; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[7][2] (input_transition_time 2.5074, total_output_net_capacitance 0.0234) ours 0.0179547 kit 0.0392605 (ratio 0.4573; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[7][3] (input_transition_time 2.5074, total_output_net_capacitance 0.039) ours 0.017972 kit 0.0393102 (ratio 0.4572; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[7][4] (input_transition_time 2.5074, total_output_net_capacitance 0.0648) ours 0.0179845 kit 0.0393765 (ratio 0.4567; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[7][5] (input_transition_time 2.5074, total_output_net_capacitance 0.108) ours 0.0179971 kit 0.039108 (ratio 0.4602; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[7][6] (input_transition_time 2.5074, total_output_net_capacitance 0.18) ours 0.0180098 kit 0.039363 (ratio 0.4575; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[7][7] (input_transition_time 2.5074, total_output_net_capacitance 0.3) ours 0.0180193 kit 0.039344 (ratio 0.458; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[1][1] (input_transition_time 0.0186, total_output_net_capacitance 0.001) ours 0.0125567 kit 0.0293465 (ratio 0.4279; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[1][2] (input_transition_time 0.0186, total_output_net_capacitance 0.0234) ours 0.0127499 kit 0.0301084 (ratio 0.4235; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[1][3] (input_transition_time 0.0186, total_output_net_capacitance 0.039) ours 0.0127576 kit 0.0302032 (ratio 0.4224; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[1][4] (input_transition_time 0.0186, total_output_net_capacitance 0.0648) ours 0.0127278 kit 0.0302274 (ratio 0.4211; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[1][5] (input_transition_time 0.0186, total_output_net_capacitance 0.108) ours 0.0128189 kit 0.030147 (ratio 0.4252; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[1][6] (input_transition_time 0.0186, total_output_net_capacitance 0.18) ours 0.0128629 kit 0.029952 (ratio 0.4295; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[1][7] (input_transition_time 0.0186, total_output_net_capacitance 0.3) ours 0.0128827 kit 0.02967 (ratio 0.4342; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[2][1] (input_transition_time 0.0966, total_output_net_capacitance 0.001) ours 0.0123325 kit 0.028919 (ratio 0.4264; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[2][2] (input_transition_time 0.0966, total_output_net_capacitance 0.0234) ours 0.0125175 kit 0.0297053 (ratio 0.4214; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[2][3] (input_transition_time 0.0966, total_output_net_capacitance 0.039) ours 0.0125222 kit 0.0297915 (ratio 0.4203; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[2][4] (input_transition_time 0.0966, total_output_net_capacitance 0.0648) ours 0.0125001 kit 0.0299019 (ratio 0.418; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[2][5] (input_transition_time 0.0966, total_output_net_capacitance 0.108) ours 0.0125876 kit 0.029807 (ratio 0.4223; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[2][6] (input_transition_time 0.0966, total_output_net_capacitance 0.18) ours 0.0126221 kit 0.029704 (ratio 0.4249; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[2][7] (input_transition_time 0.0966, total_output_net_capacitance 0.3) ours 0.0126465 kit 0.029327 (ratio 0.4312; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[3][1] (input_transition_time 0.174, total_output_net_capacitance 0.001) ours 0.0123898 kit 0.0288795 (ratio 0.429; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[3][2] (input_transition_time 0.174, total_output_net_capacitance 0.0234) ours 0.0125637 kit 0.0295994 (ratio 0.4245; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[3][3] (input_transition_time 0.174, total_output_net_capacitance 0.039) ours 0.0125703 kit 0.0297593 (ratio 0.4224; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[3][4] (input_transition_time 0.174, total_output_net_capacitance 0.0648) ours 0.0125432 kit 0.0298653 (ratio 0.42; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[3][5] (input_transition_time 0.174, total_output_net_capacitance 0.108) ours 0.012639 kit 0.029807 (ratio 0.424; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[3][6] (input_transition_time 0.174, total_output_net_capacitance 0.18) ours 0.0126783 kit 0.029814 (ratio 0.4252; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[3][7] (input_transition_time 0.174, total_output_net_capacitance 0.3) ours 0.0127037 kit 0.029308 (ratio 0.4335; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[4][1] (input_transition_time 0.3294, total_output_net_capacitance 0.001) ours 0.012502 kit 0.0291399 (ratio 0.429; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[4][2] (input_transition_time 0.3294, total_output_net_capacitance 0.0234) ours 0.0126933 kit 0.0298192 (ratio 0.4257; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[4][3] (input_transition_time 0.3294, total_output_net_capacitance 0.039) ours 0.012701 kit 0.0299108 (ratio 0.4246; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[4][4] (input_transition_time 0.3294, total_output_net_capacitance 0.0648) ours 0.012684 kit 0.0299179 (ratio 0.424; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[4][5] (input_transition_time 0.3294, total_output_net_capacitance 0.108) ours 0.0127707 kit 0.030046 (ratio 0.425; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[4][6] (input_transition_time 0.3294, total_output_net_capacitance 0.18) ours 0.0128101 kit 0.029628 (ratio 0.4324; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[4][7] (input_transition_time 0.3294, total_output_net_capacitance 0.3) ours 0.0128284 kit 0.030453 (ratio 0.4213; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[5][1] (input_transition_time 0.6408, total_output_net_capacitance 0.001) ours 0.0130188 kit 0.0299723 (ratio 0.4344; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[5][2] (input_transition_time 0.6408, total_output_net_capacitance 0.0234) ours 0.0132126 kit 0.0306222 (ratio 0.4315; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[5][3] (input_transition_time 0.6408, total_output_net_capacitance 0.039) ours 0.013198 kit 0.0307213 (ratio 0.4296; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[5][4] (input_transition_time 0.6408, total_output_net_capacitance 0.0648) ours 0.0131417 kit 0.0308722 (ratio 0.4257; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[5][5] (input_transition_time 0.6408, total_output_net_capacitance 0.108) ours 0.0132625 kit 0.030704 (ratio 0.4319; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[5][6] (input_transition_time 0.6408, total_output_net_capacitance 0.18) ours 0.0133114 kit 0.030758 (ratio 0.4328; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[5][7] (input_transition_time 0.6408, total_output_net_capacitance 0.3) ours 0.0133439 kit 0.030091 (ratio 0.4435; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[6][1] (input_transition_time 1.263, total_output_net_capacitance 0.001) ours 0.0142748 kit 0.0322932 (ratio 0.442; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[6][2] (input_transition_time 1.263, total_output_net_capacitance 0.0234) ours 0.0144568 kit 0.0327642 (ratio 0.4412; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[6][3] (input_transition_time 1.263, total_output_net_capacitance 0.039) ours 0.0144572 kit 0.0329563 (ratio 0.4387; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[6][4] (input_transition_time 1.263, total_output_net_capacitance 0.0648) ours 0.0144815 kit 0.03302 (ratio 0.4386; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[6][5] (input_transition_time 1.263, total_output_net_capacitance 0.108) ours 0.0145612 kit 0.033115 (ratio 0.4397; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[6][6] (input_transition_time 1.263, total_output_net_capacitance 0.18) ours 0.0145555 kit 0.033133 (ratio 0.4393; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[6][7] (input_transition_time 1.263, total_output_net_capacitance 0.3) ours 0.0145892 kit 0.032714 (ratio 0.446; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[7][1] (input_transition_time 2.5074, total_output_net_capacitance 0.001) ours 0.0171047 kit 0.0375366 (ratio 0.4557; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[7][2] (input_transition_time 2.5074, total_output_net_capacitance 0.0234) ours 0.0172731 kit 0.0378168 (ratio 0.4568; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[7][3] (input_transition_time 2.5074, total_output_net_capacitance 0.039) ours 0.0172838 kit 0.037993 (ratio 0.4549; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[7][4] (input_transition_time 2.5074, total_output_net_capacitance 0.0648) ours 0.0172602 kit 0.0380322 (ratio 0.4538; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[7][5] (input_transition_time 2.5074, total_output_net_capacitance 0.108) ours 0.01735 kit 0.038201 (ratio 0.4542; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[7][6] (input_transition_time 2.5074, total_output_net_capacitance 0.18) ours 0.0173993 kit 0.038233 (ratio 0.4551; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[7][7] (input_transition_time 2.5074, total_output_net_capacitance 0.3) ours 0.0174202 kit 0.038001 (ratio 0.4584; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
```

</details>

## ss

Kit power basis: output internal power grows by (0.995 .. 1.004) x 0.5*C*VDD^2 from the least to the greatest load (28 table rows)

| entry kind | limit | points | of these under the floor | least ours/kit | greatest ours/kit | worst point: ours, kit (ns, pF, pJ, pW) | verdict |
|---|---|---|---|---|---|---|---|
| delay (cell_rise, cell_fall) | within 10 % | 196 | 0 | 0.901 | 0.997 | Q_N cell_rise[2][1] (input_net_transition 0.0966, total_output_net_capacitance 0.001): 0.2291, 0.2541 (ratio 0.9015) | PASS |
| transition (rise, fall) | within 10 % | 196 | 0 | 0.978 | 1.029 | Q_N fall_transition[7][1] (input_net_transition 2.5074, total_output_net_capacitance 0.001): 0.0605, 0.0588 (ratio 1.029) | PASS |
| setup (rise, fall constraint) | factor 1.5; +-20 ps where the kit's value is within +-40 ps | 32 | 3 | 0.895 | 1.157 | D setup_rising fall_constraint[1][2] (constrained_pin_transition 0.0186, related_pin_transition 0.51636): 0.02789, 0.01023 (ratio 2.726) | PASS |
| hold (rise, fall constraint) | factor 1.5; +-20 ps where the kit's value is within +-40 ps | 32 | 3 | 0.623 | 1.740 | D hold_rising fall_constraint[3][4] (constrained_pin_transition 1.263, related_pin_transition 2.5074): -0.09607, -0.05521 (ratio 1.74) | FAIL (2 out) |
| min_pulse_width (CLK) | factor 1.5; +-20 ps where the kit's value is within +-40 ps | 8 | 0 | 1.010 | 1.123 | CLK min_pulse_width fall_constraint[1] (constrained_pin_transition 0.0186): 0.2407, 0.2144 (ratio 1.123) | PASS |
| pin capacitance (CLK, D) | factor 1.5 | 14 | 0 | 0.643 | 1.504 | D fall_capacitance_range[2]: 0.001614, 0.002511 (ratio 0.6428) | FAIL (2 out) |
| internal power, outputs from CLK (kit less 0.5*C*VDD^2) | factor 1.5; +-1 fJ where the kit's value is within +-2 fJ | 196 | 0 | 0.419 | 0.459 | Q internal_power(CLK) rise_power[3][4] (input_transition_time 0.174, total_output_net_capacitance 0.0648): 0.009981, 0.02382 (ratio 0.419) | FAIL (196 out) |
| internal power, CLK pin, by state | factor 1.5; +-1 fJ where the kit's value is within +-2 fJ | 56 | 14 | 0.565 | 1.184 | CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[3] (input_transition_time 0.174): 0.009753, 0.01725 (ratio 0.5653) | FAIL (10 out) |
| internal power, D pin, by state | factor 1.5; +-1 fJ where the kit's value is within +-2 fJ | 56 | 24 | 0.026 | 1.637 | D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) rise_power[2] (input_transition_time 0.0966): 0.0002439, 0.00943 (ratio 0.02587) | FAIL (56 out) |
| leakage, by state | factor 1.5 | 8 | 0 | 0.981 | 1.045 | leakage_power when !CLK&!D&Q&!Q_N (kit !CLK&!D&RESET_B&Q&!Q_N): 3320, 3177 (ratio 1.045) | PASS |
| cell_leakage_power | factor 1.5 | 1 | 0 | 1.101 | 1.101 | cell_leakage_power: 2900, 2634 (ratio 1.101) | PASS |

Verdict at ss: `C13 FAIL ss: 0 problem(s), 266 figure(s) out of limit`

Entries with figures out of limit at ss (266 figures in all; each figure is listed after the table):

| entry | figures out | least ours/kit | greatest ours/kit |
|---|---|---|---|
| CLK fall_capacitance | 1 | 1.504 | 1.504 |
| D fall_capacitance_range | 1 | 0.643 | 0.643 |
| CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power | 1 | 0.600 | 0.600 |
| CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power | 7 | 0.565 | 0.641 |
| CLK internal_power when !D&!Q&Q_N (kit (!D * RESET_B * !Q * Q_N)) rise_power | 2 | 0.656 | 0.665 |
| D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) fall_power | 7 | 0.300 | 0.414 |
| D internal_power when !Q&Q_N (kit CLK) fall_power | 7 | 1.591 | 2.259 |
| D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) fall_power | 7 | 0.310 | 0.426 |
| D internal_power when Q&!Q_N (kit CLK) fall_power | 7 | 1.637 | 2.336 |
| D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) rise_power | 7 | 0.028 | 0.145 |
| D internal_power when !Q&Q_N (kit CLK) rise_power | 7 | 0.198 | 0.606 |
| D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) rise_power | 7 | 0.026 | 0.141 |
| D internal_power when Q&!Q_N (kit CLK) rise_power | 7 | 0.182 | 0.592 |
| Q_N internal_power(CLK) fall_power | 49 | 0.424 | 0.456 |
| Q_N internal_power(CLK) rise_power | 49 | 0.420 | 0.446 |
| Q internal_power(CLK) fall_power | 49 | 0.423 | 0.459 |
| Q internal_power(CLK) rise_power | 49 | 0.419 | 0.445 |
| D hold_rising fall_constraint | 2 | 0.623 | 1.740 |

<details><summary>Each figure out of limit at ss (266)</summary>

```
CLK fall_capacitance ours 0.00354131 kit 0.00235507 (ratio 1.504; factor 1.5)
D fall_capacitance_range[2] ours 0.0016141 kit 0.00251104 (ratio 0.6428; factor 1.5)
CLK internal_power when !D&Q&!Q_N (kit (!D * RESET_B * Q * !Q_N)) fall_power[1] (input_transition_time 0.0186) ours 0.0164871 kit 0.0274601 (ratio 0.6004; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[1] (input_transition_time 0.0186) ours 0.010098 kit 0.0177424 (ratio 0.5691; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[2] (input_transition_time 0.0966) ours 0.00985326 kit 0.0174025 (ratio 0.5662; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[3] (input_transition_time 0.174) ours 0.0097531 kit 0.0172539 (ratio 0.5653; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[4] (input_transition_time 0.3294) ours 0.00986706 kit 0.0172975 (ratio 0.5704; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[5] (input_transition_time 0.6408) ours 0.0101234 kit 0.0176144 (ratio 0.5747; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[6] (input_transition_time 1.263) ours 0.010932 kit 0.0182936 (ratio 0.5976; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when D&Q&!Q_N (kit (D * RESET_B * Q * !Q_N)) fall_power[7] (input_transition_time 2.5074) ours 0.01292 kit 0.0201643 (ratio 0.6407; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when !D&!Q&Q_N (kit (!D * RESET_B * !Q * Q_N)) rise_power[2] (input_transition_time 0.0966) ours 0.0055891 kit 0.00840483 (ratio 0.665; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
CLK internal_power when !D&!Q&Q_N (kit (!D * RESET_B * !Q * Q_N)) rise_power[3] (input_transition_time 0.174) ours 0.00549027 kit 0.00836712 (ratio 0.6562; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) fall_power[1] (input_transition_time 0.0186) ours 0.00224981 kit 0.00711368 (ratio 0.3163; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) fall_power[2] (input_transition_time 0.0966) ours 0.0021182 kit 0.00705657 (ratio 0.3002; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) fall_power[3] (input_transition_time 0.174) ours 0.00216054 kit 0.0069831 (ratio 0.3094; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) fall_power[4] (input_transition_time 0.3294) ours 0.00220065 kit 0.00696502 (ratio 0.316; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) fall_power[5] (input_transition_time 0.6408) ours 0.00231865 kit 0.00703481 (ratio 0.3296; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) fall_power[6] (input_transition_time 1.263) ours 0.00262826 kit 0.00730702 (ratio 0.3597; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) fall_power[7] (input_transition_time 2.5074) ours 0.00333671 kit 0.00806128 (ratio 0.4139; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[1] (input_transition_time 0.0186) ours 0.00224981 kit 0.00109032 (ratio 2.063; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[2] (input_transition_time 0.0966) ours 0.0021182 kit 0.000965278 (ratio 2.194; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[3] (input_transition_time 0.174) ours 0.00216054 kit 0.00095629 (ratio 2.259; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[4] (input_transition_time 0.3294) ours 0.00220065 kit 0.000978072 (ratio 2.25; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[5] (input_transition_time 0.6408) ours 0.00231865 kit 0.00114266 (ratio 2.029; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[6] (input_transition_time 1.263) ours 0.00262826 kit 0.0014161 (ratio 1.856; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) fall_power[7] (input_transition_time 2.5074) ours 0.00333671 kit 0.00209754 (ratio 1.591; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) fall_power[1] (input_transition_time 0.0186) ours 0.00231057 kit 0.00711368 (ratio 0.3248; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) fall_power[2] (input_transition_time 0.0966) ours 0.00218717 kit 0.00705657 (ratio 0.3099; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) fall_power[3] (input_transition_time 0.174) ours 0.00221734 kit 0.0069831 (ratio 0.3175; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) fall_power[4] (input_transition_time 0.3294) ours 0.00228433 kit 0.00696502 (ratio 0.328; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) fall_power[5] (input_transition_time 0.6408) ours 0.00239243 kit 0.00703481 (ratio 0.3401; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) fall_power[6] (input_transition_time 1.263) ours 0.00271207 kit 0.00730702 (ratio 0.3712; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) fall_power[7] (input_transition_time 2.5074) ours 0.00343373 kit 0.00806128 (ratio 0.426; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[1] (input_transition_time 0.0186) ours 0.00231057 kit 0.00109032 (ratio 2.119; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[2] (input_transition_time 0.0966) ours 0.00218717 kit 0.000965278 (ratio 2.266; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[3] (input_transition_time 0.174) ours 0.00221734 kit 0.00095629 (ratio 2.319; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[4] (input_transition_time 0.3294) ours 0.00228433 kit 0.000978072 (ratio 2.336; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[5] (input_transition_time 0.6408) ours 0.00239243 kit 0.00114266 (ratio 2.094; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[6] (input_transition_time 1.263) ours 0.00271207 kit 0.0014161 (ratio 1.915; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) fall_power[7] (input_transition_time 2.5074) ours 0.00343373 kit 0.00209754 (ratio 1.637; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) rise_power[1] (input_transition_time 0.0186) ours 0.00036196 kit 0.00949274 (ratio 0.03813; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) rise_power[2] (input_transition_time 0.0966) ours 0.000264991 kit 0.0094299 (ratio 0.0281; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) rise_power[3] (input_transition_time 0.174) ours 0.000290963 kit 0.00937465 (ratio 0.03104; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) rise_power[4] (input_transition_time 0.3294) ours 0.000313288 kit 0.00937308 (ratio 0.03342; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) rise_power[5] (input_transition_time 0.6408) ours 0.000448579 kit 0.00942806 (ratio 0.04758; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) rise_power[6] (input_transition_time 1.263) ours 0.000768872 kit 0.0097024 (ratio 0.07925; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit (!CLK * RESET_B)) rise_power[7] (input_transition_time 2.5074) ours 0.00150639 kit 0.0104112 (ratio 0.1447; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[1] (input_transition_time 0.0186) ours 0.00036196 kit 0.00144847 (ratio 0.2499; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[2] (input_transition_time 0.0966) ours 0.000264991 kit 0.00133758 (ratio 0.1981; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[3] (input_transition_time 0.174) ours 0.000290963 kit 0.00132153 (ratio 0.2202; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[4] (input_transition_time 0.3294) ours 0.000313288 kit 0.00135859 (ratio 0.2306; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[5] (input_transition_time 0.6408) ours 0.000448579 kit 0.00147513 (ratio 0.3041; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[6] (input_transition_time 1.263) ours 0.000768872 kit 0.00178164 (ratio 0.4316; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when !Q&Q_N (kit CLK) rise_power[7] (input_transition_time 2.5074) ours 0.00150639 kit 0.00248426 (ratio 0.6064; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) rise_power[1] (input_transition_time 0.0186) ours 0.000355833 kit 0.00949274 (ratio 0.03748; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) rise_power[2] (input_transition_time 0.0966) ours 0.000243947 kit 0.0094299 (ratio 0.02587; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) rise_power[3] (input_transition_time 0.174) ours 0.000270382 kit 0.00937465 (ratio 0.02884; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) rise_power[4] (input_transition_time 0.3294) ours 0.000292118 kit 0.00937308 (ratio 0.03117; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) rise_power[5] (input_transition_time 0.6408) ours 0.000423473 kit 0.00942806 (ratio 0.04492; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) rise_power[6] (input_transition_time 1.263) ours 0.000738736 kit 0.0097024 (ratio 0.07614; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit (!CLK * RESET_B)) rise_power[7] (input_transition_time 2.5074) ours 0.00147102 kit 0.0104112 (ratio 0.1413; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[1] (input_transition_time 0.0186) ours 0.000355833 kit 0.00144847 (ratio 0.2457; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[2] (input_transition_time 0.0966) ours 0.000243947 kit 0.00133758 (ratio 0.1824; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[3] (input_transition_time 0.174) ours 0.000270382 kit 0.00132153 (ratio 0.2046; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[4] (input_transition_time 0.3294) ours 0.000292118 kit 0.00135859 (ratio 0.215; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[5] (input_transition_time 0.6408) ours 0.000423473 kit 0.00147513 (ratio 0.2871; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[6] (input_transition_time 1.263) ours 0.000738736 kit 0.00178164 (ratio 0.4146; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D internal_power when Q&!Q_N (kit CLK) rise_power[7] (input_transition_time 2.5074) ours 0.00147102 kit 0.00248426 (ratio 0.5921; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[1][1] (input_transition_time 0.0186, total_output_net_capacitance 0.001) ours 0.0100011 kit 0.0233255 (ratio 0.4288; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[1][2] (input_transition_time 0.0186, total_output_net_capacitance 0.0234) ours 0.0101894 kit 0.0238817 (ratio 0.4267; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[1][3] (input_transition_time 0.0186, total_output_net_capacitance 0.039) ours 0.0102198 kit 0.0239046 (ratio 0.4275; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[1][4] (input_transition_time 0.0186, total_output_net_capacitance 0.0648) ours 0.0102442 kit 0.0238825 (ratio 0.4289; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[1][5] (input_transition_time 0.0186, total_output_net_capacitance 0.108) ours 0.0102459 kit 0.0236279 (ratio 0.4336; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[1][6] (input_transition_time 0.0186, total_output_net_capacitance 0.18) ours 0.0102621 kit 0.023186 (ratio 0.4426; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[1][7] (input_transition_time 0.0186, total_output_net_capacitance 0.3) ours 0.0102762 kit 0.022605 (ratio 0.4546; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[2][1] (input_transition_time 0.0966, total_output_net_capacitance 0.001) ours 0.00984139 kit 0.0230054 (ratio 0.4278; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[2][2] (input_transition_time 0.0966, total_output_net_capacitance 0.0234) ours 0.0100299 kit 0.0235098 (ratio 0.4266; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[2][3] (input_transition_time 0.0966, total_output_net_capacitance 0.039) ours 0.0100607 kit 0.0235268 (ratio 0.4276; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[2][4] (input_transition_time 0.0966, total_output_net_capacitance 0.0648) ours 0.010079 kit 0.0234621 (ratio 0.4296; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[2][5] (input_transition_time 0.0966, total_output_net_capacitance 0.108) ours 0.0100919 kit 0.023326 (ratio 0.4326; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[2][6] (input_transition_time 0.0966, total_output_net_capacitance 0.18) ours 0.0101055 kit 0.022863 (ratio 0.442; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[2][7] (input_transition_time 0.0966, total_output_net_capacitance 0.3) ours 0.0101119 kit 0.02218 (ratio 0.4559; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[3][1] (input_transition_time 0.174, total_output_net_capacitance 0.001) ours 0.0097751 kit 0.022869 (ratio 0.4274; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[3][2] (input_transition_time 0.174, total_output_net_capacitance 0.0234) ours 0.00996392 kit 0.0234582 (ratio 0.4248; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[3][3] (input_transition_time 0.174, total_output_net_capacitance 0.039) ours 0.009989 kit 0.023567 (ratio 0.4239; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[3][4] (input_transition_time 0.174, total_output_net_capacitance 0.0648) ours 0.0100064 kit 0.023365 (ratio 0.4283; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[3][5] (input_transition_time 0.174, total_output_net_capacitance 0.108) ours 0.0100191 kit 0.0231564 (ratio 0.4327; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[3][6] (input_transition_time 0.174, total_output_net_capacitance 0.18) ours 0.0100305 kit 0.022743 (ratio 0.441; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[3][7] (input_transition_time 0.174, total_output_net_capacitance 0.3) ours 0.010044 kit 0.022189 (ratio 0.4527; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[4][1] (input_transition_time 0.3294, total_output_net_capacitance 0.001) ours 0.00980167 kit 0.0227919 (ratio 0.4301; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[4][2] (input_transition_time 0.3294, total_output_net_capacitance 0.0234) ours 0.00997814 kit 0.0232909 (ratio 0.4284; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[4][3] (input_transition_time 0.3294, total_output_net_capacitance 0.039) ours 0.0100098 kit 0.0233393 (ratio 0.4289; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[4][4] (input_transition_time 0.3294, total_output_net_capacitance 0.0648) ours 0.0100273 kit 0.0235018 (ratio 0.4267; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[4][5] (input_transition_time 0.3294, total_output_net_capacitance 0.108) ours 0.0100421 kit 0.023114 (ratio 0.4345; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[4][6] (input_transition_time 0.3294, total_output_net_capacitance 0.18) ours 0.0100563 kit 0.0227 (ratio 0.443; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[4][7] (input_transition_time 0.3294, total_output_net_capacitance 0.3) ours 0.0100622 kit 0.022126 (ratio 0.4548; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[5][1] (input_transition_time 0.6408, total_output_net_capacitance 0.001) ours 0.00993198 kit 0.0230862 (ratio 0.4302; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[5][2] (input_transition_time 0.6408, total_output_net_capacitance 0.0234) ours 0.0100928 kit 0.0236603 (ratio 0.4266; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[5][3] (input_transition_time 0.6408, total_output_net_capacitance 0.039) ours 0.010135 kit 0.0237272 (ratio 0.4271; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[5][4] (input_transition_time 0.6408, total_output_net_capacitance 0.0648) ours 0.0101476 kit 0.0236384 (ratio 0.4293; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[5][5] (input_transition_time 0.6408, total_output_net_capacitance 0.108) ours 0.0101584 kit 0.023422 (ratio 0.4337; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[5][6] (input_transition_time 0.6408, total_output_net_capacitance 0.18) ours 0.0101747 kit 0.023934 (ratio 0.4251; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[5][7] (input_transition_time 0.6408, total_output_net_capacitance 0.3) ours 0.0101991 kit 0.023143 (ratio 0.4407; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[6][1] (input_transition_time 1.263, total_output_net_capacitance 0.001) ours 0.0103464 kit 0.0239179 (ratio 0.4326; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[6][2] (input_transition_time 1.263, total_output_net_capacitance 0.0234) ours 0.0104879 kit 0.0243833 (ratio 0.4301; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[6][3] (input_transition_time 1.263, total_output_net_capacitance 0.039) ours 0.0105204 kit 0.0244743 (ratio 0.4299; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[6][4] (input_transition_time 1.263, total_output_net_capacitance 0.0648) ours 0.0105554 kit 0.024567 (ratio 0.4297; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[6][5] (input_transition_time 1.263, total_output_net_capacitance 0.108) ours 0.0105653 kit 0.0246535 (ratio 0.4286; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[6][6] (input_transition_time 1.263, total_output_net_capacitance 0.18) ours 0.0105778 kit 0.023746 (ratio 0.4455; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[6][7] (input_transition_time 1.263, total_output_net_capacitance 0.3) ours 0.010592 kit 0.023679 (ratio 0.4473; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[7][1] (input_transition_time 2.5074, total_output_net_capacitance 0.001) ours 0.0114212 kit 0.0259303 (ratio 0.4405; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[7][2] (input_transition_time 2.5074, total_output_net_capacitance 0.0234) ours 0.011513 kit 0.026279 (ratio 0.4381; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[7][3] (input_transition_time 2.5074, total_output_net_capacitance 0.039) ours 0.0115457 kit 0.026396 (ratio 0.4374; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[7][4] (input_transition_time 2.5074, total_output_net_capacitance 0.0648) ours 0.0115857 kit 0.0263321 (ratio 0.44; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[7][5] (input_transition_time 2.5074, total_output_net_capacitance 0.108) ours 0.0115933 kit 0.0264922 (ratio 0.4376; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[7][6] (input_transition_time 2.5074, total_output_net_capacitance 0.18) ours 0.0116134 kit 0.0265 (ratio 0.4382; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) fall_power[7][7] (input_transition_time 2.5074, total_output_net_capacitance 0.3) ours 0.0116298 kit 0.026325 (ratio 0.4418; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[1][1] (input_transition_time 0.0186, total_output_net_capacitance 0.001) ours 0.0102524 kit 0.0239347 (ratio 0.4283; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[1][2] (input_transition_time 0.0186, total_output_net_capacitance 0.0234) ours 0.0103807 kit 0.0245094 (ratio 0.4235; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[1][3] (input_transition_time 0.0186, total_output_net_capacitance 0.039) ours 0.0103839 kit 0.0245787 (ratio 0.4225; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[1][4] (input_transition_time 0.0186, total_output_net_capacitance 0.0648) ours 0.0104689 kit 0.0246121 (ratio 0.4254; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[1][5] (input_transition_time 0.0186, total_output_net_capacitance 0.108) ours 0.010503 kit 0.0245086 (ratio 0.4285; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[1][6] (input_transition_time 0.0186, total_output_net_capacitance 0.18) ours 0.0105352 kit 0.02431 (ratio 0.4334; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[1][7] (input_transition_time 0.0186, total_output_net_capacitance 0.3) ours 0.0105471 kit 0.024014 (ratio 0.4392; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[2][1] (input_transition_time 0.0966, total_output_net_capacitance 0.001) ours 0.0101165 kit 0.0236283 (ratio 0.4282; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[2][2] (input_transition_time 0.0966, total_output_net_capacitance 0.0234) ours 0.0102509 kit 0.0243019 (ratio 0.4218; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[2][3] (input_transition_time 0.0966, total_output_net_capacitance 0.039) ours 0.0102623 kit 0.0242678 (ratio 0.4229; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[2][4] (input_transition_time 0.0966, total_output_net_capacitance 0.0648) ours 0.0103315 kit 0.0242828 (ratio 0.4255; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[2][5] (input_transition_time 0.0966, total_output_net_capacitance 0.108) ours 0.0103733 kit 0.0241712 (ratio 0.4292; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[2][6] (input_transition_time 0.0966, total_output_net_capacitance 0.18) ours 0.0103936 kit 0.024024 (ratio 0.4326; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[2][7] (input_transition_time 0.0966, total_output_net_capacitance 0.3) ours 0.0104147 kit 0.023782 (ratio 0.4379; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[3][1] (input_transition_time 0.174, total_output_net_capacitance 0.001) ours 0.0100773 kit 0.023613 (ratio 0.4268; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[3][2] (input_transition_time 0.174, total_output_net_capacitance 0.0234) ours 0.010204 kit 0.0242681 (ratio 0.4205; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[3][3] (input_transition_time 0.174, total_output_net_capacitance 0.039) ours 0.010214 kit 0.024338 (ratio 0.4197; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[3][4] (input_transition_time 0.174, total_output_net_capacitance 0.0648) ours 0.0103009 kit 0.0242734 (ratio 0.4244; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[3][5] (input_transition_time 0.174, total_output_net_capacitance 0.108) ours 0.0103363 kit 0.0243391 (ratio 0.4247; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[3][6] (input_transition_time 0.174, total_output_net_capacitance 0.18) ours 0.0103651 kit 0.024 (ratio 0.4319; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[3][7] (input_transition_time 0.174, total_output_net_capacitance 0.3) ours 0.0103789 kit 0.023778 (ratio 0.4365; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[4][1] (input_transition_time 0.3294, total_output_net_capacitance 0.001) ours 0.0101681 kit 0.023653 (ratio 0.4299; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[4][2] (input_transition_time 0.3294, total_output_net_capacitance 0.0234) ours 0.0102899 kit 0.0242107 (ratio 0.425; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[4][3] (input_transition_time 0.3294, total_output_net_capacitance 0.039) ours 0.0102968 kit 0.0242769 (ratio 0.4241; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[4][4] (input_transition_time 0.3294, total_output_net_capacitance 0.0648) ours 0.0103747 kit 0.0243623 (ratio 0.4258; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[4][5] (input_transition_time 0.3294, total_output_net_capacitance 0.108) ours 0.0104179 kit 0.0244228 (ratio 0.4266; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[4][6] (input_transition_time 0.3294, total_output_net_capacitance 0.18) ours 0.0104443 kit 0.024016 (ratio 0.4349; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[4][7] (input_transition_time 0.3294, total_output_net_capacitance 0.3) ours 0.0104611 kit 0.023718 (ratio 0.4411; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[5][1] (input_transition_time 0.6408, total_output_net_capacitance 0.001) ours 0.0103664 kit 0.0241074 (ratio 0.43; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[5][2] (input_transition_time 0.6408, total_output_net_capacitance 0.0234) ours 0.010471 kit 0.0247202 (ratio 0.4236; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[5][3] (input_transition_time 0.6408, total_output_net_capacitance 0.039) ours 0.0105026 kit 0.0247805 (ratio 0.4238; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[5][4] (input_transition_time 0.6408, total_output_net_capacitance 0.0648) ours 0.0105689 kit 0.0247386 (ratio 0.4272; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[5][5] (input_transition_time 0.6408, total_output_net_capacitance 0.108) ours 0.0106054 kit 0.0247524 (ratio 0.4285; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[5][6] (input_transition_time 0.6408, total_output_net_capacitance 0.18) ours 0.0106325 kit 0.024467 (ratio 0.4346; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[5][7] (input_transition_time 0.6408, total_output_net_capacitance 0.3) ours 0.0106427 kit 0.024431 (ratio 0.4356; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[6][1] (input_transition_time 1.263, total_output_net_capacitance 0.001) ours 0.0108499 kit 0.0249946 (ratio 0.4341; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[6][2] (input_transition_time 1.263, total_output_net_capacitance 0.0234) ours 0.0109712 kit 0.0255519 (ratio 0.4294; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[6][3] (input_transition_time 1.263, total_output_net_capacitance 0.039) ours 0.0110006 kit 0.0255982 (ratio 0.4297; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[6][4] (input_transition_time 1.263, total_output_net_capacitance 0.0648) ours 0.0110471 kit 0.0257345 (ratio 0.4293; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[6][5] (input_transition_time 1.263, total_output_net_capacitance 0.108) ours 0.0110674 kit 0.0256859 (ratio 0.4309; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[6][6] (input_transition_time 1.263, total_output_net_capacitance 0.18) ours 0.0110983 kit 0.025389 (ratio 0.4371; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[6][7] (input_transition_time 1.263, total_output_net_capacitance 0.3) ours 0.0111175 kit 0.025733 (ratio 0.432; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[7][1] (input_transition_time 2.5074, total_output_net_capacitance 0.001) ours 0.0119511 kit 0.0270757 (ratio 0.4414; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[7][2] (input_transition_time 2.5074, total_output_net_capacitance 0.0234) ours 0.0120623 kit 0.0276003 (ratio 0.437; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[7][3] (input_transition_time 2.5074, total_output_net_capacitance 0.039) ours 0.0120606 kit 0.0277234 (ratio 0.435; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[7][4] (input_transition_time 2.5074, total_output_net_capacitance 0.0648) ours 0.0121329 kit 0.0277489 (ratio 0.4372; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[7][5] (input_transition_time 2.5074, total_output_net_capacitance 0.108) ours 0.0121736 kit 0.0277275 (ratio 0.439; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[7][6] (input_transition_time 2.5074, total_output_net_capacitance 0.18) ours 0.012195 kit 0.027839 (ratio 0.4381; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q_N internal_power(CLK) rise_power[7][7] (input_transition_time 2.5074, total_output_net_capacitance 0.3) ours 0.0122121 kit 0.027412 (ratio 0.4455; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[1][1] (input_transition_time 0.0186, total_output_net_capacitance 0.001) ours 0.0102524 kit 0.0239508 (ratio 0.4281; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[1][2] (input_transition_time 0.0186, total_output_net_capacitance 0.0234) ours 0.0104552 kit 0.0244292 (ratio 0.428; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[1][3] (input_transition_time 0.0186, total_output_net_capacitance 0.039) ours 0.0104826 kit 0.024454 (ratio 0.4287; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[1][4] (input_transition_time 0.0186, total_output_net_capacitance 0.0648) ours 0.0105004 kit 0.0243404 (ratio 0.4314; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[1][5] (input_transition_time 0.0186, total_output_net_capacitance 0.108) ours 0.010508 kit 0.0241364 (ratio 0.4354; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[1][6] (input_transition_time 0.0186, total_output_net_capacitance 0.18) ours 0.0105218 kit 0.023772 (ratio 0.4426; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[1][7] (input_transition_time 0.0186, total_output_net_capacitance 0.3) ours 0.0105272 kit 0.023062 (ratio 0.4565; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[2][1] (input_transition_time 0.0966, total_output_net_capacitance 0.001) ours 0.0101165 kit 0.0236355 (ratio 0.428; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[2][2] (input_transition_time 0.0966, total_output_net_capacitance 0.0234) ours 0.0103226 kit 0.0241349 (ratio 0.4277; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[2][3] (input_transition_time 0.0966, total_output_net_capacitance 0.039) ours 0.0103437 kit 0.0241372 (ratio 0.4285; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[2][4] (input_transition_time 0.0966, total_output_net_capacitance 0.0648) ours 0.010363 kit 0.0240467 (ratio 0.431; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[2][5] (input_transition_time 0.0966, total_output_net_capacitance 0.108) ours 0.0103768 kit 0.0238461 (ratio 0.4352; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[2][6] (input_transition_time 0.0966, total_output_net_capacitance 0.18) ours 0.0103889 kit 0.023411 (ratio 0.4438; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[2][7] (input_transition_time 0.0966, total_output_net_capacitance 0.3) ours 0.0103992 kit 0.022689 (ratio 0.4583; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[3][1] (input_transition_time 0.174, total_output_net_capacitance 0.001) ours 0.0100773 kit 0.023603 (ratio 0.4269; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[3][2] (input_transition_time 0.174, total_output_net_capacitance 0.0234) ours 0.0102883 kit 0.0241722 (ratio 0.4256; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[3][3] (input_transition_time 0.174, total_output_net_capacitance 0.039) ours 0.0103127 kit 0.0243802 (ratio 0.423; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[3][4] (input_transition_time 0.174, total_output_net_capacitance 0.0648) ours 0.0103264 kit 0.0241206 (ratio 0.4281; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[3][5] (input_transition_time 0.174, total_output_net_capacitance 0.108) ours 0.0103391 kit 0.0238501 (ratio 0.4335; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[3][6] (input_transition_time 0.174, total_output_net_capacitance 0.18) ours 0.0103577 kit 0.023382 (ratio 0.443; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[3][7] (input_transition_time 0.174, total_output_net_capacitance 0.3) ours 0.0103587 kit 0.022937 (ratio 0.4516; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[4][1] (input_transition_time 0.3294, total_output_net_capacitance 0.001) ours 0.0101681 kit 0.0236298 (ratio 0.4303; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[4][2] (input_transition_time 0.3294, total_output_net_capacitance 0.0234) ours 0.0103802 kit 0.0241157 (ratio 0.4304; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[4][3] (input_transition_time 0.3294, total_output_net_capacitance 0.039) ours 0.0104011 kit 0.0241366 (ratio 0.4309; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[4][4] (input_transition_time 0.3294, total_output_net_capacitance 0.0648) ours 0.0104185 kit 0.0242243 (ratio 0.4301; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[4][5] (input_transition_time 0.3294, total_output_net_capacitance 0.108) ours 0.0104337 kit 0.0238507 (ratio 0.4375; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[4][6] (input_transition_time 0.3294, total_output_net_capacitance 0.18) ours 0.010444 kit 0.023382 (ratio 0.4467; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[4][7] (input_transition_time 0.3294, total_output_net_capacitance 0.3) ours 0.0104551 kit 0.022794 (ratio 0.4587; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[5][1] (input_transition_time 0.6408, total_output_net_capacitance 0.001) ours 0.0103664 kit 0.0240779 (ratio 0.4305; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[5][2] (input_transition_time 0.6408, total_output_net_capacitance 0.0234) ours 0.0105767 kit 0.0246591 (ratio 0.4289; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[5][3] (input_transition_time 0.6408, total_output_net_capacitance 0.039) ours 0.0106063 kit 0.0246737 (ratio 0.4299; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[5][4] (input_transition_time 0.6408, total_output_net_capacitance 0.0648) ours 0.0106166 kit 0.0245468 (ratio 0.4325; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[5][5] (input_transition_time 0.6408, total_output_net_capacitance 0.108) ours 0.010626 kit 0.0243753 (ratio 0.4359; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[5][6] (input_transition_time 0.6408, total_output_net_capacitance 0.18) ours 0.0106332 kit 0.024996 (ratio 0.4254; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[5][7] (input_transition_time 0.6408, total_output_net_capacitance 0.3) ours 0.0106435 kit 0.023265 (ratio 0.4575; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[6][1] (input_transition_time 1.263, total_output_net_capacitance 0.001) ours 0.0108499 kit 0.0250197 (ratio 0.4337; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[6][2] (input_transition_time 1.263, total_output_net_capacitance 0.0234) ours 0.0110613 kit 0.0255276 (ratio 0.4333; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[6][3] (input_transition_time 1.263, total_output_net_capacitance 0.039) ours 0.0110813 kit 0.0256488 (ratio 0.432; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[6][4] (input_transition_time 1.263, total_output_net_capacitance 0.0648) ours 0.011092 kit 0.0256207 (ratio 0.4329; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[6][5] (input_transition_time 1.263, total_output_net_capacitance 0.108) ours 0.0110949 kit 0.0256664 (ratio 0.4323; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[6][6] (input_transition_time 1.263, total_output_net_capacitance 0.18) ours 0.0111053 kit 0.025086 (ratio 0.4427; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[6][7] (input_transition_time 1.263, total_output_net_capacitance 0.3) ours 0.0111131 kit 0.024638 (ratio 0.4511; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[7][1] (input_transition_time 2.5074, total_output_net_capacitance 0.001) ours 0.0119511 kit 0.0270578 (ratio 0.4417; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[7][2] (input_transition_time 2.5074, total_output_net_capacitance 0.0234) ours 0.0121605 kit 0.0275334 (ratio 0.4417; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[7][3] (input_transition_time 2.5074, total_output_net_capacitance 0.039) ours 0.0121759 kit 0.027596 (ratio 0.4412; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[7][4] (input_transition_time 2.5074, total_output_net_capacitance 0.0648) ours 0.0121878 kit 0.0276163 (ratio 0.4413; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[7][5] (input_transition_time 2.5074, total_output_net_capacitance 0.108) ours 0.0122002 kit 0.0277139 (ratio 0.4402; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[7][6] (input_transition_time 2.5074, total_output_net_capacitance 0.18) ours 0.012209 kit 0.027745 (ratio 0.44; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) fall_power[7][7] (input_transition_time 2.5074, total_output_net_capacitance 0.3) ours 0.0122157 kit 0.027492 (ratio 0.4443; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[1][1] (input_transition_time 0.0186, total_output_net_capacitance 0.001) ours 0.0100011 kit 0.0233247 (ratio 0.4288; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[1][2] (input_transition_time 0.0186, total_output_net_capacitance 0.0234) ours 0.0101603 kit 0.0239167 (ratio 0.4248; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[1][3] (input_transition_time 0.0186, total_output_net_capacitance 0.039) ours 0.0101616 kit 0.0239963 (ratio 0.4235; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[1][4] (input_transition_time 0.0186, total_output_net_capacitance 0.0648) ours 0.0102037 kit 0.0240501 (ratio 0.4243; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[1][5] (input_transition_time 0.0186, total_output_net_capacitance 0.108) ours 0.0102313 kit 0.0239492 (ratio 0.4272; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[1][6] (input_transition_time 0.0186, total_output_net_capacitance 0.18) ours 0.0102497 kit 0.023824 (ratio 0.4302; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[1][7] (input_transition_time 0.0186, total_output_net_capacitance 0.3) ours 0.0102659 kit 0.02351 (ratio 0.4367; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[2][1] (input_transition_time 0.0966, total_output_net_capacitance 0.001) ours 0.00984139 kit 0.0230033 (ratio 0.4278; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[2][2] (input_transition_time 0.0966, total_output_net_capacitance 0.0234) ours 0.0100027 kit 0.0235848 (ratio 0.4241; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[2][3] (input_transition_time 0.0966, total_output_net_capacitance 0.039) ours 0.00999327 kit 0.0236167 (ratio 0.4231; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[2][4] (input_transition_time 0.0966, total_output_net_capacitance 0.0648) ours 0.0100421 kit 0.023682 (ratio 0.424; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[2][5] (input_transition_time 0.0966, total_output_net_capacitance 0.108) ours 0.0100709 kit 0.0236021 (ratio 0.4267; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[2][6] (input_transition_time 0.0966, total_output_net_capacitance 0.18) ours 0.0100898 kit 0.023396 (ratio 0.4313; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[2][7] (input_transition_time 0.0966, total_output_net_capacitance 0.3) ours 0.0101071 kit 0.023149 (ratio 0.4366; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[3][1] (input_transition_time 0.174, total_output_net_capacitance 0.001) ours 0.0097751 kit 0.0228587 (ratio 0.4276; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[3][2] (input_transition_time 0.174, total_output_net_capacitance 0.0234) ours 0.0099307 kit 0.0235208 (ratio 0.4222; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[3][3] (input_transition_time 0.174, total_output_net_capacitance 0.039) ours 0.00992756 kit 0.0235202 (ratio 0.4221; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[3][4] (input_transition_time 0.174, total_output_net_capacitance 0.0648) ours 0.00998141 kit 0.0238224 (ratio 0.419; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[3][5] (input_transition_time 0.174, total_output_net_capacitance 0.108) ours 0.0100027 kit 0.0235105 (ratio 0.4255; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[3][6] (input_transition_time 0.174, total_output_net_capacitance 0.18) ours 0.0100212 kit 0.023419 (ratio 0.4279; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[3][7] (input_transition_time 0.174, total_output_net_capacitance 0.3) ours 0.0100371 kit 0.023006 (ratio 0.4363; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[4][1] (input_transition_time 0.3294, total_output_net_capacitance 0.001) ours 0.00980167 kit 0.0227817 (ratio 0.4302; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[4][2] (input_transition_time 0.3294, total_output_net_capacitance 0.0234) ours 0.00994891 kit 0.023339 (ratio 0.4263; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[4][3] (input_transition_time 0.3294, total_output_net_capacitance 0.039) ours 0.00995347 kit 0.0234422 (ratio 0.4246; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[4][4] (input_transition_time 0.3294, total_output_net_capacitance 0.0648) ours 0.0100028 kit 0.0235084 (ratio 0.4255; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[4][5] (input_transition_time 0.3294, total_output_net_capacitance 0.108) ours 0.0100287 kit 0.0235228 (ratio 0.4263; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[4][6] (input_transition_time 0.3294, total_output_net_capacitance 0.18) ours 0.0100487 kit 0.02327 (ratio 0.4318; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[4][7] (input_transition_time 0.3294, total_output_net_capacitance 0.3) ours 0.0100662 kit 0.023232 (ratio 0.4333; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[5][1] (input_transition_time 0.6408, total_output_net_capacitance 0.001) ours 0.00993198 kit 0.0230662 (ratio 0.4306; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[5][2] (input_transition_time 0.6408, total_output_net_capacitance 0.0234) ours 0.0100727 kit 0.023653 (ratio 0.4259; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[5][3] (input_transition_time 0.6408, total_output_net_capacitance 0.039) ours 0.0100709 kit 0.0237275 (ratio 0.4244; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[5][4] (input_transition_time 0.6408, total_output_net_capacitance 0.0648) ours 0.010122 kit 0.0237433 (ratio 0.4263; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[5][5] (input_transition_time 0.6408, total_output_net_capacitance 0.108) ours 0.0101536 kit 0.0237405 (ratio 0.4277; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[5][6] (input_transition_time 0.6408, total_output_net_capacitance 0.18) ours 0.0101698 kit 0.023522 (ratio 0.4324; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[5][7] (input_transition_time 0.6408, total_output_net_capacitance 0.3) ours 0.0101818 kit 0.023286 (ratio 0.4372; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[6][1] (input_transition_time 1.263, total_output_net_capacitance 0.001) ours 0.0103464 kit 0.0238586 (ratio 0.4337; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[6][2] (input_transition_time 1.263, total_output_net_capacitance 0.0234) ours 0.010503 kit 0.0243617 (ratio 0.4311; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[6][3] (input_transition_time 1.263, total_output_net_capacitance 0.039) ours 0.0105257 kit 0.0244371 (ratio 0.4307; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[6][4] (input_transition_time 1.263, total_output_net_capacitance 0.0648) ours 0.0105439 kit 0.0245527 (ratio 0.4294; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[6][5] (input_transition_time 1.263, total_output_net_capacitance 0.108) ours 0.0105684 kit 0.0245684 (ratio 0.4302; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[6][6] (input_transition_time 1.263, total_output_net_capacitance 0.18) ours 0.0105871 kit 0.0243 (ratio 0.4357; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[6][7] (input_transition_time 1.263, total_output_net_capacitance 0.3) ours 0.0106009 kit 0.024562 (ratio 0.4316; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[7][1] (input_transition_time 2.5074, total_output_net_capacitance 0.001) ours 0.0114212 kit 0.0259364 (ratio 0.4404; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[7][2] (input_transition_time 2.5074, total_output_net_capacitance 0.0234) ours 0.0115625 kit 0.0263248 (ratio 0.4392; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[7][3] (input_transition_time 2.5074, total_output_net_capacitance 0.039) ours 0.0115616 kit 0.0264426 (ratio 0.4372; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[7][4] (input_transition_time 2.5074, total_output_net_capacitance 0.0648) ours 0.0116094 kit 0.0265371 (ratio 0.4375; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[7][5] (input_transition_time 2.5074, total_output_net_capacitance 0.108) ours 0.0116453 kit 0.0265468 (ratio 0.4387; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[7][6] (input_transition_time 2.5074, total_output_net_capacitance 0.18) ours 0.0116569 kit 0.02655 (ratio 0.4391; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
Q internal_power(CLK) rise_power[7][7] (input_transition_time 2.5074, total_output_net_capacitance 0.3) ours 0.0116692 kit 0.026224 (ratio 0.445; factor 1.5; +-1 fJ where the kit's value is within +-2 fJ)
D hold_rising fall_constraint[1][1] (constrained_pin_transition 0.0186, related_pin_transition 0.0186) ours -0.0289465 kit -0.0464586 (ratio 0.6231; factor 1.5; +-20 ps where the kit's value is within +-40 ps)
D hold_rising fall_constraint[3][4] (constrained_pin_transition 1.263, related_pin_transition 2.5074) ours -0.0960669 kit -0.055208 (ratio 1.74; factor 1.5; +-20 ps where the kit's value is within +-40 ps)
```

</details>
