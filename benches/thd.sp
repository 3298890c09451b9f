LUSIR thd: 0.8 V peak-to-peak output at 100 kHz in both ranges
.param range=0 amplitude=2m
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/lusir_amp.spice
.include $ROOT/cells/lusir.spice

vdd VDD 0 {vdd}
ven ENS 0 {vdd}
vsrc SRC 0 dc 0 ac 1 sin(0 {amplitude} 100k 0 0 0)
xdut VDD 0 IN OUT CAP IBIAS EN RANGE lusir

* Each range's input comes from this corner's own gain, so OUT is 0.8 V
* peak-to-peak wherever the gain sits. The records go to the run folder,
* where benches/thd_post.py reads them.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)

foreach range 0 1
  if $range = 0
    set gain = 46
  else
    set gain = 60
  end
  alterparam range=$range
  reset
  ac lin 1 100k 100k
  let amplitude = 0.4/abs(v(out))
  let input{$gain}_mv = amplitude*1000
  print input{$gain}_mv
  alterparam amplitude=$&amplitude
  reset
  tran 20n 350u 0 50n
  wrdata thd{$gain}.txt v(out)
end
.endc
.end
