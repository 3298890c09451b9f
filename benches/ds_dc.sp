LUSIR datasheet: OUT's DC point, the IBIAS pin and the EN pin current
.param range=0 enable=1
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/lusir_amp.spice
.include $ROOT/cells/lusir.spice

vdd VDD 0 {vdd}
ven ENS 0 {enable*vdd}
vsrc SRC 0 dc 0
xdut VDD 0 IN OUT CAP IBIAS EN RANGE lusir

.control
set num_threads=1

* enabled, in each range
foreach gain 46 60
  if $gain = 46
    alterparam range=0
  else
    alterparam range=1
  end
  reset
  op
  let out{$gain}_v = v(out)
  let offset{$gain}_mv = (v(out) - v(xdut.xamp.S))*1000
  let idd{$gain}_ma = -i(vdd)*1000
  print out{$gain}_v offset{$gain}_mv idd{$gain}_ma
end
let ibias_v = v(ibias)
let en_high_na = -i(ven)*1e9
print ibias_v en_high_na

* disabled
alterparam enable=0
reset
op
let en_low_na = -i(ven)*1e9
let idd_off_na = -i(vdd)*1e9
print en_low_na idd_off_na
.endc
.end
