Crossings
=========

Each bench was run once at each crossing of the specification's ranges
that the sign-off corners leave out, by ``make crossings`` (``signoff sim
benches/crossings.toml BENCH --corner NAME --samples 0``) on the schematic
netlists of the commit that carries this file. The verdict is the sign-off
command's own, against the specification's limits. Mismatch is not run
here, and rows set at typical only are left out.

ss_cold_rc_low
--------------

ss, 1.62 V, -40 C, res and cap low.

.. list-table::
   :header-rows: 1
   :widths: 14 22 40 24

   * - Bench
     - Row
     - Figure and limit
     - Verdict
   * - function
     - function
     - 0.7686769 V (at least 0.755, at most 0.848)
     - met on the schematic
   * - function
     - stage1_margin
     - 87.63383 mV (at least 50)
     - met on the schematic
   * - ac
     - gain46
     - 45.9842 dB (at least 45.5, at most 46.5)
     - met on the schematic
   * - ac
     - gain60
     - 59.68969 dB (at least 59.5, at most 60.5)
     - met on the schematic
   * - ac
     - bw46
     - 11498.59 kHz (at least 500)
     - met on the schematic
   * - ac
     - bw60
     - 2698.269 kHz (at least 500)
     - met on the schematic
   * - noise
     - nf
     - 5.085672 dB (at most 7)
     - met on the schematic
   * - noise
     - gate_resistance
     - 0.143918 ohm (at most 5)
     - met on the schematic
   * - noise
     - noise_source_share
     - 0.9999997 (at least 0.999, at most 1.001)
     - met on the schematic
   * - thd
     - thd46
     - -64.425 dB (at most -60)
     - met on the schematic
   * - thd
     - thd60
     - -58.713 dB (at most -50)
     - met on the schematic
   * - thd
     - thd_level46
     - 0.7995 V (at least 0.792, at most 0.808)
     - met on the schematic
   * - thd
     - thd_level60
     - 0.7993 V (at least 0.792, at most 0.808)
     - met on the schematic
   * - loop
     - pm46
     - 74.1175 deg (at least 50)
     - met on the schematic
   * - loop
     - pm60
     - 84.97715 deg (at least 50)
     - met on the schematic
   * - fvf
     - pm_gatebias
     - 88.65955 deg (at least 50)
     - met on the schematic
   * - startup
     - startup
     - 273.1981 us (at most 500)
     - met on the schematic
   * - startup
     - switch_junctions
     - 2.31437 mV (at most 300)
     - met on the schematic

ff_hot_rc_high
--------------

ff, 1.62 V, 105 C, res and cap high.

.. list-table::
   :header-rows: 1
   :widths: 14 22 40 24

   * - Bench
     - Row
     - Figure and limit
     - Verdict
   * - function
     - function
     - 0.00136715 V (at least 0.755, at most 0.848)
     - missed on the schematic
   * - function
     - stage1_margin
     - -167.5789 mV (at least 50)
     - missed on the schematic
   * - function
     - (run)
     - row stage1_margin, missed on the schematic: -167.5789 mV (at least 50)
     - failed to run
   * - ac
     - gain46
     - 43.87162 dB (at least 45.5, at most 46.5)
     - missed on the schematic
   * - ac
     - gain60
     - 4.660659 dB (at least 59.5, at most 60.5)
     - missed on the schematic
   * - ac
     - bw46
     - 2099.759 kHz (at least 500)
     - met on the schematic
   * - ac
     - bw60
     - 10212.33 kHz (at least 500)
     - met on the schematic
   * - ac
     - (run)
     - row bw60, met on the schematic: 10212.33 kHz (at least 500)
     - failed to run
   * - noise
     - nf
     - 13.99543 dB (at most 7)
     - missed on the schematic
   * - noise
     - gate_resistance
     - 0.2648858 ohm (at most 5)
     - met on the schematic
   * - noise
     - noise_source_share
     - 0.9999997 (at least 0.999, at most 1.001)
     - met on the schematic
   * - noise
     - (run)
     - row noise_source_share, met on the schematic: 0.9999997 (at least 0.999, at most 1.001)
     - failed to run
   * - thd
     - thd46
     - -9.481 dB (at most -60)
     - missed on the schematic
   * - thd
     - thd60
     - -7.361 dB (at most -50)
     - missed on the schematic
   * - thd
     - thd_level46
     - 0.5353 V (at least 0.792, at most 0.808)
     - missed on the schematic
   * - thd
     - thd_level60
     - 2.0317 V (at least 0.792, at most 0.808)
     - missed on the schematic
   * - thd
     - (run)
     - row thd_level60, missed on the schematic: 2.0317 V (at least 0.792, at most 0.808)
     - failed to run
   * - loop
     - pm46
     - 1 of 1 runs gave no value:
     - not measured
   * - loop
     - pm60
     - 1 of 1 runs gave no value:
     - not measured
   * - loop
     - (run)
     - row pm60, not measured: 1 of 1 runs gave no value:
     - failed to run
   * - fvf
     - pm_gatebias
     - 1 of 1 runs gave no value:
     - not measured
   * - fvf
     - (run)
     - row pm_gatebias, not measured: 1 of 1 runs gave no value:
     - failed to run
   * - startup
     - startup
     - 442.727 us (at most 500)
     - met on the schematic
   * - startup
     - switch_junctions
     - 2.877291 mV (at most 300)
     - met on the schematic

