LUSIR psrr: gain from VDD to OUT at 10 kHz and 100 kHz in both ranges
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

* Each sweep holds 10 kHz as its first point and 100 kHz as its last.
.control
set num_threads=1
save v(out) v(pin) v(vdd)

foreach range 0 1
  if $range = 0
    set gain = 46
  else
    set gain = 60
  end
  alterparam range=$range

  * signal gain, IN pin to OUT
  alterparam signal=1
  alterparam ripple=0
  reset
  ac lin 10 10k 100k
  let signal = db(v(out)/v(pin))
  set signalplot = $curplot

  * supply gain, VDD to OUT
  alterparam signal=0
  alterparam ripple=1
  reset
  ac lin 10 10k 100k
  let supply = db(v(out)/v(vdd))
  let psrr = {$signalplot}.signal - supply
  let supply{$gain}_db = supply[9]
  let supply{$gain}_10k_db = supply[0]
  let psrr{$gain}_db = psrr[9]
  let psrr{$gain}_10k_db = psrr[0]
  print supply{$gain}_db supply{$gain}_10k_db psrr{$gain}_db psrr{$gain}_10k_db
end
.endc
.end
