* level bench case: a 1 GHz carrier into 50 ohm, a load that names no cell
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vs rfout 0 sin(0 1 1e9)
rload rfout 0 50
xload rfout 0 no_such_cell
.control
set wr_singlescale
set wr_vecnames
tran 10p $STOP 0 10p
wrdata level_$MODE1$MODE0.dat v(rfout)
.endc
.end
