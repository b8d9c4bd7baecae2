# dfnt_tspc_1: negative-edge TSPC D flop, inverting

DITAP library for ihp-sg13g2. One page per flop (the DITAP specification, §5 and §7), written by `make sheet-build` (char/sheet/page.tcl); `make lib` copies it to views/doc. Every table names its run; the runs are listed at the end. Corners (the DITAP specification, §2): tt 1.20 V 25 C, ss 1.08 V 125 C, ff 1.32 V -40 C.

**Function.** ff (IQ,IQN): clocked_on "!CLK", next_state "D"; Q_N = IQN, the complement of D captured at the falling edge of CLK. A dynamic (TSPC) flop: it holds data only while its clock runs (F4 below). Run LIB.

**Area.** 4.320 x 3.780 um = 16.3296 um2 (LEF SIZE, site CoreSite; run LEF); Liberty area 16.3296 um2 (run LIB).

**Pins** (run LIB; VDD and VSS: the Metal1 rails at the kit's positions).

| pin | direction | capacitance at tt (fF) | max_transition tt/ss/ff (ns) |
|---|---|---|---|
| CLK | input, clock | 7.43 | 1.406 / 2.507 / 0.6965 |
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

**F4, the lowest clock rate that still holds data at 125 C** (run CHAR): ngspice on the extracted netlist with each corner's MOS section at its VDD and 125 C (the ss row of §2 is the specification's 125 C corner; tt and ff are given at 125 C too). A clock of 50 % duty; D leaves each captured value 0.5 ns after the end of the clock ramp (past the hold time), so that it disagrees with the stored value through both phases and each capture takes the other value; 4 captures; every output loaded with 0.001 pF, the least load index of the Liberty tables, where a floating output drifts fastest (the §12 output load, 0.010 pF, holds longer); D transition 0.100 ns. The flop holds when Q_N stays on its side of VDD/2 from 1 ns after the end of each capture's clock ramp to the start of the next capture's ramp: the two phases are judged together, as a droop in one carries into the next. Longest period that holds: 10-step bisection of log(period) between 10 ns and 2000 us (the passing end; the failing end is within 1.2 % of it; in a row that gives a rate that loses data, the first step, at 2000 us, lost data too). Each row states two rates, each with a guard of 1.10 (with ngspice's default tolerance, reltol 1e-3, a 50 % clock deck held only up to a period 3 % shorter at ss than with reltol 1e-4; 2026-12-18, a deck written for that comparison, which no make target reruns): the lowest clock rate, 1.10 x the rate of the longest period that holds, from which up (to 100 MHz, the least period searched) the flop holds data at every CLK transition up to the row's and every output load from the least, 0.001 pF, to the §12 output load, 0.010 pF (the loads the independent check runs; a larger load delays the output past the start of the judged span); and the rate of 1.10 x the failing end's period, at and below which (down to 0.5 kHz, the greatest period searched) it loses data at the row's CLK transition and the least load (the search, like this statement, takes a longer period to drift further). Between the two rates the search does not decide: the flop can hold or lose data there. Each process at CLK transition 0.100 ns (§12), and the corner at 125 C also at its Liberty CLK max_transition (run LIB): the lowest clock rate of a process is the higher of its rows, so that every CLK transition up to the max_transition holds from that rate up, while a clock with a CLK transition of 0.100 ns holds down to the lowest clock rate of its own row. The last column: where an output first went wrong at the failing end of the search.

| process at 125 C | VDD (V) | CLK transition (ns) | longest period that holds (us) | lowest clock rate (kHz) | loses data at and below (kHz) | first wrong beyond it |
|---|---|---|---|---|---|---|
| tt | 1.20 | 0.1000 | 0.5825 | 1888.5 | 1542.2 | Q_N after capturing 0, CLK high |
| ss | 1.08 | 0.1000 | 3.482 | 315.9 | 258.0 | Q_N after capturing 0, CLK high |
| ss | 1.08 | 2.5074 (CLK max_transition) | 0.4589 | 2396.9 | 1957.4 | Q_N after capturing 0, CLK high |
| ff | 1.32 | 0.1000 | 0.09862 | 11154.5 | 9109.4 | Q_N after capturing 0, CLK high |

Lowest clock rate of each process (the higher of its rows): tt 1888.5 kHz, ss 2396.9 kHz, ff 11154.5 kHz. Highest over the processes: 11154.5 kHz (ff).

**F5, the clock slew limit** (run CHAR): the greatest CLK slew at which a 14-edge data sequence with D moving in either clock phase, least load index, captures every value right at VDD/2 and holds it to the next capture, with every clock phase flat for 2 ns and, at each corner below 125 C, also with every phase (50 % to 50 %) as long as the longest phase of its process's lowest clock rate (F4): after a slow clock edge an output that holds its value can drift through the phase that follows, so the limit holds for every clock from that rate up. At the corner at 125 C the search has the short phases, and F4 is found at its CLK max_transition instead. 10-step bisection of log(slew) up to 20 ns ("> 20 ns" where it captures at 20 ns). The Liberty CLK max_transition (run LIB) is 0.95 x the limit, at most the greatest table slew; it is never above the limit (a check of the library).

| corner | clock slew limit (ns) | long phase searched (ns) | Liberty CLK max_transition (ns) |
|---|---|---|---|
| tt | 1.480 | 264.8 | 1.4056 |
| ss | 4.314 | - | 2.5074 |
| ff | 0.733 | 44.8 | 0.6965 |

Least over the corners: 0.733 ns (ff).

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
| CHAR | make char-build | tclsh char/char.tcl -cell dfnt_tspc_1 (extracted netlist, corners tt ss ff) | 2026-12-18 |
| LIB | make char-build | tclsh char/liberty.tcl -corner <corner> (build/lib) | 2026-12-18 |
| LEF | make lef CELL=dfnt_tspc_1 | Magic lef write (build/dfnt_tspc_1/dfnt_tspc_1.lef) | 2026-12-18 |
| SHEET-H | make sheet-build | tclsh char/sheet/runs.tcl -cell dfnt_tspc_1 -parts {hazard energy} (part hazard) | 2026-12-18 |
| SHEET-E | make sheet-build | tclsh char/sheet/runs.tcl -cell dfnt_tspc_1 -parts {hazard energy} (part energy) | 2026-12-18 |

