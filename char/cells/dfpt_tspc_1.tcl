# Characterisation data of dfpt_tspc_1 (positive-edge TSPC D flop, inverting; the
# DITAP specification, §4). Read by char/char.tcl and char/liberty.tcl.
# kind dff_pos_inv: benches in char/char.tcl drive CLK and D and load Q_N; the cell's
# .subckt ports are Q_N CLK D VDD VSS.
set cellcfg {
    kind       dff_pos_inv
    footprint  dfpt_tspc
    clock      CLK
    data       D
    out        Q_N
    ff         {IQ IQN}
    out_func   IQN
}
