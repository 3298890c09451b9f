LUSIR datasheet: OUT settling after a supply ramp from 0 V in 10 us
.param range=0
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

* CAP and the coupling capacitor start at 0 V with uic. IN's bias comes
* through R_B and the coupling capacitor, about 40 ms a time constant, so the
* record runs to 400 ms.
.control
set num_threads=1
save v(out) v(cap) v(in)

foreach gain 46 60
  if $gain = 46
    alterparam range=0
  else
    alterparam range=1
  end
  reset
  op
  set opplot = $curplot
  tran 1u 400m 0 20u uic
  let out_final{$gain}_v = {$opplot}.v(out)
  let in_final = {$opplot}.v(in)
  print out_final{$gain}_v

  * OUT and IN against their operating points at the record's end
  let end_index = length(v(out)) - 1
  let out_residual{$gain}_mv = (v(out)[end_index] - out_final{$gain}_v)*1000
  let in_residual{$gain}_mv = (v(in)[end_index] - in_final)*1000
  print out_residual{$gain}_mv in_residual{$gain}_mv

  * last exit from each band, counted from the end of the ramp
  let outside = abs(v(out) - out_final{$gain}_v) - 0.1
  meas tran exit100mv{$gain} when outside=0 cross=last
  let outside = abs(v(out) - out_final{$gain}_v) - 0.01
  meas tran exit10mv{$gain} when outside=0 cross=last
  if outside[end_index] > 0
    echo "ds_powerup: OUT is still outside 10 mV of its operating point at the record's end in the $gain dB range"
  else
    let within100mv{$gain}_ms = (exit100mv{$gain} - 10u)*1000
    let within10mv{$gain}_ms = (exit10mv{$gain} - 10u)*1000
    print within100mv{$gain}_ms within10mv{$gain}_ms
  end
end
.endc
.end
