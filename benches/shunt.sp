LUSIR shunt: return ratio of the follower-shunt loop inside the gate bias, at its port pair
.param range=1
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/lusir_amp.spice

vdd VDD 0 {vdd}
ven ENS 0 {vdd}
vsrc SRC 0 dc 0
xdut VDD 0 IN OUT OUT CAP IBIAS EN RANGE FV FV SGO SGI lusir_amp

* double injection, as in the loop bench: vprobe from SGO to the shunt's
* gate, iprobe into SGO
vprobe SGI SGO dc 0 ac 0
iprobe 0 SGO dc 0 ac 0

.control
set num_threads=1
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 20 1k 20g
let tv = -v(sgo)/v(sgi)
set vplot = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1k 20g
let ti = 1/(-i(vprobe)) - 1
let tvv = {$vplot}.tv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac crossover when t_db=0
meas ac phase find t_deg when t_db=0
meas ac t0_db find t_db at=1k
let pm_deg = phase + 180
let fc_mhz = crossover/1e6
print pm_deg fc_mhz t0_db
.endc
.end
