* model sweep case: a divider with no control section
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include nodeset.spice
vsup top 0 1.5
r1 top mid 2k
r2 mid 0 1k

set wr_singlescale
dc vsup 0 1.5 0.5
wrdata divider.dat v(mid)

.end
