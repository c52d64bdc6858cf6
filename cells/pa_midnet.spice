.subckt pa_midnet MID VSS

* ROUTE
* MID leaves the core at its right edge, about 150 um of met4 to the coil
cmid MID VSS 30f

* MID COIL
* Returns MID's charge: with the MIM it resonates MID's capacitance near the carrier, so the
* switch no longer dumps it to ground at each turn-on
xlmid MID nmid coil l=3.4n
* 7.3 pF as four units, a DC block whose reactance cancels 0.58 nH of the coil at the carrier
xcmid1 nmid VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid2 nmid VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid3 nmid VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid4 nmid VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends pa_midnet
