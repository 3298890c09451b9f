v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ports} -360 -480 0 0 0.2 0.2 {}
T {Input device} 120 -480 0 0 0.2 0.2 {}
T {16 x 62 fingers of 16 um, L 0.5
2.6 mA at V_SG 0.40 V, gm 42 mS
body on S} 120 -320 0 0 0.2 0.2 {}
T {Gain resistors} 560 -480 0 0 0.2 0.2 {}
T {R_G: 33 units of 156 ohm in parallel, 4.7 ohm;
one unit more than the string ratio needs,
to centre the gain against the 0.3 dB that
the loop and M1's g_ds leave at 100 kHz} 560 -320 0 0 0.2 0.2 {}
T {R_F: 32 units in series
60 dB range} 960 -320 0 0 0.2 0.2 {}
T {46 dB branch: 8 units from FB to B
switched at the S end} 1360 -320 0 0 0.2 0.2 {}
T {Range switch} 120 -120 0 0 0.2 0.2 {}
T {sized at ss_cold for under 1% of the branch (about 9 ohm)} 120 40 0 0 0.2 0.2 {}
T {Switch body control} 960 -120 0 0 0.2 0.2 {}
T {bodies follow S when on
and go to the rails when off} 960 40 0 0 0.2 0.2 {}
T {Range driver} 120 180 0 0 0.2 0.2 {}
C {devices/ipin.sym} -320 -420 0 0 {name=p1 lab=IN sim_pinnumber=1}
C {devices/iopin.sym} -320 -380 0 0 {name=p2 lab=S sim_pinnumber=2}
C {devices/opin.sym} -320 -340 0 0 {name=p3 lab=D1 sim_pinnumber=3}
C {devices/iopin.sym} -320 -300 0 0 {name=p4 lab=FB sim_pinnumber=4}
C {devices/iopin.sym} -320 -260 0 0 {name=p5 lab=CAP sim_pinnumber=5}
C {devices/ipin.sym} -320 -220 0 0 {name=p6 lab=RANGE sim_pinnumber=6}
C {devices/iopin.sym} -320 -180 0 0 {name=p7 lab=VDD sim_pinnumber=7}
C {devices/iopin.sym} -320 -140 0 0 {name=p8 lab=VSS sim_pinnumber=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -380 0 0 {name=M1 W=992 L=0.5 nf=62 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_generic_po.sym} 600 -380 2 0 {name=RG W=7 L=22.7 mult=33 model=res_generic_po spiceprefix=X}
C {sky130_fd_pr/res_generic_po.sym} 1000 -380 2 0 {name=RF[31:0] W=7 L=22.7 mult=1 model=res_generic_po spiceprefix=X}
C {sky130_fd_pr/res_generic_po.sym} 1400 -380 2 0 {name=RB[7:0] W=7 L=22.7 mult=1 model=res_generic_po spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -20 0 0 {name=SN W=400 L=0.15 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -20 0 0 {name=SP W=400 L=0.35 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -20 0 0 {name=BN1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -20 0 0 {name=BN2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -20 0 0 {name=BP1 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -20 0 0 {name=BP2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 280 0 0 {name=DP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=DN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l1 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 220 -410 0 1 {name=l3 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 220 -380 0 1 {name=l4 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 600 -410 0 1 {name=l5 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 600 -350 0 1 {name=l6 sig_type=std_logic lab=CAP}
C {devices/lab_pin.sym} 1000 -410 0 1 {name=l7 sig_type=std_logic lab=FB,FEEDBACK[31:1]}
C {devices/lab_pin.sym} 1000 -350 0 1 {name=l8 sig_type=std_logic lab=FEEDBACK[31:1],S}
C {devices/lab_pin.sym} 1400 -410 0 1 {name=l9 sig_type=std_logic lab=FB,BRANCH[7:1]}
C {devices/lab_pin.sym} 1400 -350 0 1 {name=l10 sig_type=std_logic lab=BRANCH[7:1],B}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l11 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 180 -20 0 0 {name=l12 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 220 10 0 1 {name=l13 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l14 sig_type=std_logic lab=PW}
C {devices/lab_pin.sym} 580 10 0 1 {name=l15 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 540 -20 0 0 {name=l16 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 580 -50 0 1 {name=l17 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 580 -20 0 1 {name=l18 sig_type=std_logic lab=NW}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l19 sig_type=std_logic lab=PW}
C {devices/lab_pin.sym} 980 -20 0 0 {name=l20 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 1020 10 0 1 {name=l21 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=l22 sig_type=std_logic lab=PW}
C {devices/lab_pin.sym} 1260 -50 0 1 {name=l23 sig_type=std_logic lab=PW}
C {devices/lab_pin.sym} 1220 -20 0 0 {name=l24 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 1260 10 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 -20 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 10 0 1 {name=l27 sig_type=std_logic lab=NW}
C {devices/lab_pin.sym} 1460 -20 0 0 {name=l28 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 1500 -50 0 1 {name=l29 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1500 -20 0 1 {name=l30 sig_type=std_logic lab=NW}
C {devices/lab_pin.sym} 1740 10 0 1 {name=l31 sig_type=std_logic lab=NW}
C {devices/lab_pin.sym} 1700 -20 0 0 {name=l32 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 1740 -50 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1740 -20 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 310 0 1 {name=l35 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 180 280 0 0 {name=l36 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 220 250 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 280 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 370 0 1 {name=l39 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 180 400 0 0 {name=l40 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 220 430 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 400 0 1 {name=l42 sig_type=std_logic lab=VSS}
