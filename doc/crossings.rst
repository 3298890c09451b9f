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
     - 0.7997804 V (at least 0.755, at most 0.848)
     - met on the schematic
   * - function
     - stage1_margin
     - 84.69991 mV (at least 50)
     - met on the schematic
   * - ac
     - gain46
     - 46.18442 dB (at least 45.5, at most 46.5)
     - met on the schematic
   * - ac
     - gain60
     - 60.01335 dB (at least 59.5, at most 60.5)
     - met on the schematic
   * - ac
     - bw46
     - 21013.35 kHz (at least 500)
     - met on the schematic
   * - ac
     - bw60
     - 3146.087 kHz (at least 500)
     - met on the schematic
   * - noise
     - nf
     - 4.149879 dB (at most 7)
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
     - -79.118 dB (at most -60)
     - met on the schematic
   * - thd
     - thd60
     - -74.137 dB (at most -50)
     - met on the schematic
   * - thd
     - thd_level46
     - 0.7999 V (at least 0.792, at most 0.808)
     - met on the schematic
   * - thd
     - thd_level60
     - 0.7998 V (at least 0.792, at most 0.808)
     - met on the schematic
   * - loop
     - pm46
     - 60.229 deg (at least 50)
     - met on the schematic
   * - loop
     - pm60
     - 83.54936 deg (at least 50)
     - met on the schematic
   * - fvf
     - pm_gatebias
     - 73.8857 deg (at least 50)
     - met on the schematic
   * - fvf
     - gatebias_error
     - -0.01782631 mV (at least -5, at most 5)
     - met on the schematic
   * - fvf
     - gatebias_gain
     - 35.92504 dB (at least 25)
     - met on the schematic
   * - fvf
     - gatebias_error_high_supply
     - 1.526702 mV (at least -5, at most 5)
     - met on the schematic
   * - fvf
     - pm_gatebias_high_supply
     - 73.2426 deg (at least 50)
     - met on the schematic
   * - shunt
     - pm_gatebias_shunt
     - 75.5137 deg (at least 50)
     - met on the schematic
   * - startup
     - startup
     - 245.3522 us (at most 500)
     - met on the schematic
   * - startup
     - switch_junctions
     - 3.240735 mV (at most 300)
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
     - 0.791897 V (at least 0.755, at most 0.848)
     - met on the schematic
   * - function
     - stage1_margin
     - 90.70558 mV (at least 50)
     - met on the schematic
   * - ac
     - gain46
     - 46.16681 dB (at least 45.5, at most 46.5)
     - met on the schematic
   * - ac
     - gain60
     - 59.93733 dB (at least 59.5, at most 60.5)
     - met on the schematic
   * - ac
     - bw46
     - 12904.72 kHz (at least 500)
     - met on the schematic
   * - ac
     - bw60
     - 1891.602 kHz (at least 500)
     - met on the schematic
   * - noise
     - nf
     - 5.250561 dB (at most 7)
     - met on the schematic
   * - noise
     - gate_resistance
     - 0.2648858 ohm (at most 5)
     - met on the schematic
   * - noise
     - noise_source_share
     - 0.9999997 (at least 0.999, at most 1.001)
     - met on the schematic
   * - thd
     - thd46
     - -66.321 dB (at most -60)
     - met on the schematic
   * - thd
     - thd60
     - -61.672 dB (at most -50)
     - met on the schematic
   * - thd
     - thd_level46
     - 0.7997 V (at least 0.792, at most 0.808)
     - met on the schematic
   * - thd
     - thd_level60
     - 0.7989 V (at least 0.792, at most 0.808)
     - met on the schematic
   * - loop
     - pm46
     - 64.8818 deg (at least 50)
     - met on the schematic
   * - loop
     - pm60
     - 85.965 deg (at least 50)
     - met on the schematic
   * - fvf
     - pm_gatebias
     - 75.153 deg (at least 50)
     - met on the schematic
   * - fvf
     - gatebias_error
     - -0.8072088 mV (at least -5, at most 5)
     - met on the schematic
   * - fvf
     - gatebias_gain
     - 34.13605 dB (at least 25)
     - met on the schematic
   * - fvf
     - gatebias_error_high_supply
     - 0.9642108 mV (at least -5, at most 5)
     - met on the schematic
   * - fvf
     - pm_gatebias_high_supply
     - 74.1694 deg (at least 50)
     - met on the schematic
   * - shunt
     - pm_gatebias_shunt
     - 77.525 deg (at least 50)
     - met on the schematic
   * - startup
     - startup
     - 371.149 us (at most 500)
     - met on the schematic
   * - startup
     - switch_junctions
     - 3.858935 mV (at most 300)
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
     - 0.8040104 V (at least 0.755, at most 0.848)
     - met on the schematic
   * - function
     - stage1_margin
     - 112.9685 mV (at least 50)
     - met on the schematic
   * - ac
     - gain46
     - 46.19844 dB (at least 45.5, at most 46.5)
     - met on the schematic
   * - ac
     - gain60
     - 60.05759 dB (at least 59.5, at most 60.5)
     - met on the schematic
   * - ac
     - bw46
     - 16825.76 kHz (at least 500)
     - met on the schematic
   * - ac
     - bw60
     - 2529.602 kHz (at least 500)
     - met on the schematic
   * - noise
     - nf
     - 5.712253 dB (at most 7)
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
     - -79.207 dB (at most -60)
     - met on the schematic
   * - thd
     - thd60
     - -76.431 dB (at most -50)
     - met on the schematic
   * - thd
     - thd_level46
     - 0.8 V (at least 0.792, at most 0.808)
     - met on the schematic
   * - thd
     - thd_level60
     - 0.7999 V (at least 0.792, at most 0.808)
     - met on the schematic
   * - loop
     - pm46
     - 60.3183 deg (at least 50)
     - met on the schematic
   * - loop
     - pm60
     - 83.36934 deg (at least 50)
     - met on the schematic
   * - fvf
     - pm_gatebias
     - 70.972 deg (at least 50)
     - met on the schematic
   * - fvf
     - gatebias_error
     - 1.068048 mV (at least -5, at most 5)
     - met on the schematic
   * - fvf
     - gatebias_gain
     - 37.24586 dB (at least 25)
     - met on the schematic
   * - fvf
     - gatebias_error_high_supply
     - 1.068048 mV (at least -5, at most 5)
     - met on the schematic
   * - fvf
     - pm_gatebias_high_supply
     - 70.972 deg (at least 50)
     - met on the schematic
   * - shunt
     - pm_gatebias_shunt
     - 73.3119 deg (at least 50)
     - met on the schematic
   * - startup
     - startup
     - 263.6675 us (at most 500)
     - met on the schematic
   * - startup
     - switch_junctions
     - 4.840569 mV (at most 300)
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
     - 0.8007279 V (at least 0.755, at most 0.848)
     - met on the schematic
   * - function
     - stage1_margin
     - 91.89184 mV (at least 50)
     - met on the schematic
   * - ac
     - gain46
     - 46.20473 dB (at least 45.5, at most 46.5)
     - met on the schematic
   * - ac
     - gain60
     - 60.02788 dB (at least 59.5, at most 60.5)
     - met on the schematic
   * - ac
     - bw46
     - 14495.35 kHz (at least 500)
     - met on the schematic
   * - ac
     - bw60
     - 2142.144 kHz (at least 500)
     - met on the schematic
   * - noise
     - nf
     - 5.433078 dB (at most 7)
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
     - -73.105 dB (at most -60)
     - met on the schematic
   * - thd
     - thd60
     - -64.736 dB (at most -50)
     - met on the schematic
   * - thd
     - thd_level46
     - 0.7998 V (at least 0.792, at most 0.808)
     - met on the schematic
   * - thd
     - thd_level60
     - 0.7994 V (at least 0.792, at most 0.808)
     - met on the schematic
   * - loop
     - pm46
     - 62.3283 deg (at least 50)
     - met on the schematic
   * - loop
     - pm60
     - 84.41453 deg (at least 50)
     - met on the schematic
   * - fvf
     - pm_gatebias
     - 73.6505 deg (at least 50)
     - met on the schematic
   * - fvf
     - gatebias_error
     - -0.56897 mV (at least -5, at most 5)
     - met on the schematic
   * - fvf
     - gatebias_gain
     - 35.95782 dB (at least 25)
     - met on the schematic
   * - fvf
     - gatebias_error_high_supply
     - 1.006332 mV (at least -5, at most 5)
     - met on the schematic
   * - fvf
     - pm_gatebias_high_supply
     - 72.6787 deg (at least 50)
     - met on the schematic
   * - shunt
     - pm_gatebias_shunt
     - 75.5587 deg (at least 50)
     - met on the schematic
   * - startup
     - startup
     - 322.5025 us (at most 500)
     - met on the schematic
   * - startup
     - switch_junctions
     - 4.526456 mV (at most 300)
     - met on the schematic

