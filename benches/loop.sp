LUSIR loop: return ratio of the main loop at the FB pair, both ranges
.param range=0
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/lusir_amp.spice

vdd VDD 0 {vdd}
ven ENS 0 {vdd}
vsrc SRC 0 dc 0
xdut VDD 0 IN OUT FB CAP IBIAS EN RANGE FV FV SG SG lusir_amp

* double injection at the break: vprobe from OUT to FB, iprobe into OUT
vprobe FB OUT dc 0 ac 0
iprobe 0 OUT dc 0 ac 0

* T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv = -v(OUT)/v(FB) under voltage
* injection and Ti = 1/i(FB side) - 1 under unit current injection
.control
set num_threads=1

* Each range gets its own measure names, because a failed measure keeps its
* old value.
foreach range 0 1
  if $range = 0
    set gain = 46
  else
    set gain = 60
  end
  alterparam range=$range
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
  meas ac crossover{$gain} when t_db=0
  meas ac phase{$gain} find t_deg when t_db=0
  meas ac t{$gain}_100k_db find t_db at=100k
  let pm{$gain}_deg = phase{$gain} + 180
  let fc{$gain}_khz = crossover{$gain}/1000
  print pm{$gain}_deg fc{$gain}_khz t{$gain}_100k_db
end
.endc
.end
