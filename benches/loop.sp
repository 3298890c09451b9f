LUSIR loop: return ratio of the main loop at the FB pair, both ranges
.param range=0
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/lusir_amp.spice

vdd VDD 0 {vdd}
ven ENS 0 {vdd}
vsrc SRC 0 dc 0
xdut VDD 0 IN OUT FB CAP IBIAS EN RANGE FV FV lusir_amp

* double injection at the break: vprobe from OUT to FB, iprobe into OUT
vprobe FB OUT dc 0 ac 0
iprobe 0 OUT dc 0 ac 0

* T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv = -v(OUT)/v(FB) under voltage
* injection and Ti = 1/i(FB side) - 1 under unit current injection
.control
set num_threads=1

* each range has its own measure names, because a failed measure keeps its
* old value

alterparam range=0
reset
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 20 1k 1g
let tv = -v(out)/v(fb)
set vplot = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1k 1g
let ti = 1/(-i(vprobe)) - 1
let tvv = {$vplot}.tv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac crossover46 when t_db=0
meas ac phase46 find t_deg when t_db=0
meas ac t46_100k_db find t_db at=100k
let pm46_deg = phase46 + 180
let fc46_khz = crossover46/1000
print pm46_deg fc46_khz t46_100k_db

alterparam range=1
reset
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 20 1k 1g
let tv = -v(out)/v(fb)
set vplot = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1k 1g
let ti = 1/(-i(vprobe)) - 1
let tvv = {$vplot}.tv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac crossover60 when t_db=0
meas ac phase60 find t_deg when t_db=0
meas ac t60_100k_db find t_db at=100k
let pm60_deg = phase60 + 180
let fc60_khz = crossover60/1000
print pm60_deg fc60_khz t60_100k_db
.endc
.end
