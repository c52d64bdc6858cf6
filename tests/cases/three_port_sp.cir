6 dB pi attenuator behind an ideal balun, as a three-port
* ports 1 and 2 the balanced pair, port 3 the attenuator's far end
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
v3 out 0 dc 0 ac 1 portnum 3 z0 50

* IDEAL BALUN
* 100 ohm across the pair to 50 ohm, turns ratio 1/sqrt(2); the pair's common mode sees an open
esec sint 0 p1 p2 0.7071067811865476
vsense sint sec 0
fpri p1 p2 vsense 0.7071067811865476

* ATTENUATOR
rshunt1 sec 0 150.5
rseries sec out 37.35
rshunt2 out 0 150.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 10 1e9 10e9
wrdata diff_stab.dat S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
