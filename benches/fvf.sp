LUSIR fvf: return ratio of the gate-bias loop at its port pair
.param range=1
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/lusir_amp.spice

vdd VDD 0 {vdd}
ven ENS 0 {vdd}
vsrc SRC 0 dc 0
xdut VDD 0 IN OUT OUT CAP IBIAS EN RANGE FVO FVI SG SG lusir_amp

* double injection, as in the loop bench: vprobe from FVO to FVI
vprobe FVI FVO dc 0 ac 0
iprobe 0 FVO dc 0 ac 0

.control
set num_threads=1

* replica source against VREF
op
let fvo_error_mv = (v(fvo) - v(xdut.vref))*1000
print fvo_error_mv

alter vprobe ac = 1
alter iprobe ac = 0
ac dec 20 10 1g
let tv = -v(fvo)/v(fvi)
set vplot = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 10 1g
let ti = 1/(-i(vprobe)) - 1
let tvv = {$vplot}.tv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac crossover when t_db=0
meas ac phase find t_deg when t_db=0
meas ac t0_db find t_db at=10
let pm_deg = phase + 180
let fc_khz = crossover/1000
print pm_deg fc_khz t0_db
.endc
.end
