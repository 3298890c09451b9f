LUSIR datasheet: recovery from 20 mV input overloads, a pair and either side alone, both ranges
.param range=0
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/lusir_amp.spice
.include $ROOT/cells/lusir.spice

vdd VDD 0 {vdd}
ven ENS 0 {vdd}
vsrc SRC 0 dc 0 pwl(0 0 50u 0 50.1u 20m 90u 20m 90.1u -20m 130u -20m 130.1u 0)
xdut VDD 0 IN OUT CAP IBIAS EN RANGE lusir

* The pair is +20 mV for 40 us and then -20 mV for 40 us, as in the overload
* bench, and one side is +20 mV or -20 mV for 40 us. Recovery runs from the
* end of the last input edge until OUT stays within 10 mV of its level before
* the overload.
.control
set num_threads=1
save v(out)

* The vectors that outlive a run (supply, released, range_volts and stop) are
* all first made before the first analysis, so they live in the const plot
* and later lets update them there. A vector first made after a run would
* belong to that run's plot and be out of sight after the next one.
let supply = @vdd[dc]

foreach kind 0 1 2
  * the last input edge ends at 130.1 us for the pair, 90.1 us for one side
  let released = 90.1e-6
  if $kind = 0
    set shape = pair
    alter @vsrc[pwl] = [ 0 0 50u 0 50.1u 20m 90u 20m 90.1u -20m 130u -20m 130.1u 0 ]
    let released = 130.1e-6
  end
  if $kind = 1
    set shape = positive
    alter @vsrc[pwl] = [ 0 0 50u 0 50.1u 20m 90u 20m 90.1u 0 ]
  end
  if $kind = 2
    set shape = negative
    alter @vsrc[pwl] = [ 0 0 50u 0 50.1u -20m 90u -20m 90.1u 0 ]
  end

  foreach range 0 1
    if $range = 0
      set gain = 46
    else
      set gain = 60
    end
    let range_volts = $range*supply
    alter vrange dc = $&range_volts

    * Steps are held to 50 ns: at the default reltol, steps of 1 us misplace
    * the return to within 10 mV after +20 mV in the 46 dB range.
    let stop = released + 1500e-6
    tran 0.05u $&stop 0 0.05u

    * A failed meas keeps what the name held, so each name is set first to
    * a value that reads as a failure: no rest level, or no return before
    * the record's end.
    let rest = 0
    meas tran rest find v(out) at=49u
    let error = abs(v(out) - rest) - 0.01
    let last = length(error) - 1
    let overload = (stop - released)*1e6
    if error[last] > 0
      echo "ds_overload: $gain dB range, $shape: OUT is still outside 10 mV at the record's end"
    else
      let peak = 1
      meas tran peak max error from=$&released
      if peak > 0
        let back = stop
        meas tran back when error=0 cross=last from=$&released
        let overload = (back - released)*1e6
      else
        let overload = 0
      end
    end
    let overload{$gain}_{$shape}_us = overload
    print overload{$gain}_{$shape}_us
  end
end
.endc
.end
