v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ports} -340 -500 0 0 0.3 0.3 {}
T {S source} 100 -480 0 0 0.3 0.3 {}
T {96 units of 25 uA; the four mfs units
return to S through ml, so S carries 100;
W 60, L 6 units, large enough that the
replicas match to 0.2%} 310 -200 0 0 0.2 0.2 {}
T {cascode, one per unit} 310 -40 0 0 0.2 0.2 {}
T {enable switches on the drains where a current ratio must hold
(sf feeds NCL from its source, sized for 2 mV); ss is lvt with its
gate at VSS and its source near S while off, so the hot S source
cannot leak into CAP} 100 260 0 0 0.2 0.2 {}
T {Cascode gate level shift} 560 -480 0 0 0.3 0.3 {}
T {four S-source units, 100 uA,
so that ml's noise stays off NCL} 850 -190 0 0 0.2 0.2 {}
T {NCL = S + V_GS(ml), so D1 = S - (V_GS(mc) - V_GS(ml))
and M1's V_SD holds while S carries the signal. An
NMOS like mc, so V_SD stays near 0.28 V at every
corner. Body on S in a deep n-well and weak inversion
keep NCL low enough for mfs at ss_cold} 850 -40 0 0 0.2 0.2 {}
T {Off state} 1040 -480 0 0 0.3 0.3 {}
T {holds the driver
off when disabled} 1040 -440 0 0 0.2 0.2 {}
T {Fold} 1260 -480 0 0 0.3 0.3 {}
T {top source, 50 units of 7.5 uA; W/L 5 for
its V_DSAT at ff_hot, where X is one low V_SG
below VDD; L 8 for output resistance at X and
so its reference, drained near 0.8 V, matches} 1470 -270 0 0 0.2 0.2 {}
T {wide, so its V_GS sits near threshold and
D1 has room for the sink; L 3 keeps its
flicker low} 1470 -120 0 0 0.2 0.2 {}
T {12.5 x the bias reference, I_S + I_TOP; its noise
reaches the input as i/gm1. W/L 20 for a V_DSAT
near 0.14 V when hot; the degeneration below cuts
the kit's channel noise at this size} 1470 150 0 0 0.2 0.2 {}
T {one 5.2 kohm unit per sink unit, 52 ohm and
0.15 V in all (0.25 V brought the sink near triode at ss_hot), so the sink's noise current falls
toward 4kT/R and the NS line's by 1 + gm R.
The reference has the same unit per sink unit,
so the balance holds at every resistor corner;
141 um2 a unit, because the reference resistor's
mismatch moves NS directly} 1470 260 0 0 0.2 0.2 {}
N 100 -380 180 -380 {lab=VDD}
N 180 -380 720 -380 {lab=VDD}
N 720 -380 1160 -380 {lab=VDD}
N 1160 -380 1320 -380 {lab=VDD}
N 180 -380 180 -190 {lab=VDD}
N 180 -160 260 -160 {lab=VDD}
N 100 -160 140 -160 {lab=PS}
N 180 -130 180 -90 {lab=A}
N 180 -90 180 -50 {lab=A}
N 180 -20 260 -20 {lab=VDD}
N 100 -20 140 -20 {lab=PCG}
N 180 10 180 50 {lab=SCD}
N 180 50 180 90 {lab=SCD}
N 180 120 260 120 {lab=VSS}
N 100 120 140 120 {lab=ENI}
N 180 150 180 220 {lab=S}
N 100 220 180 220 {lab=S}
N 180 220 720 220 {lab=S}
N 720 -380 720 -330 {lab=VDD}
N 720 -300 800 -300 {lab=VDD}
N 640 -300 680 -300 {lab=ENB}
N 720 -270 720 -230 {lab=VDF}
N 720 -230 720 -190 {lab=VDF}
N 720 -160 800 -160 {lab=VDD}
N 640 -160 680 -160 {lab=PS}
N 720 -130 720 -90 {lab=NCL}
N 720 -90 720 -50 {lab=NCL}
N 680 -20 680 -90 {lab=NCL}
N 680 -90 720 -90 {lab=NCL}
N 720 -90 1000 -90 {lab=NCL}
N 1000 -90 1280 -90 {lab=NCL}
N 720 -20 800 -20 {lab=S}
N 720 10 720 220 {lab=S}
N 1160 -380 1160 -330 {lab=VDD}
N 1160 -300 1240 -300 {lab=VDD}
N 1080 -300 1120 -300 {lab=ENI}
N 1160 -270 1160 -160 {lab=X}
N 1160 -160 1320 -160 {lab=X}
N 1320 -380 1320 -260 {lab=VDD}
N 1320 -230 1400 -230 {lab=VDD}
N 1240 -230 1280 -230 {lab=PT}
N 1320 -200 1320 -160 {lab=X}
N 1320 -160 1320 -120 {lab=X}
N 1320 -160 1440 -160 {lab=X}
N 1320 -90 1400 -90 {lab=VSS}
N 1320 -60 1320 -20 {lab=D1}
N 1320 -20 1320 20 {lab=D1}
N 1320 -20 1440 -20 {lab=D1}
N 1320 50 1400 50 {lab=VSS}
N 1240 50 1280 50 {lab=ENI}
N 1320 80 1320 120 {lab=KD}
N 1320 120 1320 160 {lab=KD}
N 1320 190 1400 190 {lab=VSS}
N 1240 190 1280 190 {lab=NS}
N 1320 220 1320 255 {lab=KS}
N 1320 255 1320 290 {lab=KS}
N 1320 350 1320 380 {lab=VSS}
N 1340 320 1380 320 {lab=VSS}
C {devices/iopin.sym} -300 -440 0 0 {name=p1 lab=S sim_pinnumber=1}
C {devices/iopin.sym} -300 -410 0 0 {name=p2 lab=D1 sim_pinnumber=2}
C {devices/opin.sym} -300 -380 0 0 {name=p3 lab=X sim_pinnumber=3}
C {devices/iopin.sym} -300 -350 0 0 {name=p4 lab=VDD sim_pinnumber=4}
C {devices/iopin.sym} -300 -320 0 0 {name=p5 lab=VSS sim_pinnumber=5}
C {devices/ipin.sym} -300 -290 0 0 {name=p6 lab=PS sim_pinnumber=6}
C {devices/ipin.sym} -300 -260 0 0 {name=p7 lab=PCG sim_pinnumber=7}
C {devices/ipin.sym} -300 -230 0 0 {name=p8 lab=PT sim_pinnumber=8}
C {devices/ipin.sym} -300 -200 0 0 {name=p9 lab=NS sim_pinnumber=9}
C {devices/ipin.sym} -300 -170 0 0 {name=p10 lab=ENI sim_pinnumber=10}
C {devices/ipin.sym} -300 -140 0 0 {name=p11 lab=ENB sim_pinnumber=11}
C {devices/lab_pin.sym} 100 -380 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -160 0 0 {name=ms W=60 L=6 nf=1 mult=96 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -160 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -160 0 0 {name=l3 sig_type=std_logic lab=PS}
C {devices/lab_wire.sym} 180 -90 0 0 {name=l4 sig_type=std_logic lab=A}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -20 0 0 {name=msc W=10 L=0.5 nf=1 mult=96 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -20 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -20 0 0 {name=l6 sig_type=std_logic lab=PCG}
C {devices/lab_wire.sym} 180 50 0 0 {name=l7 sig_type=std_logic lab=SCD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -160 0 0 {name=mfs W=60 L=6 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 -160 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 -160 0 0 {name=l15 sig_type=std_logic lab=PS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -20 0 0 {name=ml W=10 L=1 nf=1 mult=80 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 -20 0 1 {name=l16 sig_type=std_logic lab=S}
C {devices/lab_wire.sym} 1000 -90 0 0 {name=l17 sig_type=std_logic lab=NCL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -230 0 0 {name=mt W=40 L=8 nf=1 mult=50 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 -230 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 -230 0 0 {name=l21 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 1440 -160 0 1 {name=l22 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -90 0 0 {name=mc W=10 L=3 nf=1 mult=144 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -90 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 -20 0 1 {name=l24 sig_type=std_logic lab=D1}
C {sky130_fd_pr/nfet_01v8.sym} 1300 190 0 0 {name=mk W=120 L=6 nf=1 mult=100 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 190 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 190 0 0 {name=l29 sig_type=std_logic lab=NS}
C {devices/lab_wire.sym} 1320 255 0 0 {name=l30 sig_type=std_logic lab=KS}
C {sky130_fd_pr/res_high_po.sym} 1320 320 2 0 {name=rk W=3 L=47 model=res_high_po spiceprefix=X mult=100}
C {devices/lab_pin.sym} 1320 380 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 320 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -300 0 0 {name=mx W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -300 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l19 sig_type=std_logic lab=ENI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 120 0 0 {name=ss W=10 L=0.15 nf=1 mult=150 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 120 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 120 0 0 {name=l9 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 100 220 0 0 {name=l10 sig_type=std_logic lab=S}
C {sky130_fd_pr/nfet_01v8.sym} 1300 50 0 0 {name=sk W=10 L=0.15 nf=1 mult=50 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 50 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 50 0 0 {name=l26 sig_type=std_logic lab=ENI}
C {devices/lab_wire.sym} 1320 120 0 0 {name=l27 sig_type=std_logic lab=KD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=sf W=10 L=0.5 nf=1 mult=80 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -300 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l12 sig_type=std_logic lab=ENB}
C {devices/lab_wire.sym} 720 -230 0 0 {name=l13 sig_type=std_logic lab=VDF}
