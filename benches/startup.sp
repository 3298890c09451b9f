LUSIR startup: supply ramp from 0 V in 10 us, bias lines and GB settling
.param range=1
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/lusir_amp.spice
.include $ROOT/cells/lusir.spice

* supply ramp, with EN following VDD
.param ramp=10u
vramp VDDR 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vdd VDD VDDR 0
ven ENS VDD 0
vsrc SRC 0 dc 0
xdut VDD 0 IN OUT CAP IBIAS EN RANGE lusir

.control
set num_threads=1
save v(xdut.xamp.xcore.B) v(xdut.xamp.S) v(xdut.xamp.xcore.NW) v(xdut.xamp.xcore.PW) v(xdut.xamp.PS) v(xdut.xamp.PSC) v(xdut.xamp.PT) v(xdut.xamp.NS) v(xdut.xamp.N2) v(xdut.xamp.PG) v(xdut.xamp.xgatebias.GB)

* Final values come from the operating point at full supply, not from the
* record's end, because the coupling capacitor and with it GB's load are
* still moving at 1.5 ms.
op
set opplot = $curplot
tran 0.2u 1.5m 0 1u uic
let settle = 0
foreach node PS PSC PT NS N2 PG xgatebias.GB
  let wave = v(xdut.xamp.$node)
  let final = {$opplot}.v(xdut.xamp.$node)
  let excess = abs(wave - final) - 0.02*abs(final)
  let last_out = -1
  meas tran last_out when excess=0 cross=last
  if last_out < 0
    echo "startup: $node never settled or the measure failed"
    let settle = 1
  end
  if excess[length(excess)-1] > 0
    echo "startup: $node is still outside 2% of its operating point at the record's end"
    let settle = 1
  end
  if last_out > settle
    let settle = last_out
  end
end
* off range switch in the 60 dB range, from a cold start with CAP at 0 V
let b = v(xdut.xamp.xcore.B)
let s = v(xdut.xamp.S)
let nw = v(xdut.xamp.xcore.NW)
let pw = v(xdut.xamp.xcore.PW)
let forward = max(max(b - nw, s - nw), max(pw - b, pw - s))
let switch_forward_mv = vecmax(forward)*1000
print switch_forward_mv

if settle < 1
  let settle_us = (settle - 10u)*1e6
  print settle_us
end
.endc
.end
