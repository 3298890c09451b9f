LUSIR noise: noise figure at 100 kHz, 60 dB range, 50 ohm at 290 K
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

* one summary per point, so each generator's output noise is kept
noise v(out) vsrc lin 1 100k 100k 1
setplot noise1
let boltzmann = 1.380649e-23
let rs = @rsource[resistance]
let source_kelvin = @rsource[temp] + 273.15
let rg_ohm = @rgate[resistance]

* The source sits at the circuit temperature, so its share is swapped for
* 4kT0Rs at 290 K. Its own share of 4kTRs must read 1.
let gain = onoise_spectrum/inoise_spectrum
let source_in = onoise_rsource/gain
let source_share = source_in^2/(4*boltzmann*source_kelvin*rs)
let source_290 = 4*boltzmann*290*rs
let amplifier_in = inoise_spectrum^2 - source_in^2
let nf_db = 10*log10((amplifier_in + source_290)/source_290)
let en_nv = sqrt(amplifier_in)*1e9
print nf_db en_nv rg_ohm source_share
.endc
.end
