LUSIR thd: 0.8 V peak-to-peak output at 100 kHz in both ranges
.param range=0 amplitude=2.005m
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/lusir_amp.spice
.include $ROOT/cells/lusir.spice

vdd VDD 0 {vdd}
ven ENS 0 {vdd}
vsrc SRC 0 dc 0 sin(0 {amplitude} 100k 0 0 0)
xdut VDD 0 IN OUT CAP IBIAS EN RANGE lusir

* The records go to the run folder, where benches/thd_post.py reads them.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)

alterparam range=0
alterparam amplitude=2.005m
reset
tran 20n 350u 0 50n
wrdata thd46.txt v(out)

alterparam range=1
alterparam amplitude=0.4m
reset
tran 20n 350u 0 50n
wrdata thd60.txt v(out)
.endc
.end
