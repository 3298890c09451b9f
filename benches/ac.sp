LUSIR ac: gain at 100 kHz and upper -3 dB frequency in both ranges
.param range=0
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/lusir_amp.spice
.include $ROOT/cells/lusir.spice

vdd VDD 0 {vdd}
ven ENS 0 {vdd}
vsrc SRC 0 dc 0 ac 1
xdut VDD 0 IN OUT CAP IBIAS EN RANGE lusir

.control
set num_threads=1

alterparam range=0
reset
ac dec 40 1k 100meg
let gain = db(v(out)/v(pin))
meas ac gain46_db find gain at=100k
let corner = gain46_db - 3
meas ac bw46_hz when gain=corner fall=last
let bw46_khz = bw46_hz/1000
print gain46_db bw46_khz

alterparam range=1
reset
op
let out_offset_mv = (v(out) - v(xdut.xamp.S))*1000
print out_offset_mv
ac dec 40 1k 100meg
let gain = db(v(out)/v(pin))
meas ac gain60_db find gain at=100k
let corner = gain60_db - 3
meas ac bw60_hz when gain=corner fall=last
let bw60_khz = bw60_hz/1000
print gain60_db bw60_khz
.endc
.end
