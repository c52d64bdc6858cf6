.subckt pa_diff_midnet MIDA MIDB VSS

* ROUTE
* each MID pin to the coil, about 150 um of met4
cmida MIDA VSS 30f
cmidb MIDB VSS 30f

* MID COIL
* One coil across the two MID nodes returns the charge of their differential swing, as the
* coil to ground does in the single-ended stage. Its centre is a virtual ground, so each half
* sees half of it.
xlmid MIDA MIDB coil l=4.4n

.ends pa_diff_midnet
