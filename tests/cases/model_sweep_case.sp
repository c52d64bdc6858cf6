* model sweep case: a divider whose middle sits at a third of the supply
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include nodeset.spice
vsup top 0 1.5
r1 top mid 2k
r2 mid 0 1k
.control
set wr_singlescale
dc vsup 0 1.5 0.5
wrdata divider.dat v(mid)
.endc
.end
