# dfnt_tspc_1: negative-edge TSPC D flop, inverting

DITAP library for ihp-sg13g2. One page per flop (the DITAP specification, §5 and §7), written by `make sheet-build` (char/sheet/page.tcl); `make lib` copies it to views/doc. Every table names its run; the runs are listed at the end. Corners (the DITAP specification, §2): tt 1.20 V 25 C, ss 1.08 V 125 C, ff 1.32 V -40 C.

**Function.** ff (IQ,IQN): clocked_on "!CLK", next_state "D"; Q_N = IQN, the complement of D captured at the falling edge of CLK. A dynamic (TSPC) flop: it holds data only while its clock runs (F4 below). Run LIB.

**Area.** 4.320 x 3.780 um = 16.3296 um2 (LEF SIZE, site CoreSite; run LEF); Liberty area 16.3296 um2 (run LIB).

**Pins** (run LIB; VDD and VSS: the Metal1 rails at the kit's positions).

| pin | direction | capacitance at tt (fF) | max_transition tt/ss/ff (ns) |
|---|---|---|---|
| CLK | input, clock | 7.43 | 2.145 / 2.507 / 0.8488 |
| D | input | 3.48 | 2.507 / 2.507 / 2.507 |
| Q_N | output, load up to 0.3 pF | - | - |

## At the §12 point: input transition 0.100 ns, output load 0.010 pF

Timing, run LIB: bilinear interpolation of the Liberty tables at that point, as a timing tool reads them (setup and hold at D and CLK transitions of 0.100 ns).

| corner | CLK->Q_N rise (ps) | CLK->Q_N fall (ps) | Q_N rise transition (ps) | Q_N fall transition (ps) | setup D rise (ps) | setup D fall (ps) | hold D rise (ps) | hold D fall (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 128.7 | 168.2 | 122.8 | 65.0 | 111.9 | 169.7 | -63.3 | 74.3 |
| ss | 183.1 | 246.8 | 180.4 | 105.4 | 164.7 | 257.1 | -94.3 | 108.2 |
| ff | 87.6 | 114.6 | 84.7 | 45.3 | 81.2 | 118.0 | -39.4 | 51.3 |

Energy, run SHEET-E: ngspice on the extracted netlist, clock period 1.000 ns (§12 dco_clk), D moving 0.200 ns after the falling edge (§12 input delay), each output loaded with 0.010 pF. Energy drawn from VDD plus what ideal drivers of CLK and D draw from a supply at VDD (VDD x the charge into the pin while it is pulled up). Per clock edge: 8 cycles with D held at 0 and 8 with D held at 1, no output change, / (2 x 8). Per data bit: 64 cycles of random D (Park-Miller, seed 20261217; one bit a cycle, both clock edges and the captures included) / 64. Leakage (pW), run LIB: cell_leakage_power, the mean of the states.

| corner | per clock edge, D = 0 (fJ) | of which from VDD (fJ) | per clock edge, D = 1 (fJ) | of which from VDD (fJ) | per data bit (fJ) | from VDD (fJ) | into CLK (fJ) | into D (fJ) | output changes in 64 bits | leakage (pW) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.18 | 0.00 | 4.01 | 0.03 | 18.48 | 8.58 | 8.84 | 1.06 | 28 | -35.2 |
| ss | 3.27 | 0.02 | 3.10 | 0.03 | 14.67 | 6.97 | 6.87 | 0.83 | 28 | 324.3 |
| ff | 5.28 | -0.01 | 5.08 | 0.03 | 22.80 | 10.32 | 11.13 | 1.34 | 28 | 77.3 |

## Dynamic flop figures (the DITAP specification, §7 and §8)

**F4, the lowest clock rate that still holds data at 125 C** (run SHEET-F4): ngspice on the extracted netlist with each MOS section at its corner's VDD and 125 C (the ss row of §2 is the specification's 125 C corner; tt and ff are given at 125 C too). One clock phase is stretched to T, the others last 5.0 ns; D moves to the opposite of the captured value 0.5 ns after the capture (past the hold time), so that it disagrees with the stored value through the stretched phase; both captured values. The flop holds when Q_N stays on its side of VDD/2 through the stretched phase and the next capture is right. Longest T that holds: 10-step bisection of log(T) between 5.0 ns and 1000 us (the passing end, within 1.2 %); per phase the lesser over the captured values. Lowest clock rate = 1 / (2 x the longest T of the worse phase): a 50 % clock whose phases both hold.

| process at 125 C | VDD (V) | CLK high: longest T (us) | CLK low: longest T (us) | worse phase | lowest clock rate (kHz) |
|---|---|---|---|---|---|
| tt | 1.20 | 0.4805 | 1.938 | CLK high | 1040.6 |
| ss | 1.08 | 2.58 | 14.36 | CLK high | 193.8 |
| ff | 1.32 | 0.08135 | 0.3441 | CLK high | 6146.6 |

Worst over the processes: 6146.6 kHz (ff), a clock phase of 0.08135 us at most.

**F5, the clock slew limit** (run CHAR): the greatest CLK slew at which a 14-edge data sequence with D moving in either clock phase, least load index, captures every value right at VDD/2; 10-step bisection of log(slew) up to 20 ns ("> 20 ns" where it captures at 20 ns). The Liberty CLK max_transition (run LIB) is 0.95 x the limit, at most the greatest table slew; it is never above the limit (a check of the library).

| corner | clock slew limit (ns) | Liberty CLK max_transition (ns) |
|---|---|---|
| tt | 2.258 | 2.1449 |
| ss | 4.314 | 2.5074 |
| ff | 0.893 | 0.8488 |

Least over the corners: 0.893 ns (ff).

**F6, the output ripple** (run CHAR): the greatest distance of Q_N from its rail while it holds a value, from 1 ns after the capture that set it to the next change, over the 14-edge data sequence at the §12 point (D moving at most once a clock cycle, as data from a flop of the same clock), as a fraction of VDD. Beside it (run SHEET-H) the same measure on a sequence in which D pulses to the other value and back within each cycle that holds a value (a hazard on D), phases flat 2.0 ns: across the phase boundary (middle to middle of the two flat parts) or within either phase (a quarter to three quarters of its flat part), each shape after each shape and after a change, both values. The source paper reports about 10 % for its 90 nm flop (compared, not a pass mark).

| corner | ripple / VDD (%) | with D pulses in held cycles (%) | the source paper (%) |
|---|---|---|---|
| tt | 5.71 | 24.29 | about 10 |
| ss | 6.01 | 23.23 | about 10 |
| ff | 5.10 | 24.01 | about 10 |

Greatest over the corners: 6.01 % (ss); with D pulses 24.29 % (tt).

## CLK->Q_N delay against output load

![CLK->Q_N delay against output load at tt, ss, ff](dfnt_tspc_1_clkq.svg)

Run LIB: the Liberty cell_rise (solid) and cell_fall (dashed) tables at CLK transition 0.100 ns (interpolated between the slew rows) at each load index.

## Runs

| run | make target | command | date |
|---|---|---|---|
| CHAR | make char-build | tclsh char/char.tcl -cell dfnt_tspc_1 (extracted netlist, corners tt ss ff) | 2026-12-17 |
| LIB | make char-build | tclsh char/liberty.tcl -corner <corner> (build/lib) | 2026-12-17 |
| LEF | make lef CELL=dfnt_tspc_1 | Magic lef write (build/dfnt_tspc_1/dfnt_tspc_1.lef) | 2026-12-17 |
| SHEET-F4 | make sheet-build | tclsh char/sheet/runs.tcl -cell dfnt_tspc_1 -parts {f4 hazard energy} (part f4) | 2026-12-17 |
| SHEET-H | make sheet-build | tclsh char/sheet/runs.tcl -cell dfnt_tspc_1 -parts {f4 hazard energy} (part hazard) | 2026-12-17 |
| SHEET-E | make sheet-build | tclsh char/sheet/runs.tcl -cell dfnt_tspc_1 -parts {f4 hazard energy} (part energy) | 2026-12-17 |

