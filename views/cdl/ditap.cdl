* DITAP library CDL: the cells' CDL sources (cells/<cell>/<cell>.cdl), concatenated by make.

* dfnt_tspc_1 -- negative-edge TSPC D flop, inverting (Q_N is the complement of the D
* captured at the falling CLK edge). CDL source of the cell: written here, never derived
* from the layout. Devices sg13_lv_nmos / sg13_lv_pmos, L = 0.13 um, for VDD = 1.2 V.
*
* Reconstruction. Figure 2 of the source paper ("Design and simulation of a high-speed,
* low-power dynamic dual-edge flip-flop", the D-NETFF) did not survive the text extraction;
* its §2-1 describes it device by device. Read in the extracted text of §2-1:
*  - a rising CLK starts the first stage: for D low, M11 and M12 conduct and N4 is at VDD;
*    for D high, M13 conducts and N4 goes to ground, so N4 holds the complement of D;
*  - M16 and M17, gates on CLK and on N4, pull N5 to ground (D low is stored on N5);
*  - at the falling CLK edge, N4 low turns on M14 with M15 and N5 goes to VDD;
*  - N5 high turns on M20 and the output goes to ground; N5 low turns on M18 and M19 and
*    the output goes to VDD: an inverting D flop triggered at the falling CLK edge.
* Read so: M11 is the PMOS on D from VDD to N4; M12 (gate CLK) and M13 (gate D) are the
* NMOS stack from N4 to VSS, M12 conducting while CLK is high; M14 (PMOS, CLK) and M15
* (PMOS, N4) pull N5 up, M17 (NMOS, N4) and M16 (NMOS, CLK) pull it down; M18 (PMOS, N5)
* and M19 (PMOS, CLK) pull Q_N up, M20 (NMOS, N5) pulls it down. This is the dual of
* dfpt_tspc_1 (NMOS and PMOS exchanged, VDD and VSS exchanged, the clock kept), with the
* clocked device of each stack where the dual puts it. Four clocked devices: M12, M14,
* M16, M19.
*   CLK high: M12 on  -> N4 = not D;  M16 on, M14 off -> N5 can only fall; M19 off -> Q_N holds.
*   CLK low : M12 off -> N4 can only rise; M14 on -> N5 = not N4 = D (rises only); Q_N = not N5.
* Inner stack nodes: n12 (M12-M13), n14 (M14-M15), n16 (M17-M16), n19 (M18-M19).
*
* Sizing: PMOS 0.90 um and NMOS 0.56 um, as dfpt_tspc_1, the widest that fit the row
* template's three-track band.
*
* Port order: outputs, inputs, supplies, as the kit's sg13g2_stdcell CDL orders them; the
* Verilog model lists Q_N, CLK, D in the same order.
* A series stack is listed in its physical order, rail side first.
.SUBCKT dfnt_tspc_1 Q_N CLK D VDD VSS
*.PININFO CLK:I D:I Q_N:O VDD:B VSS:B
* stage 1
M13 n12 D VSS VSS sg13_lv_nmos W=0.56u L=0.13u
M12 N4 CLK n12 VSS sg13_lv_nmos W=0.56u L=0.13u
M11 N4 D VDD VDD sg13_lv_pmos W=0.90u L=0.13u
* stage 2
M16 n16 CLK VSS VSS sg13_lv_nmos W=0.56u L=0.13u
M17 N5 N4 n16 VSS sg13_lv_nmos W=0.56u L=0.13u
M15 N5 N4 n14 VDD sg13_lv_pmos W=0.90u L=0.13u
M14 n14 CLK VDD VDD sg13_lv_pmos W=0.90u L=0.13u
* stage 3
M20 Q_N N5 VSS VSS sg13_lv_nmos W=0.56u L=0.13u
M19 Q_N CLK n19 VDD sg13_lv_pmos W=0.90u L=0.13u
M18 n19 N5 VDD VDD sg13_lv_pmos W=0.90u L=0.13u
.ENDS

* dfpt_tspc_1 -- positive-edge TSPC D flop, inverting (Q_N is the complement of the D
* captured at the rising CLK edge). CDL source of the cell: written here, never derived
* from the layout. Devices sg13_lv_nmos / sg13_lv_pmos, L = 0.13 um, for VDD = 1.2 V.
*
* Reconstruction. Figure 1 of the source paper ("Design and simulation of a high-speed,
* low-power dynamic dual-edge flip-flop") did not survive the text extraction. The circuit
* below was rebuilt from these sentences, read in the extracted text:
*  - §2-1: in the D-PETFF of Figure 1 the clock's fall carries the input state to node N2
*    or N3 and the clock's rise carries it from there to the output; the D-PETFF is an
*    inverting D flop triggered on the rising edge.
*  - §2-1, the negative-edge twin (Figure 2, M11-M20, nodes N4, N5), whose device-level
*    description survived: M11/M12/M13 form the first stage on N4; M14 and M15 pull N5 to
*    VDD, M16 (gate on the clock) and M17 (gate on N4) pull N5 to ground; M18 and M19 pull
*    the output to VDD, M20 pulls it to ground. Figure 1 is taken as its dual (NMOS and
*    PMOS exchanged, VDD and VSS exchanged), 3 + 4 + 3 devices, four of them clocked.
*  - §3: the W/L of M5 and M6 of Figure 1 are set for VOUT = VDD/2 to limit charge sharing
*    while N1 discharges; so M5 and M6 are the pair whose gates are on N1.
*  - the abstract: a true-single-phase-clock (TSPC) flop, one clock phase, no inverted clock.
* Standard single-phase form used for the rest (stage order and the clocked device at the
* rail end of each stack), as in the TSPC flops the paper cites as [13].
*
* Nodes: N1 first-stage (master) node, N2 second-stage (slave) node, N3 inside the first
* stage's PMOS stack (M1-M2). Inner stack nodes of stages 2 and 3: n4a, n4b, n9.
* Four clocked devices: M2, M4, M7, M9.
*   CLK low : M2 on  -> N1 = not D;  M4 on, M7 off -> N2 can only rise; M9 off -> Q_N holds.
*   CLK high: M2 off -> N1 can only fall; M7 on -> N2 = not N1 = D (falls only); Q_N = not N2.
*
* Sizing: PMOS 0.90 um and NMOS 0.56 um, the widest that fit the row template's
* three-track band (cells/dfpt_tspc_1/dfpt_tspc_1.tcl). The second stage switches at VDD/2
* (the source paper, section 3, for M5 and M6): `tclsh cells/dfpt_tspc_1/trip_m5m6.tcl`,
* run on 2026-12-17 at tt, gave N1 = 0.607 V for N2 = 0.600 V.
*
* Port order: outputs, inputs, supplies, as the kit's sg13g2_stdcell CDL orders them; the
* Verilog model lists Q_N, CLK, D in the same order.
* A series stack is listed in its physical order, source side first.
.SUBCKT dfpt_tspc_1 Q_N CLK D VDD VSS
*.PININFO CLK:I D:I Q_N:O VDD:B VSS:B
* stage 1
M1 N3 D VDD VDD sg13_lv_pmos W=0.90u L=0.13u
M2 N1 CLK N3 VDD sg13_lv_pmos W=0.90u L=0.13u
M3 N1 D VSS VSS sg13_lv_nmos W=0.56u L=0.13u
* stage 2
M4 n4a CLK VDD VDD sg13_lv_pmos W=0.90u L=0.13u
M5 N2 N1 n4a VDD sg13_lv_pmos W=0.90u L=0.13u
M6 N2 N1 n4b VSS sg13_lv_nmos W=0.56u L=0.13u
M7 n4b CLK VSS VSS sg13_lv_nmos W=0.56u L=0.13u
* stage 3
M8 Q_N N2 VDD VDD sg13_lv_pmos W=0.90u L=0.13u
M9 Q_N CLK n9 VSS sg13_lv_nmos W=0.56u L=0.13u
M10 n9 N2 VSS VSS sg13_lv_nmos W=0.56u L=0.13u
.ENDS
