* Device counter test input (signoff/devcount.tcl), written here with known counts:
* 6 devices, 3 of them clocked (gate on CLK); 8 device lines, 5 of them clocked.
* It holds M-lines and X-lines, a parameter on a continuation line, a clock net written in
* lower case, one transistor extracted as two parallel fingers with source and drain
* swapped on the second (one device, two lines), and one with m=2 (one device, two lines).
.subckt small Y CLK A VDD VSS
M1 n1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
M2 Y clk n1 VDD sg13_lv_pmos w=0.84u l=0.13u
X3 Y A VSS VSS sg13_lv_nmos w=0.42u
+ l=0.13u
X4a n2 CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X4b VSS CLK n2 VSS sg13_lv_nmos w=0.42u l=0.13u
M5 n3 CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u m=2
M6 n3 Y VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
