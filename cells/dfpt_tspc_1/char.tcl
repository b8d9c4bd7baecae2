# Characterisation data of dfpt_tspc_1 (positive-edge TSPC D flop, inverting; the DITAP
# specification, §4). Read by char/char.tcl (benches of the kind, char/kinds/flop.tcl) and
# char/liberty.tcl.
#   edge     the active clock edge (rise: captures at the rising CLK edge)
#   dynamic  1: a dynamic (TSPC) flop, which holds data only while its clock runs (F4 is
#            measured, and the clock slew limit is searched with its longest phase)
#   outputs  output pins and their functions (IQN: the complement of the captured D)
#   ties     pins held at a level for the whole characterisation (none)
set cellcfg {
    kind       flop
    edge       rise
    dynamic    1
    clock      CLK
    data       D
    outputs    {Q_N IQN}
    ties       {}
    footprint  dfpt_tspc
    ff         {IQ IQN}
}
