v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -1100 0 0 {name=p1 lab=X sim_pinnumber=1}
C {devices/opin.sym} -300 -1060 0 0 {name=p2 lab=OUT sim_pinnumber=2}
C {devices/iopin.sym} -300 -1020 0 0 {name=p3 lab=VDD sim_pinnumber=3}
C {devices/iopin.sym} -300 -980 0 0 {name=p4 lab=VSS sim_pinnumber=4}
C {devices/ipin.sym} -300 -940 0 0 {name=p5 lab=N2 sim_pinnumber=5}
C {devices/ipin.sym} -300 -900 0 0 {name=p6 lab=ENB sim_pinnumber=6}
C {devices/ipin.sym} -300 -860 0 0 {name=p7 lab=END sim_pinnumber=7}
T {Ports} -360 -480 0 0 0.2 0.2 {}
T {Output stage} 120 -480 0 0 0.2 0.2 {}
T {class-A driver, 1.8 mA for the 46 dB range's
1 kohm load at 0.8 V peak-to-peak;
L 1 for gain into the 1 kohm string} 120 -320 0 0 0.2 0.2 {}
T {sink: 88 units mirrored from the 20 uA line,
its gate driven from X through C_K as well;
W 5 L 1, so C_K passes more of X to its gate} 120 -120 0 0 0.2 0.2 {}
T {Sink drive} 120 40 0 0 0.2 0.2 {}
T {C_K, 30 pF, three times the sink's gate: the sink then
carries signal too, which doubles stage 2's gm and
cancels about a third of the driver's second harmonic} 120 220 0 0 0.2 0.2 {}
T {R_K, 300 kohm: the gate sits at N2 at DC with no current,
so the class-A bias is still the mirror's; corner near 13 kHz} 560 220 0 0 0.2 0.2 {}
T {Miller compensation} 560 -480 0 0 0.2 0.2 {}
T {96 ohm nulling resistor} 560 -320 0 0 0.2 0.2 {}
T {1.5 pF Miller capacitor; a smaller one moves the crossover
but not the loop gain at 200 kHz, which the impedance at X sets} 560 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -380 0 0 {name=MD W=20 L=1 nf=1 mult=120 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -180 0 0 {name=MK W=5 L=1 nf=1 mult=88 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_generic_po.sym} 600 -380 2 0 {name=RZ W=2 L=4 mult=1 model=res_generic_po spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -180 0 0 {name=CC W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l2 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 220 -410 0 1 {name=l3 sig_type=std_logic lab=VDR}
C {devices/lab_pin.sym} 220 -380 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l6 sig_type=std_logic lab=KG}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 -410 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 600 -350 0 1 {name=l10 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 600 -210 0 1 {name=l11 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 600 -150 0 1 {name=l12 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 140 0 0 {name=CK W=27 L=27 MF=20 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 110 0 1 {name=l13 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 200 170 0 1 {name=l14 sig_type=std_logic lab=KG}
C {sky130_fd_pr/res_high_po.sym} 600 140 2 1 {name=RK W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 110 0 1 {name=l15 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 600 170 0 1 {name=l16 sig_type=std_logic lab=KG}
C {devices/lab_pin.sym} 580 140 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {KG clamp} 1000 40 0 0 0.2 0.2 {}
T {back-to-back low-Vt diodes hold KG within about
0.5 V of N2 after an overload; they carry nothing
at the 10 mV that KG moves in normal use} 1000 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 140 0 0 {name=DK1 W=20 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 110 0 1 {name=l_DK1_d sig_type=std_logic lab=KG}
C {devices/lab_pin.sym} 980 140 0 0 {name=l_DK1_g sig_type=std_logic lab=KG}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l_DK1_s sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1020 140 0 1 {name=l_DK1_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 140 0 0 {name=DK2 W=20 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 110 0 1 {name=l_DK2_d sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1220 140 0 0 {name=l_DK2_g sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l_DK2_s sig_type=std_logic lab=KG}
C {devices/lab_pin.sym} 1260 140 0 1 {name=l_DK2_b sig_type=std_logic lab=VSS}
T {off state} 1480 40 0 0 0.2 0.2 {}
T {pulls KG down with EN low, so the sink
cannot drain CAP when X jumps to VDD} 1480 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 140 0 0 {name=MKO W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 110 0 1 {name=l_MKO_d sig_type=std_logic lab=KG}
C {devices/lab_pin.sym} 1460 140 0 0 {name=l_MKO_g sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l_MKO_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 140 0 1 {name=l_MKO_b sig_type=std_logic lab=VSS}
T {driver supply switch, about 1.5 ohm; standard Vt at L 0.35, so the driver leaks nanoamps into OUT while EN is low at 105 C} 200 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 360 0 0 {name=sd W=10 L=0.35 nf=1 mult=300 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 390 0 1 {name=l18 lab=VDR}
C {devices/lab_pin.sym} 200 360 0 0 {name=l19 lab=ENB}
C {devices/lab_pin.sym} 240 330 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 240 360 0 1 {name=l21 lab=VDD}
T {kn ties KG to N2 from EN rising until the bypass window opens (about 40 us), so the sink starts at its bias while X settles} 420 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 360 0 0 {name=kn W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 390 0 1 {name=l22 lab=KG}
C {devices/lab_pin.sym} 420 360 0 0 {name=l23 lab=END}
C {devices/lab_pin.sym} 460 330 0 1 {name=l24 lab=N2}
C {devices/lab_pin.sym} 460 360 0 1 {name=l25 lab=VDD}
