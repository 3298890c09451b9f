LUSIR rs_sweep: noise figure against source resistance, and the input noise spectrum at 50 ohm
.param range=1
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/lusir_amp.spice
.include $ROOT/cells/lusir.spice

vdd VDD 0 {vdd}
ven ENS 0 {vdd}
vsrc SRC 0 dc 0 ac 1
xdut VDD 0 IN OUT CAP IBIAS EN RANGE lusir

* The default sparse solver is kept, because KLU breaks .noise. Every result
* is moved to a source at 290 K as in the noise bench. The source sits at the
* circuit temperature, so its own share of 4kTRs must read 1.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let boltzmann = 1.380649e-23

* source resistance sweep, 60 dB range, 100 kHz
compose rs_values values 1 2.2 4.7 10 22 47 100 220 470 1000 2200 4700 10000
let point = 0
foreach label r1 r2p2 r4p7 r10 r22 r47 r100 r220 r470 r1k r2k2 r4k7 r10k
  alter rsource resistance = const.rs_values[const.point]
  noise v(out) vsrc lin 1 100k 100k 1
  let rs_{$label} = @rsource[resistance]
  let source_kelvin = @rsource[temp] + 273.15
  let gain = onoise_spectrum/inoise_spectrum
  let source_in = onoise_rsource/gain
  let amplifier_in = inoise_spectrum^2 - source_in^2
  let source_share_{$label} = source_in^2/(4*boltzmann*source_kelvin*rs_{$label})
  let f_minus_1_{$label} = amplifier_in/(4*boltzmann*290*rs_{$label})
  let nf_db_{$label} = 10*log10(1 + f_minus_1_{$label})
  print rs_{$label} nf_db_{$label} f_minus_1_{$label} source_share_{$label}
  destroy all
  let point = point + 1
end

* Spectrum at 50 ohm in both ranges. A .noise with one summary per point
* keeps every generator at every frequency, so the spectrum takes the
* source's share as exactly 4kTRs at the circuit temperature instead. A
* single-point run at 100 kHz, which finds the share from onoise_rsource,
* checks that.
foreach range 1 0
  if $range = 1
    set label = 60
  else
    set label = 46
  end
  alterparam range=$range
  reset
  alter rsource resistance = 50

  * single point
  noise v(out) vsrc lin 1 100k 100k 1
  let rs = @rsource[resistance]
  let source_kelvin = @rsource[temp] + 273.15
  let gain = onoise_spectrum/inoise_spectrum
  let source_in = onoise_rsource/gain
  let amplifier_in = inoise_spectrum^2 - source_in^2
  let source_share{$label} = source_in^2/(4*boltzmann*source_kelvin*rs)
  let point_nf_db = 10*log10(1 + amplifier_in/(4*boltzmann*290*rs))
  print source_share{$label}
  set point_plot = $curplot
  setplot const
  let point_nf_db = {$point_plot}.point_nf_db
  destroy all

  * Spectrum, 10 points a decade, so 1 kHz is index 20 and 100 kHz index 40.
  * The sweep leaves its integrated noise current, and its densities in noise1.
  noise v(out) vsrc dec 10 10 10meg
  setplot noise1
  let rs = @rsource[resistance]
  let source_kelvin = @rsource[temp] + 273.15
  let amplifier_in = inoise_spectrum^2 - 4*boltzmann*source_kelvin*rs
  let en_nv = sqrt(amplifier_in)*1e9
  let nf_db = 10*log10(1 + amplifier_in/(4*boltzmann*290*rs))
  wrdata noise_spectrum{$label}.txt en_nv nf_db
  let nf{$label}_db_1k = nf_db[20]
  let nf{$label}_db_10k = nf_db[30]
  let nf{$label}_db_100k = nf_db[40]
  let nf{$label}_db_1meg = nf_db[50]
  let en{$label}_nv_100k = en_nv[40]
  let spectrum_error{$label}_db = nf_db[40] - point_nf_db
  print nf{$label}_db_1k nf{$label}_db_10k nf{$label}_db_100k nf{$label}_db_1meg
  print en{$label}_nv_100k spectrum_error{$label}_db
  destroy all
end
.endc
.end
