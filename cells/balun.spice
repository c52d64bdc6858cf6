.subckt balun PA PB CT SOUT SGND k12=-0.1

* GEOMETRY
* One-turn primary split at its far side by the tap CT, so each half is half a loop. Both
* halves are written in the direction of the loop (PA to CT, CT to PB), and in that sense the
* halves of one turn couple at about -0.1. A primary of two interleaved turns couples its
* halves at about +0.3. One-turn secondary stacked under the primary, SOUT leaving beside PA
* and SGND beside PB.
* 0.75 is the coupling of the whole primary to the secondary. Each half then couples at
* 0.75 sqrt((1 + k12) / 2), 0.50 for the one-turn primary.
.param khalf = {0.75*sqrt((1+k12)/2)}

* WINDINGS
* series R for Q = 10 at 2.44 GHz, held constant over frequency as in the coil model
* 1.9 nH a half and 1.4 nH of secondary. The halves were shortened from 2 nH for PAE at tt
* with the MID coil and the redrawn M2 in place. A lower load than this widens the step to code 00 beyond
* 13 dB, because at code 00 the stage is a current source.
.param lhalf = 1.9n
.param lsec = 1.4n
.param qloss = {2*3.14159265*2.44e9/10}

* PRIMARY
lpa PA pa_mid {lhalf}
rpa pa_mid CT {qloss*lhalf}
lpb CT pb_mid {lhalf}
rpb pb_mid PB {qloss*lhalf}

* SECONDARY
ls SOUT sout_mid {lsec}
rs sout_mid SGND {qloss*lsec}

* COUPLING
kpab lpa lpb {k12}
kpas lpa ls {khalf}
kpbs lpb ls {khalf}

* INTERWINDING CAPACITANCE
* 150 fF along the stacked turns, lumped at the ends that lie side by side
cwa PA SOUT 75f
cwb PB SGND 75f

.ends balun
