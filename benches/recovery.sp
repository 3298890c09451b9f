LUSIR recovery: wake-up after EN is low for 200 us and for 10 ms with CAP charged, both ranges
.param range=0
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/lusir_amp.spice
.include $ROOT/cells/lusir.spice

* EN falls at 10 us and rises after the low time, with 100 ns edges
vdd VDD 0 {vdd}
ven ENS 0 pwl(0 {vdd} 10u {vdd} 10.1u 0 210u 0 210.1u {vdd})
vsrc SRC 0 dc 0
xdut VDD 0 IN OUT CAP IBIAS EN RANGE lusir

* Each run starts from the operating point, so CAP is charged. The records go
* to the run folder, where benches/recovery_post.py times OUT's return and
* reads CAP's change. Range and EN-low time are changed with alter, because
* a reset reloads the circuit and costs more than a run of 200 us.
* CAP's charge is read on the capacitor itself (CAPC, behind the bond and ESR,
* where a nanosecond edge current shows as a spike), in microvolts on a node
* near 0.9 V, which the default reltol of 1e-3 would blur by hundreds of
* microvolts.
.options reltol=1e-5 vntol=1e-7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(out) v(capc) v(en) v(vdd)

* The vectors that outlive a run (supply, the EN edge times, range_volts and
* stop) are all first made before the first analysis, so they live in the
* const plot and later lets update them there. A vector first made after a
* run would belong to that run's plot and be out of sight after the next one.
let supply = @vdd[dc]

foreach low 200u 10m
  let fall_end = 10.1e-6
  let rise_start = 10e-6 + $low
  let rise_end = 10.1e-6 + $low
  alter @ven[pwl] = [ 0 $&supply 10u $&supply $&fall_end 0 $&rise_start 0 $&rise_end $&supply ]

  foreach range 0 1
    if $range = 0
      set gain = 46
    else
      set gain = 60
    end
    let range_volts = $range*supply
    alter vrange dc = $&range_volts

    * The step is held to 5 us, which keeps the 10 ms runs short. At tt it
    * gave the wake-up time of a 1 us limit within 2 us, while 20 us let OUT
    * wobble by 20 mV about its final value. The PWL corners are breakpoints,
    * so each EN edge is still resolved.
    let stop = rise_end + 500e-6
    tran 0.1u $&stop 0 5u
    wrdata recovery{$gain}_{$low}.txt v(out) v(capc) v(en) v(vdd)
  end
end
.endc
.end
