LUSIR noise: noise figure at 10 kHz, 100 kHz and 500 kHz, 60 dB range, 50 ohm at 290 K
.param range=1
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/lusir_amp.spice
.include $ROOT/cells/lusir.spice

vdd VDD 0 {vdd}
ven ENS 0 {vdd}
vsrc SRC 0 dc 0 ac 1
xdut VDD 0 IN OUT CAP IBIAS EN RANGE lusir

* The default sparse solver is kept, because KLU breaks .noise.
.control
set num_threads=1
set filetype=ascii
let boltzmann = 1.380649e-23

* One point and one summary a point, so each generator's output noise is kept.
* Such a run makes a single plot, the density plot, which stays current.
foreach point 10k 100k 500k
  noise v(out) vsrc lin 1 $point $point 1
  let rs = @rsource[resistance]
  let source_kelvin = @rsource[temp] + 273.15

  * The source sits at the circuit temperature, so its share is swapped for
  * 4kT0Rs at 290 K. Its own share of 4kTRs must read 1 at every point.
  let gain = onoise_spectrum/inoise_spectrum
  let source_in = onoise_rsource/gain
  let source_share = source_in^2/(4*boltzmann*source_kelvin*rs)
  let source_290 = 4*boltzmann*290*rs
  let amplifier_in = inoise_spectrum^2 - source_in^2
  let nf = 10*log10((amplifier_in + source_290)/source_290)
  let en = sqrt(amplifier_in)*1e9
  if $point = 100k
    let nf_db = nf
    let en_nv = en
    let rg_ohm = @rgate[resistance]
    print nf_db en_nv rg_ohm source_share
  else
    let nf{$point}_db = nf
    let en{$point}_nv = en
    print nf{$point}_db en{$point}_nv source_share
  end

  * every generator at 10 kHz, for the bias block's share in benches/noise_post.py
  if $point = 10k
    let source_resistance = rs
    write noise10k.raw
  end
end
.endc
.end
