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
noise v(out) vsrc lin 1 100k 100k
setplot noise1
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let en_nv = inoise_spectrum*1e9
let rg_ohm = @rgate[resistance]
print nf_db en_nv rg_ohm
.endc
.end
