LUSIR enable: EN low for 100 us with CAP charged, 46 dB range
.param range=0
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/lusir_amp.spice
.include $ROOT/cells/lusir.spice

vdd VDD 0 {vdd}
ven ENS 0 pwl(0 {vdd} 50u {vdd} 50.1u 0 150u 0 150.1u {vdd})
vsrc SRC 0 dc 0
xdut VDD 0 IN OUT CAP IBIAS EN RANGE lusir

* Every millivolt that CAP loses while disabled comes back as R_F/R_G times
* that at OUT once the loop closes again.
.control
set num_threads=1
save v(cap) v(xdut.xamp.xstage2.KG)
tran 0.1u 152u 0 0.2u
meas tran cap_before find v(cap) at=49u
meas tran cap_after find v(cap) at=150u
meas tran kg_off_max max v(xdut.xamp.xstage2.KG) from=51u to=150u
let cap_change_mv = abs(cap_after - cap_before)*1000
print cap_change_mv kg_off_max
.endc
.end
