6 dB pi attenuator between two 50 ohm ports
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
rshunt1 in 0 150.5
rseries in out 37.35
rshunt2 out 0 150.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 10 1e9 10e9
wrdata stab.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