ss_hot_high_supply_rc_low
-------------------------

ss, 1.98 V, 105 C, res and cap low.

.. list-table::
   :header-rows: 1
   :widths: 14 22 40 24

   * - Bench
     - Row
     - Figure and limit
     - Verdict
   * - function
     - function
     - 0.7899703 V (at least 0.755, at most 0.848)
     - met on the schematic
   * - function
     - stage1_margin
     - 108.7356 mV (at least 50)
     - met on the schematic
   * - ac
     - gain46
     - 46.14034 dB (at least 45.5, at most 46.5)
     - met on the schematic
   * - ac
     - gain60
     - 59.92134 dB (at least 59.5, at most 60.5)
     - met on the schematic
   * - ac
     - bw46
     - 9973.463 kHz (at least 500)
     - met on the schematic
   * - ac
     - bw60
     - 2301.46 kHz (at least 500)
     - met on the schematic
   * - noise
     - nf
     - 6.186447 dB (at most 7)
     - met on the schematic
   * - noise
     - gate_resistance
     - 0.143918 ohm (at most 5)
     - met on the schematic
   * - noise
     - noise_source_share
     - 0.9999997 (at least 0.999, at most 1.001)
     - met on the schematic
   * - thd
     - thd46
     - -57.7 dB (at most -60)
     - missed on the schematic
   * - thd
     - thd60
     - -64.596 dB (at most -50)
     - met on the schematic
   * - thd
     - thd_level46
     - 0.7996 V (at least 0.792, at most 0.808)
     - met on the schematic
   * - thd
     - thd_level60
     - 0.7996 V (at least 0.792, at most 0.808)
     - met on the schematic
   * - thd
     - (run)
     - row thd_level60, met on the schematic: 0.7996 V (at least 0.792, at most 0.808)
     - failed to run
   * - loop
     - pm46
     - 72.3763 deg (at least 50)
     - met on the schematic
   * - loop
     - pm60
     - 83.56216 deg (at least 50)
     - met on the schematic
   * - fvf
     - pm_gatebias
     - 94.73724 deg (at least 50)
     - met on the schematic
   * - startup
     - startup
     - 321.5855 us (at most 500)
     - met on the schematic
   * - startup
     - switch_junctions
     - 3.458453 mV (at most 300)
     - met on the schematic

tt_hot_low_supply
-----------------

tt, 1.62 V, 105 C, res and cap typical.

.. list-table::
   :header-rows: 1
   :widths: 14 22 40 24

   * - Bench
     - Row
     - Figure and limit
     - Verdict
   * - function
     - function
     - 0.7819459 V (at least 0.755, at most 0.848)
     - met on the schematic
   * - function
     - stage1_margin
     - -3.514822 mV (at least 50)
     - missed on the schematic
   * - function
     - (run)
     - row stage1_margin, missed on the schematic: -3.514822 mV (at least 50)
     - failed to run
   * - ac
     - gain46
     - 46.40178 dB (at least 45.5, at most 46.5)
     - met on the schematic
   * - ac
     - gain60
     - 59.8888 dB (at least 59.5, at most 60.5)
     - met on the schematic
   * - ac
     - bw46
     - 6719.796 kHz (at least 500)
     - met on the schematic
   * - ac
     - bw60
     - 1509.954 kHz (at least 500)
     - met on the schematic
   * - noise
     - nf
     - 6.578561 dB (at most 7)
     - met on the schematic
   * - noise
     - gate_resistance
     - 0.2026546 ohm (at most 5)
     - met on the schematic
   * - noise
     - noise_source_share
     - 0.9999997 (at least 0.999, at most 1.001)
     - met on the schematic
   * - thd
     - thd46
     - -46.874 dB (at most -60)
     - missed on the schematic
   * - thd
     - thd60
     - -43.672 dB (at most -50)
     - missed on the schematic
   * - thd
     - thd_level46
     - 0.7981 V (at least 0.792, at most 0.808)
     - met on the schematic
   * - thd
     - thd_level60
     - 0.7958 V (at least 0.792, at most 0.808)
     - met on the schematic
   * - thd
     - (run)
     - row thd_level60, met on the schematic: 0.7958 V (at least 0.792, at most 0.808)
     - failed to run
   * - loop
     - pm46
     - 74.449 deg (at least 50)
     - met on the schematic
   * - loop
     - pm60
     - 88.80234 deg (at least 50)
     - met on the schematic
   * - fvf
     - pm_gatebias
     - 114.137 deg (at least 50)
     - met on the schematic
   * - startup
     - startup
     - 391.583 us (at most 500)
     - met on the schematic
   * - startup
     - switch_junctions
     - 3.275598 mV (at most 300)
     - met on the schematic
