# Characterisation data of the kit's sg13g2_dfrbp_1, for check C13 (the DITAP specification,
# §10 C13) only: the characteriser runs the kit's CDL with RESET_B tied high, and the result
# is compared with the kit's published Liberty files. Read by char/char.tcl,
# char/liberty.tcl (-cfg) and char/check/c13/compare.tcl.
# kind flop, edge rise: a rising-edge D flop; dynamic 0: a static flop (no F4 runs); outputs Q
# (function IQ) and Q_N (IQN).
set cellcfg { kind flop  edge rise  dynamic 0  clock CLK  data D  outputs {Q IQ Q_N IQN}  ties {RESET_B 1}  footprint dfrbp  ff {IQ IQN} }
