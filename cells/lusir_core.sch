v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ports} -360 -600 0 0 0.2 0.2 {}
T {Input device} 80 -600 0 0 0.2 0.2 {}
T {16 x 62 fingers of 16 um, L 0.5
2.6 mA at V_SG 0.40 V, gm 42 mS
body on S} 280 -400 0 0 0.2 0.2 {}
T {R_G: 33 units in parallel, 6.0 ohm with
their heads; one unit more than the string
ratio needs, to centre the gain against the
0.3 dB that the loop and M1's g_ds leave
at 100 kHz} -40 -560 0 0 0.2 0.2 {}
T {Gain resistors} 400 -680 0 0 0.2 0.2 {}
T {R_F: 32 units in series
60 dB range} 400 -630 0 0 0.2 0.2 {}
T {46 dB branch: 8 units from
FB to B, switched at the S end} 560 -630 0 0 0.2 0.2 {}
T {every unit W 7, L 22.7 carries r: its two contact
heads (42 ohm at tt) and, on R_F and R_B, an even
share of its string's link metal (5.6 and 4.4 ohm a
string at tt). layout/heads.py and string_metal.py
check r against the drawing} 700 -560 0 0 0.2 0.2 {}
T {Range switch} 660 -320 0 0 0.2 0.2 {}
T {sized at ss_cold for under
1% of the branch (about 9 ohm)} 940 -230 0 0 0.2 0.2 {}
T {Switch body control} 960 -40 0 0 0.2 0.2 {}
T {bodies follow S when on
and go to the rails when off;
BP1 at L 4, since at L 0.35 it
leaked 0.9 uA into S at 105 C} 960 0 0 0 0.2 0.2 {}
T {Range driver} 400 -160 0 0 0.2 0.2 {}
N 140 -380 180 -380 {lab=IN}
N 220 -350 220 -330 {lab=D1}
N 220 -380 250 -380 {lab=S}
N 250 -380 250 -430 {lab=S}
N 220 -410 220 -430 {lab=S}
N 220 -430 250 -430 {lab=S}
N 220 -460 220 -430 {lab=S}
N 250 -430 300 -430 {lab=S}
N 220 -520 220 -540 {lab=CAP}
N 440 -510 440 -530 {lab=FB,FEEDBACK[31:1]}
N 440 -450 440 -430 {lab=FEEDBACK[31:1],S}
N 560 -510 560 -530 {lab=FB,BRANCH[7:1]}
N 560 -450 560 -430 {lab=BRANCH[7:1],B}
N 720 -230 720 -260 {lab=B}
N 720 -260 800 -260 {lab=B}
N 800 -260 880 -260 {lab=B}
N 880 -260 880 -230 {lab=B}
N 720 -170 720 -150 {lab=S}
N 880 -170 880 -150 {lab=S}
N 820 -200 840 -200 {lab=RANGE}
N 640 -200 680 -200 {lab=RB}
N 640 -200 640 -20 {lab=RB}
N 640 -20 680 -20 {lab=RB}
N 640 -20 640 -10 {lab=RB}
N 640 -10 640 220 {lab=RB}
N 640 220 820 220 {lab=RB}
N 820 220 820 140 {lab=RB}
N 820 140 840 140 {lab=RB}
N 520 -10 580 -10 {lab=RB}
N 580 -10 640 -10 {lab=RB}
N 520 -30 520 -10 {lab=RB}
N 520 -10 520 10 {lab=RB}
N 720 -200 750 -200 {lab=PW}
N 750 -200 750 -100 {lab=PW}
N 750 -100 750 -50 {lab=PW}
N 720 -50 750 -50 {lab=PW}
N 750 -50 750 -20 {lab=PW}
N 720 -20 750 -20 {lab=PW}
N 750 -20 750 110 {lab=PW}
N 720 110 750 110 {lab=PW}
N 720 10 720 30 {lab=S}
N 660 140 680 140 {lab=RANGE}
N 720 170 720 190 {lab=VSS}
N 720 140 770 140 {lab=VSS}
N 880 -200 910 -200 {lab=NW}
N 910 -200 910 -100 {lab=NW}
N 910 -100 910 -20 {lab=NW}
N 880 -20 910 -20 {lab=NW}
N 910 -20 910 10 {lab=NW}
N 880 10 910 10 {lab=NW}
N 910 10 910 110 {lab=NW}
N 880 110 910 110 {lab=NW}
N 880 -50 880 -70 {lab=S}
N 820 -20 840 -20 {lab=RANGE}
N 880 170 880 190 {lab=VDD}
N 880 140 930 140 {lab=VDD}
N 460 -60 480 -60 {lab=RANGE}
N 460 40 480 40 {lab=RANGE}
N 460 -60 460 -10 {lab=RANGE}
N 460 -10 460 40 {lab=RANGE}
N 420 -10 460 -10 {lab=RANGE}
N 520 -90 520 -110 {lab=VDD}
N 520 -60 550 -60 {lab=VDD}
N 520 70 520 90 {lab=VSS}
N 520 40 550 40 {lab=VSS}
C {devices/ipin.sym} -320 -540 0 0 {name=p1 lab=IN sim_pinnumber=1}
C {devices/iopin.sym} -320 -500 0 0 {name=p2 lab=S sim_pinnumber=2}
C {devices/opin.sym} -320 -460 0 0 {name=p3 lab=D1 sim_pinnumber=3}
C {devices/iopin.sym} -320 -420 0 0 {name=p4 lab=FB sim_pinnumber=4}
C {devices/iopin.sym} -320 -380 0 0 {name=p5 lab=CAP sim_pinnumber=5}
C {devices/ipin.sym} -320 -340 0 0 {name=p6 lab=RANGE sim_pinnumber=6}
C {devices/iopin.sym} -320 -300 0 0 {name=p7 lab=VDD sim_pinnumber=7}
C {devices/iopin.sym} -320 -260 0 0 {name=p8 lab=VSS sim_pinnumber=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -380 0 0 {name=M1 W=992 L=0.5 nf=62 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 -380 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l2 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 300 -430 0 1 {name=l3 sig_type=std_logic lab=S}
C {sky130_fd_pr/res_generic_po.sym} 220 -490 0 0 {name=RG W=7 L=22.7 mult=33 model=res_generic_po spiceprefix=X
r="\{2*(sw_rp1*1.9/(7-1e6*(sw_polycd*4-poly_dw))+sw_rcp1/20+(sqrt(sw_rl1*0.36/6.84*(sw_rl1*0.36/6.84+4*sw_rcl1/19))-sw_rl1*0.36/6.84)/2)\}"
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"}
C {devices/lab_pin.sym} 220 -540 0 1 {name=l4 sig_type=std_logic lab=CAP}
C {sky130_fd_pr/res_generic_po.sym} 440 -480 2 0 {name=RF[31:0] W=7 L=22.7 mult=1 model=res_generic_po spiceprefix=X
r="\{2*(sw_rp1*1.9/(7-1e6*(sw_polycd*4-poly_dw))+sw_rcp1/20+(sqrt(sw_rl1*0.36/6.84*(sw_rl1*0.36/6.84+4*sw_rcl1/19))-sw_rl1*0.36/6.84)/2)+0.238678*sw_sky130_fd_pr__res_generic_m2_rs+0.557197*sw_sky130_fd_pr__res_generic_m3_rs+0.0311287*sw_sky130_fd_pr__res_generic_m4_rs+0.415589*sw_sky130_fd_pr__res_generic_m5_rs+0.0195142*sw_rcvia+0.00493465*sw_rcvia2+0.000543607*sw_rcvia3+0.000504951*sw_rcvia4\}"
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"}
C {devices/lab_wire.sym} 440 -530 0 0 {name=l5 sig_type=std_logic lab=FB,FEEDBACK[31:1]}
C {devices/lab_wire.sym} 440 -430 0 0 {name=l6 sig_type=std_logic lab=FEEDBACK[31:1],S}
C {sky130_fd_pr/res_generic_po.sym} 560 -480 2 0 {name=RB[7:0] W=7 L=22.7 mult=1 model=res_generic_po spiceprefix=X
r="\{2*(sw_rp1*1.9/(7-1e6*(sw_polycd*4-poly_dw))+sw_rcp1/20+(sqrt(sw_rl1*0.36/6.84*(sw_rl1*0.36/6.84+4*sw_rcl1/19))-sw_rl1*0.36/6.84)/2)+0.653971*sw_sky130_fd_pr__res_generic_m2_rs+0.22725*sw_sky130_fd_pr__res_generic_m3_rs+3.30751*sw_sky130_fd_pr__res_generic_m4_rs+0.0195065*sw_rcvia+0.0328021*sw_rcvia2+0.0298242*sw_rcvia3+0.00203558*sw_rcvia4\}"
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"}
C {devices/lab_wire.sym} 560 -530 0 0 {name=l7 sig_type=std_logic lab=FB,BRANCH[7:1]}
C {devices/lab_wire.sym} 560 -430 0 0 {name=l8 sig_type=std_logic lab=BRANCH[7:1],B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -200 0 0 {name=SN W=400 L=0.15 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -200 2 1 {name=SP W=400 L=0.35 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_wire.sym} 800 -260 0 0 {name=l9 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l10 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 880 -150 0 1 {name=l11 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l12 sig_type=std_logic lab=RANGE}
C {devices/lab_wire.sym} 580 -10 0 0 {name=l13 sig_type=std_logic lab=RB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -20 0 0 {name=BN1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 140 0 0 {name=BN2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 750 -100 0 0 {name=l14 sig_type=std_logic lab=PW}
C {devices/lab_pin.sym} 720 30 0 1 {name=l15 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 660 140 0 0 {name=l16 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 720 190 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 770 140 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -20 0 0 {name=BP1 W=4 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 140 2 1 {name=BP2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 910 -100 0 0 {name=l19 sig_type=std_logic lab=NW}
C {devices/lab_pin.sym} 880 -70 0 1 {name=l20 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 820 -20 0 0 {name=l21 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 880 190 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 930 140 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=DP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 40 0 0 {name=DN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -10 0 0 {name=l24 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 520 -110 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 550 -60 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 90 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 550 40 0 1 {name=l28 sig_type=std_logic lab=VSS}
