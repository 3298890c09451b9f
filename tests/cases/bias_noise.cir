* 50 ohm source into 1 kohm in xbias and 2 kohm in xload at 10 kHz; ngspice -b bias_noise.cir writes bias_noise.raw
* tests/test_noise_post.py runs it with ngspice -b in a folder of its own
vsrc src 0 dc 0 ac 1
rsource src in 50
xbias in shunt r=1k
xload in shunt r=2k
.subckt shunt a r=1k
rs a 0 {r}
.ends
.control
set num_threads=1
set filetype=ascii
noise v(in) vsrc lin 1 10k 10k 1
let source_resistance = @rsource[resistance]
write bias_noise.raw
.endc
.end