ff_hot_high_supply
------------------

ff, 1.98 V, 105 C, res and cap low.

.. list-table::
   :header-rows: 1
   :widths: 14 22 40 24

   * - Bench
     - Row
     - Figure and limit
     - Verdict
   * - function
     - function
     - 0.7907436 V (at least 0.755, at most 0.848)
     - met on the schematic
   * - function
     - stage1_margin
     - 119.2111 mV (at least 50)
     - met on the schematic
   * - ac
     - gain46
     - 46.12163 dB (at least 45.5, at most 46.5)
     - met on the schematic
   * - ac
     - gain60
     - 59.91584 dB (at least 59.5, at most 60.5)
     - met on the schematic
   * - ac
     - bw46
     - 15798.26 kHz (at least 500)
     - met on the schematic
   * - ac
     - bw60
     - 2471.365 kHz (at least 500)
     - met on the schematic
   * - noise
     - nf
     - 5.645885 dB (at most 7)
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
     - -63.903 dB (at most -60)
     - met on the schematic
   * - thd
     - thd60
     - -66.013 dB (at most -50)
     - met on the schematic
   * - thd
     - thd_level46
     - 0.7998 V (at least 0.792, at most 0.808)
     - met on the schematic
   * - thd
     - thd_level60
     - 0.7996 V (at least 0.792, at most 0.808)
     - met on the schematic
   * - loop
     - pm46
     - 62.7086 deg (at least 50)
     - met on the schematic
   * - loop
     - pm60
     - 84.74794 deg (at least 50)
     - met on the schematic
   * - fvf
     - pm_gatebias
     - 70.4833 deg (at least 50)
     - met on the schematic
   * - fvf
     - gatebias_error
     - 0.9397388 mV (at least -5, at most 5)
     - met on the schematic
   * - fvf
     - gatebias_gain
     - 36.48504 dB (at least 25)
     - met on the schematic
   * - fvf
     - gatebias_error_high_supply
     - 0.9397388 mV (at least -5, at most 5)
     - met on the schematic
   * - fvf
     - pm_gatebias_high_supply
     - 70.4833 deg (at least 50)
     - met on the schematic
   * - shunt
     - pm_gatebias_shunt
     - 74.9348 deg (at least 50)
     - met on the schematic
   * - startup
     - startup
     - 277.2031 us (at most 500)
     - met on the schematic
   * - startup
     - switch_junctions
     - 3.303298 mV (at most 300)
     - met on the schematic
