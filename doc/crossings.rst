Crossings
=========

The function, ac, noise, thd, loop, fvf, shunt and startup benches were each
run once at each crossing of the specification's ranges that the sign-off
corners leave out, by ``make crossings`` (``signoff sim
benches/crossings.toml BENCH --corner NAME --samples 0``) on the schematic
netlists of the commit that carries this file. The power, enable, overload,
psrr, recovery and model benches of the sign-off were not run at the
crossings. The verdict is the sign-off command's own, against the
specification's limits. Mismatch is not run here, and rows set at typical
only are left out.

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
     - 0.8050828 V (at least 0.755, at most 0.848)
     - met on the schematic
   * - function
     - stage1_margin
     - 85.05218 mV (at least 50)
     - met on the schematic
   * - ac
     - gain46
     - 46.24427 dB (at least 45.5, at most 46.5)
     - met on the schematic
   * - ac
     - gain60
     - 60.07092 dB (at least 59.5, at most 60.5)
     - met on the schematic
   * - ac
     - bw46
     - 21396.06 kHz (at least 500)
     - met on the schematic
   * - ac
     - bw60
     - 3038.118 kHz (at least 500)
     - met on the schematic
   * - noise
     - nf
     - 3.072093 dB (at most 7)
     - met on the schematic
   * - noise
     - gate_resistance
     - 0.2389674 ohm (at most 5)
     - met on the schematic
   * - noise
     - noise_source_share
     - 0.9999997 (at least 0.999, at most 1.001)
     - met on the schematic
   * - noise
     - nf10k
     - 7.312295 dB (at most 10)
     - met on the schematic
   * - noise
     - nf500k
     - 2.339314 dB (at most 7)
     - met on the schematic
   * - noise
     - bias_share10k
     - 1.0113 (at most 1.5)
     - met on the schematic
   * - thd
     - thd46
     - -81.52 dB (at most -60)
     - met on the schematic
   * - thd
     - thd60
     - -73.706 dB (at most -50)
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
     - 59.3388 deg (at least 50)
     - met on the schematic
   * - loop
     - pm60
     - 84.04379 deg (at least 50)
     - met on the schematic
   * - fvf
     - pm_gatebias
     - 73.3174 deg (at least 50)
     - met on the schematic
   * - fvf
     - gatebias_error
     - -0.01773164 mV (at least -5, at most 5)
     - met on the schematic
   * - fvf
     - gatebias_gain
     - 35.92513 dB (at least 25)
     - met on the schematic
   * - fvf
     - gatebias_error_high_supply
     - 1.526812 mV (at least -5, at most 5)
     - met on the schematic
   * - fvf
     - pm_gatebias_high_supply
     - 72.2891 deg (at least 50)
     - met on the schematic
   * - shunt
     - pm_gatebias_shunt
     - 74.461 deg (at least 50)
     - met on the schematic
   * - startup
     - startup
     - 28.71168 us (at most 500)
     - met on the schematic
   * - startup
     - switch_junctions
     - 3.403188 mV (at most 300)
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
     - 0.8006263 V (at least 0.755, at most 0.848)
     - met on the schematic
   * - function
     - stage1_margin
     - 84.46898 mV (at least 50)
     - met on the schematic
   * - ac
     - gain46
     - 46.27557 dB (at least 45.5, at most 46.5)
     - met on the schematic
   * - ac
     - gain60
     - 60.03437 dB (at least 59.5, at most 60.5)
     - met on the schematic
   * - ac
     - bw46
     - 13091.71 kHz (at least 500)
     - met on the schematic
   * - ac
     - bw60
     - 1791.845 kHz (at least 500)
     - met on the schematic
   * - noise
     - nf
     - 4.696241 dB (at most 7)
     - met on the schematic
   * - noise
     - gate_resistance
     - 0.4430126 ohm (at most 5)
     - met on the schematic
   * - noise
     - noise_source_share
     - 0.9999997 (at least 0.999, at most 1.001)
     - met on the schematic
   * - noise
     - nf10k
     - 8.080847 dB (at most 10)
     - met on the schematic
   * - noise
     - nf500k
     - 4.162406 dB (at most 7)
     - met on the schematic
   * - noise
     - bias_share10k
     - 1.01948 (at most 1.5)
     - met on the schematic
   * - thd
     - thd46
     - -69.257 dB (at most -60)
     - met on the schematic
   * - thd
     - thd60
     - -60.823 dB (at most -50)
     - met on the schematic
   * - thd
     - thd_level46
     - 0.7997 V (at least 0.792, at most 0.808)
     - met on the schematic
   * - thd
     - thd_level60
     - 0.7988 V (at least 0.792, at most 0.808)
     - met on the schematic
   * - loop
     - pm46
     - 64.1068 deg (at least 50)
     - met on the schematic
   * - loop
     - pm60
     - 86.41791 deg (at least 50)
     - met on the schematic
   * - fvf
     - pm_gatebias
     - 75.3659 deg (at least 50)
     - met on the schematic
   * - fvf
     - gatebias_error
     - -0.8058746 mV (at least -5, at most 5)
     - met on the schematic
   * - fvf
     - gatebias_gain
     - 34.13897 dB (at least 25)
     - met on the schematic
   * - fvf
     - gatebias_error_high_supply
     - 0.9652432 mV (at least -5, at most 5)
     - met on the schematic
   * - fvf
     - pm_gatebias_high_supply
     - 74.4717 deg (at least 50)
     - met on the schematic
   * - shunt
     - pm_gatebias_shunt
     - 76.3269 deg (at least 50)
     - met on the schematic
   * - startup
     - startup
     - 52.89081 us (at most 500)
     - met on the schematic
   * - startup
     - switch_junctions
     - 4.034043 mV (at most 300)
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
     - 0.8089791 V (at least 0.755, at most 0.848)
     - met on the schematic
   * - function
     - stage1_margin
     - 112.682 mV (at least 50)
     - met on the schematic
   * - ac
     - gain46
     - 46.25868 dB (at least 45.5, at most 46.5)
     - met on the schematic
   * - ac
     - gain60
     - 60.11121 dB (at least 59.5, at most 60.5)
     - met on the schematic
   * - ac
     - bw46
     - 17371.52 kHz (at least 500)
     - met on the schematic
   * - ac
     - bw60
     - 2457.489 kHz (at least 500)
     - met on the schematic
   * - noise
     - nf
     - 4.571824 dB (at most 7)
     - met on the schematic
   * - noise
     - gate_resistance
     - 0.2389674 ohm (at most 5)
     - met on the schematic
   * - noise
     - noise_source_share
     - 0.9999997 (at least 0.999, at most 1.001)
     - met on the schematic
   * - noise
     - nf10k
     - 8.309183 dB (at most 10)
     - met on the schematic
   * - noise
     - nf500k
     - 4.023001 dB (at most 7)
     - met on the schematic
   * - noise
     - bias_share10k
     - 1.3209 (at most 1.5)
     - met on the schematic
   * - thd
     - thd46
     - -81.557 dB (at most -60)
     - met on the schematic
   * - thd
     - thd60
     - -76.118 dB (at most -50)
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
     - 59.0316 deg (at least 50)
     - met on the schematic
   * - loop
     - pm60
     - 83.76673 deg (at least 50)
     - met on the schematic
   * - fvf
     - pm_gatebias
     - 71.9773 deg (at least 50)
     - met on the schematic
   * - fvf
     - gatebias_error
     - 1.068716 mV (at least -5, at most 5)
     - met on the schematic
   * - fvf
     - gatebias_gain
     - 37.24618 dB (at least 25)
     - met on the schematic
   * - fvf
     - gatebias_error_high_supply
     - 1.068716 mV (at least -5, at most 5)
     - met on the schematic
   * - fvf
     - pm_gatebias_high_supply
     - 71.9773 deg (at least 50)
     - met on the schematic
   * - shunt
     - pm_gatebias_shunt
     - 72.0434 deg (at least 50)
     - met on the schematic
   * - startup
     - startup
     - 52.57138 us (at most 500)
     - met on the schematic
   * - startup
     - switch_junctions
     - 5.040471 mV (at most 300)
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
     - 0.8074383 V (at least 0.755, at most 0.848)
     - met on the schematic
   * - function
     - stage1_margin
     - 92.31752 mV (at least 50)
     - met on the schematic
   * - ac
     - gain46
     - 46.28494 dB (at least 45.5, at most 46.5)
     - met on the schematic
   * - ac
     - gain60
     - 60.10039 dB (at least 59.5, at most 60.5)
     - met on the schematic
   * - ac
     - bw46
     - 14887.73 kHz (at least 500)
     - met on the schematic
   * - ac
     - bw60
     - 2056.653 kHz (at least 500)
     - met on the schematic
   * - noise
     - nf
     - 4.637052 dB (at most 7)
     - met on the schematic
   * - noise
     - gate_resistance
     - 0.3334876 ohm (at most 5)
     - met on the schematic
   * - noise
     - noise_source_share
     - 0.9999997 (at least 0.999, at most 1.001)
     - met on the schematic
   * - noise
     - nf10k
     - 8.143257 dB (at most 10)
     - met on the schematic
   * - noise
     - nf500k
     - 4.100819 dB (at most 7)
     - met on the schematic
   * - noise
     - bias_share10k
     - 1.11908 (at most 1.5)
     - met on the schematic
   * - thd
     - thd46
     - -74.866 dB (at most -60)
     - met on the schematic
   * - thd
     - thd60
     - -64.013 dB (at most -50)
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
     - 61.2307 deg (at least 50)
     - met on the schematic
   * - loop
     - pm60
     - 84.86373 deg (at least 50)
     - met on the schematic
   * - fvf
     - pm_gatebias
     - 74.0642 deg (at least 50)
     - met on the schematic
   * - fvf
     - gatebias_error
     - -0.5680505 mV (at least -5, at most 5)
     - met on the schematic
   * - fvf
     - gatebias_gain
     - 35.95892 dB (at least 25)
     - met on the schematic
   * - fvf
     - gatebias_error_high_supply
     - 1.007155 mV (at least -5, at most 5)
     - met on the schematic
   * - fvf
     - pm_gatebias_high_supply
     - 73.2906 deg (at least 50)
     - met on the schematic
   * - shunt
     - pm_gatebias_shunt
     - 74.3665 deg (at least 50)
     - met on the schematic
   * - startup
     - startup
     - 51.1841 us (at most 500)
     - met on the schematic
   * - startup
     - switch_junctions
     - 4.771338 mV (at most 300)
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
     - 0.7969758 V (at least 0.755, at most 0.848)
     - met on the schematic
   * - function
     - stage1_margin
     - 118.2278 mV (at least 50)
     - met on the schematic
   * - ac
     - gain46
     - 46.19426 dB (at least 45.5, at most 46.5)
     - met on the schematic
   * - ac
     - gain60
     - 59.98422 dB (at least 59.5, at most 60.5)
     - met on the schematic
   * - ac
     - bw46
     - 16432.3 kHz (at least 500)
     - met on the schematic
   * - ac
     - bw60
     - 2399.906 kHz (at least 500)
     - met on the schematic
   * - noise
     - nf
     - 4.611057 dB (at most 7)
     - met on the schematic
   * - noise
     - gate_resistance
     - 0.2389674 ohm (at most 5)
     - met on the schematic
   * - noise
     - noise_source_share
     - 0.9999997 (at least 0.999, at most 1.001)
     - met on the schematic
   * - noise
     - nf10k
     - 8.242135 dB (at most 10)
     - met on the schematic
   * - noise
     - nf500k
     - 4.079345 dB (at most 7)
     - met on the schematic
   * - noise
     - bias_share10k
     - 1.18488 (at most 1.5)
     - met on the schematic
   * - thd
     - thd46
     - -66.651 dB (at most -60)
     - met on the schematic
   * - thd
     - thd60
     - -67.513 dB (at most -50)
     - met on the schematic
   * - thd
     - thd_level46
     - 0.7999 V (at least 0.792, at most 0.808)
     - met on the schematic
   * - thd
     - thd_level60
     - 0.7996 V (at least 0.792, at most 0.808)
     - met on the schematic
   * - loop
     - pm46
     - 61.4051 deg (at least 50)
     - met on the schematic
   * - loop
     - pm60
     - 85.04148 deg (at least 50)
     - met on the schematic
   * - fvf
     - pm_gatebias
     - 71.3444 deg (at least 50)
     - met on the schematic
   * - fvf
     - gatebias_error
     - 0.940532 mV (at least -5, at most 5)
     - met on the schematic
   * - fvf
     - gatebias_gain
     - 36.48624 dB (at least 25)
     - met on the schematic
   * - fvf
     - gatebias_error_high_supply
     - 0.940532 mV (at least -5, at most 5)
     - met on the schematic
   * - fvf
     - pm_gatebias_high_supply
     - 71.3444 deg (at least 50)
     - met on the schematic
   * - shunt
     - pm_gatebias_shunt
     - 73.6175 deg (at least 50)
     - met on the schematic
   * - startup
     - startup
     - 57.64512 us (at most 500)
     - met on the schematic
   * - startup
     - switch_junctions
     - 3.392736 mV (at most 300)
     - met on the schematic
