LUSIR datasheet: supply rejection at 100 kHz in both ranges
.param range=0 signal=1 ripple=0
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/lusir_amp.spice
.include $ROOT/cells/lusir.spice

* EN is tied to VDD, so it carries the same ripple. RANGE keeps the fixture's
* clean source, because ripple on it moved psrr60_db by under 0.01 dB at tt.
vdd VDD 0 dc {vdd} ac {ripple}
ven ENS VDD 0
vsrc SRC 0 dc 0 ac {signal}
xdut VDD 0 IN OUT CAP IBIAS EN RANGE lusir

.control
set num_threads=1
save v(out) v(pin) v(vdd)

foreach gain 46 60
  if $gain = 46
    alterparam range=0
  else
    alterparam range=1
  end

  * signal gain, IN pin to OUT
  alterparam signal=1
  alterparam ripple=0
  reset
  ac lin 1 100k 100k
  let signal{$gain}_db = db(v(out)/v(pin))
  set signalplot = $curplot

  * supply gain, VDD to OUT
  alterparam signal=0
  alterparam ripple=1
  reset
  ac lin 1 100k 100k
  let supply{$gain}_db = db(v(out)/v(vdd))
  let signal{$gain}_db = {$signalplot}.signal{$gain}_db
  let psrr{$gain}_db = signal{$gain}_db - supply{$gain}_db
  print signal{$gain}_db supply{$gain}_db psrr{$gain}_db
end
.endc
.end
