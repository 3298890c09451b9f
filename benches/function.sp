LUSIR function: 60 dB range, 0.4 mV peak at 100 kHz from 50 ohm
.param range=1
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/lusir_amp.spice
.include $ROOT/cells/lusir.spice

vdd VDD 0 {vdd}
ven ENS 0 {vdd}
vsrc SRC 0 dc 0 sin(0 0.4m 100k 0 0 0)
xdut VDD 0 IN OUT CAP IBIAS EN RANGE lusir

.control
set num_threads=1

* operating point and stage-1 headroom
op
let s = v(xdut.xamp.S)
let d1 = v(xdut.xamp.D1)
let x = v(xdut.xamp.X)
let gb = v(xdut.xamp.xgatebias.GB)
let out = v(out)
let vsd_m1 = s - d1
let vds_sink = d1
let vds_cascode = x - d1
let vsd_top = v(vdd) - x
let vsd_source = v(vdd) - v(xdut.xamp.xstage1.A)
let vsd_source_cascode = v(xdut.xamp.xstage1.A) - s
let out_offset_mv = (out - s)*1000
print s d1 x gb out out_offset_mv
print vsd_m1 vds_sink vds_cascode vsd_top vsd_source vsd_source_cascode

* saturation margins, |V_DS| - |V_DSAT|, of the stage-1 devices
let margin_source = abs(@m.xdut.xamp.xstage1.xms.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xstage1.xms.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_source_cascode = abs(@m.xdut.xamp.xstage1.xmsc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xstage1.xmsc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_sink = abs(@m.xdut.xamp.xstage1.xmk.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xstage1.xmk.msky130_fd_pr__nfet_01v8[vdsat])
let margin_cascode = abs(@m.xdut.xamp.xstage1.xmc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xstage1.xmc.msky130_fd_pr__nfet_01v8[vdsat])
let margin_top = abs(@m.xdut.xamp.xstage1.xmt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xstage1.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_shift_source = abs(@m.xdut.xamp.xstage1.xmfs.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xstage1.xmfs.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_shift = abs(@m.xdut.xamp.xstage1.xml.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xstage1.xml.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print margin_source margin_source_cascode margin_sink margin_cascode margin_top margin_shift_source margin_shift
let margin_min = margin_source
foreach margin margin_source_cascode margin_sink margin_cascode margin_top margin_shift_source margin_shift
  if $margin < margin_min
    let margin_min = $margin
  end
end
let margin_min_mv = margin_min*1000
print margin_min_mv

* 300 us lead-in for the CAP corner, then five cycles
tran 20n 350u 0 50n
meas tran out_max max v(out) from=300u to=350u
meas tran out_min min v(out) from=300u to=350u
let vpp60 = out_max - out_min
print vpp60
.endc
.end
