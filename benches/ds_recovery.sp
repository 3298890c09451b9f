LUSIR datasheet: recovery of OUT after EN is low for 200 us with CAP charged
.param range=0
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/lusir_amp.spice
.include $ROOT/cells/lusir.spice

* EN falls at 10 us and rises at 210 us, with 100 ns edges
vdd VDD 0 {vdd}
ven ENS 0 pwl(0 {vdd} 10u {vdd} 10.1u 0 210u 0 210.1u {vdd})
vsrc SRC 0 dc 0
xdut VDD 0 IN OUT CAP IBIAS EN RANGE lusir

* While EN is low OUT rests at CAP's voltage through the string, so it barely
* moves. The excursion comes after EN rises, while the bias lines recover.
.control
set num_threads=1
save v(out) v(en) v(vdd) v(cap)

foreach gain 46 60
  if $gain = 46
    alterparam range=0
  else
    alterparam range=1
  end
  reset
  tran 0.1u 3m 0 1u

  * operating point, just before EN falls
  meas tran out_op{$gain}_v find v(out) at=9u
  meas tran cap_op{$gain}_v find v(cap) at=9u
  meas tran out_disabled{$gain}_v find v(out) at=209u
  let en_over_half = v(en) - v(vdd)/2
  meas tran en_rise{$gain} when en_over_half=0 rise=1

  * peak excursion after EN rises
  meas tran out_high{$gain}_v max v(out) from=210u to=3m
  meas tran out_low{$gain}_v min v(out) from=210u to=3m
  let rise = out_high{$gain}_v - out_op{$gain}_v
  let fall = out_op{$gain}_v - out_low{$gain}_v
  let excursion = rise
  if fall > rise
    let excursion = -fall
  end
  let excursion{$gain}_mv = excursion*1000
  print excursion{$gain}_mv

  * last exit from the 10 mV band, which must hold at the record's end
  let outside = abs(v(out) - out_op{$gain}_v) - 0.01
  let end_index = length(outside) - 1
  let cap_shift{$gain}_mv = (v(cap)[end_index] - cap_op{$gain}_v)*1000
  print cap_shift{$gain}_mv
  meas tran band_exit{$gain} when outside=0 cross=last from=210u
  if outside[end_index] > 0
    echo "ds_recovery: OUT is still outside 10 mV of its operating point at the record's end in the $gain dB range"
  else
    let recovery{$gain}_us = (band_exit{$gain} - en_rise{$gain})*1e6
    print recovery{$gain}_us
  end
end
.endc
.end
