LUSIR power: idle supply power from a transient
.param range=1
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/lusir_amp.spice
.include $ROOT/cells/lusir.spice

vdd VDD 0 {vdd}
ven ENS 0 {vdd}
vsrc SRC 0 dc 0
xdut VDD 0 IN OUT CAP IBIAS EN RANGE lusir

.control
set num_threads=1
tran 10n 20u 0 50n
meas tran supply_current avg i(vdd) from=10u to=20u
let p_mw = -supply_current*v(vdd)[0]*1000
print p_mw
.endc
.end
