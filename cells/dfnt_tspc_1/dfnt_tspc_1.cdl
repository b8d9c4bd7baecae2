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
