1 V carrier into 50 ohm, released at 20 ns
* Supply load draws 20 mA and the pin path 10 uA, so PDC is 36.018 mW.
vsup vsup 0 dc 1.8
rsup vsup 0 90
rpin vsup pin 180k
vpin pin 0 dc 0
vcarrier rfout 0 sin(0 1 2.44e9 20n)
rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 60n 0 5p
wrdata func.dat v(rfout) v(vsup) i(vsup) i(vpin)
.endc
.end
