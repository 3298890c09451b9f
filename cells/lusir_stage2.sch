v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ports} -300 -460 0 0 0.3 0.3 {}
T {Output stage} 400 -460 0 0 0.3 0.3 {}
T {driver supply switch, about 1.5 ohm; standard Vt
at L 0.35, so the driver leaks nanoamps into
OUT while EN is low at 105 C} 640 -330 0 0 0.2 0.2 {}
T {class-A driver, 1.8 mA for the 46 dB range's
1 kohm load at 0.8 V peak-to-peak;
L 1 for gain into the 1 kohm string} 640 -210 0 0 0.2 0.2 {}
T {sink: 88 units mirrored from the 20 uA line,
its gate driven from X through C_K as well;
W 5 L 1, so C_K passes more of X to its gate} 640 -10 0 0 0.2 0.2 {}
T {Miller compensation} 20 -420 0 0 0.3 0.3 {}
T {1.5 pF Miller capacitor; a smaller one
moves the crossover but not the loop
gain at 200 kHz, which the impedance
at X sets} 20 -380 0 0 0.2 0.2 {}
T {96 ohm nulling resistor} 20 -290 0 0 0.2 0.2 {}
T {Sink drive} -180 -120 0 0 0.3 0.3 {}
T {C_K, 30 pF, three times the sink's
gate: the sink then carries signal
too, which doubles stage 2's gm and
cancels about a third of the driver's
second harmonic} -180 -80 0 0 0.2 0.2 {}
T {KG clamp and hold} 300 80 0 0 0.3 0.3 {}
T {R_K, 300 kohm: the gate sits at N2
at DC with no current, so the class-A
bias is still the mirror's; corner
near 13 kHz} 200 290 0 0 0.2 0.2 {}
T {back-to-back low-Vt diodes hold KG
within about 0.5 V of N2 after an
overload; they carry nothing at the
10 mV that KG moves in normal use} 460 290 0 0 0.2 0.2 {}
T {kn ties KG to N2 from EN rising
until the bypass window opens (about
6 us), so the sink starts at its
bias while X settles} 800 290 0 0 0.2 0.2 {}
T {off state: pulls KG down with
EN low, so the sink cannot drain
CAP when X jumps to VDD} 1100 390 0 0 0.2 0.2 {}
N 100 -180 200 -180 {lab=X}
N 200 -180 320 -180 {lab=X}
N 320 -180 440 -180 {lab=X}
N 200 -180 200 -70 {lab=X}
N 320 -180 320 -170 {lab=X}
N 320 -110 320 -90 {lab=Z}
N 320 -90 320 -70 {lab=Z}
N 320 -10 480 -10 {lab=OUT}
N 480 -150 480 -80 {lab=OUT}
N 480 -80 480 -10 {lab=OUT}
N 480 -80 620 -80 {lab=OUT}
N 480 -360 480 -330 {lab=VDD}
N 480 -300 560 -300 {lab=VDD}
N 400 -300 440 -300 {lab=ENB}
N 480 -270 480 -240 {lab=VDR}
N 480 -240 480 -210 {lab=VDR}
N 480 -180 560 -180 {lab=VDD}
N 480 50 480 70 {lab=VSS}
N 480 20 560 20 {lab=VSS}
N 200 -10 200 20 {lab=KG}
N 200 20 320 20 {lab=KG}
N 320 20 440 20 {lab=KG}
N 200 20 200 250 {lab=KG}
N 200 250 300 250 {lab=KG}
N 300 250 480 250 {lab=KG}
N 480 250 520 250 {lab=KG}
N 520 250 720 250 {lab=KG}
N 720 250 1000 250 {lab=KG}
N 1000 250 1180 250 {lab=KG}
N 1180 250 1180 270 {lab=KG}
N 300 150 520 150 {lab=N2}
N 520 150 680 150 {lab=N2}
N 680 150 720 150 {lab=N2}
N 720 150 1000 150 {lab=N2}
N 1000 150 1060 150 {lab=N2}
N 300 150 300 170 {lab=N2}
N 300 230 300 250 {lab=KG}
N 320 200 360 200 {lab=VSS}
N 520 150 520 170 {lab=N2}
N 520 230 520 250 {lab=KG}
N 480 200 480 250 {lab=KG}
N 520 200 600 200 {lab=VSS}
N 720 150 720 170 {lab=N2}
N 680 200 680 150 {lab=N2}
N 720 230 720 250 {lab=KG}
N 720 200 800 200 {lab=VSS}
N 1000 150 1000 170 {lab=N2}
N 1000 230 1000 250 {lab=KG}
N 920 200 960 200 {lab=END}
N 1000 200 1080 200 {lab=VDD}
N 1100 300 1140 300 {lab=ENB}
N 1180 330 1180 350 {lab=VSS}
N 1180 300 1260 300 {lab=VSS}
C {devices/ipin.sym} -260 -400 0 0 {name=p1 lab=X sim_pinnumber=1}
C {devices/opin.sym} -260 -370 0 0 {name=p2 lab=OUT sim_pinnumber=2}
C {devices/iopin.sym} -260 -340 0 0 {name=p3 lab=VDD sim_pinnumber=3}
C {devices/iopin.sym} -260 -310 0 0 {name=p4 lab=VSS sim_pinnumber=4}
C {devices/ipin.sym} -260 -280 0 0 {name=p5 lab=N2 sim_pinnumber=5}
C {devices/ipin.sym} -260 -250 0 0 {name=p6 lab=ENB sim_pinnumber=6}
C {devices/ipin.sym} -260 -220 0 0 {name=p7 lab=END sim_pinnumber=7}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l1 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -180 0 0 {name=MD W=20 L=1 nf=1 mult=120 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 -180 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l7 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 460 20 0 0 {name=MK W=5 L=1 nf=1 mult=88 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 20 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 320 -40 0 0 {name=RZ W=2 L=4 mult=1 model=res_generic_po spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -140 2 1 {name=CC W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_wire.sym} 320 -90 0 0 {name=l10 sig_type=std_logic lab=Z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -40 0 0 {name=CK W=27 L=27 MF=20 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_wire.sym} 320 20 0 0 {name=l11 sig_type=std_logic lab=KG}
C {sky130_fd_pr/res_high_po.sym} 300 200 2 0 {name=RK W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 2 1 {name=DK1 W=20 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 200 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 200 0 0 {name=DK2 W=20 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 200 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 150 0 1 {name=l15 sig_type=std_logic lab=N2}
C {sky130_fd_pr/nfet_01v8.sym} 1160 300 0 0 {name=MKO W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 300 0 0 {name=l18 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1180 350 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 460 -300 0 0 {name=sd W=10 L=0.35 nf=1 mult=300 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -360 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 -300 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l4 sig_type=std_logic lab=ENB}
C {devices/lab_wire.sym} 480 -240 0 0 {name=l5 sig_type=std_logic lab=VDR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 200 0 0 {name=kn W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 200 0 0 {name=l16 sig_type=std_logic lab=END}
C {devices/lab_pin.sym} 1080 200 0 1 {name=l17 sig_type=std_logic lab=VDD}
