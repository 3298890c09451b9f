LUSIR core: feedback string ratio in both ranges
.param range=1
.include $ROOT/benches/core_metal.spice

* Both string ends sit at mid-rail, where the range switch has the least
* drive. M1 is held off with its gate at VDD.
vdd VDD 0 {vdd}
vss VSS 0 0
vmid MID 0 {vdd/2}
vfb FB 0 dc {vdd/2} ac 1
rcap CAP MID {rcapmetal}
vin IN 0 {vdd}
vd1 D1 0 0
vrange RANGE 0 {range*vdd}
xdut IN S D1 FB CAP RANGE VDD VSS lusir_core

.control
set num_threads=1
save v(fb) v(s) @rcap[resistance]

* 60 dB range, switch off
ac lin 1 100k 100k
let ratio60_db = db(v(fb)/v(s))
print ratio60_db

* 46 dB range, switch on
alterparam range=0
reset
ac lin 1 100k 100k
let ratio46_db = db(v(fb)/v(s))
print ratio46_db
let rcapmetal_mohm = @rcap[resistance]*1000
print rcapmetal_mohm
.endc
.end
