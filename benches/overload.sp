LUSIR overload: 20 mV at the input for 40 us each way, 46 dB range
.param range=0
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/lusir_amp.spice
.include $ROOT/cells/lusir.spice

vdd VDD 0 {vdd}
ven ENS 0 {vdd}
vsrc SRC 0 dc 0 pwl(0 0 50u 0 50.1u 20m 90u 20m 90.1u -20m 130u -20m 130.1u 0)
xdut VDD 0 IN OUT CAP IBIAS EN RANGE lusir

.control
set num_threads=1
save v(out) v(xdut.xamp.xstage2.KG) v(xdut.xamp.N2)
tran 0.05u 300u 0 0.1u

* sink gate against its drain and against N2
let vdg = v(out) - v(xdut.xamp.xstage2.KG)
let kg_n2 = v(xdut.xamp.xstage2.KG) - v(xdut.xamp.N2)
meas tran sink_vdg_max max vdg
meas tran kg_above_n2 max kg_n2
meas tran kg_below_n2 min kg_n2

* recovery to 10 mV of the output's resting level
meas tran out_rest find v(out) at=49u
let error = abs(v(out) - out_rest) - 0.01
meas tran recovered when error=0 cross=last
let recovery_us = (recovered - 130.1u)*1e6
print sink_vdg_max kg_above_n2 kg_below_n2 recovery_us
.endc
.end
