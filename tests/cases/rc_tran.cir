* RC low pass driven by a 100 kHz sine, a short wrdata record for the reader tests
* run from this folder: ngspice -b rc_tran.cir
vin in 0 sin(0 0.4 100k)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5u 5u
wrdata rc_tran.txt v(out)
.endc
.end
