# Characterisation data of dfnt_tspc_1 (negative-edge TSPC D flop, inverting; the DITAP
# specification, §4). Read by char/char.tcl (benches of the kind, char/kinds/flop.tcl) and
# char/liberty.tcl.
#   edge     the active clock edge (fall: captures at the falling CLK edge)
#   dynamic  1: a dynamic (TSPC) flop, which holds data only while its clock runs (F4 is
#            measured, and the clock slew limit is searched with its longest phase)
#   outputs  output pins and their functions (IQN: the complement of the captured D)
#   ties     pins held at a level for the whole characterisation (none)
set cellcfg {
    kind       flop
    edge       fall
    dynamic    1
    clock      CLK
    data       D
    outputs    {Q_N IQN}
    ties       {}
    footprint  dfnt_tspc
    ff         {IQ IQN}
}
