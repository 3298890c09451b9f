v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ports} -340 -500 0 0 0.3 0.3 {}
T {Mid-rail reference} 100 -440 0 0 0.3 0.3 {}
T {switched off with
the bias lines} 310 -320 0 0 0.2 0.2 {}
T {mid-rail divider} 300 -210 0 0 0.2 0.2 {}
T {switched off with
the bias lines} 310 80 0 0 0.2 0.2 {}
T {VREF filter} 460 -160 0 0 0.3 0.3 {}
T {VREF filter, 7.3 Mohm and 20 pF, corner near 1 kHz, because VREF
reaches IN through GB and R_B at the full gain; bypassed at start-up
like the bias lines} 100 320 0 0 0.2 0.2 {}
T {Replica of M1} 900 -440 0 0 0.3 0.3 {}
T {one S-source unit} 1130 -310 0 0 0.2 0.2 {}
T {its cascode} 1130 -170 0 0 0.2 0.2 {}
T {10 of M1's 16 um fingers,
at M1's current density} 1130 -40 0 0 0.2 0.2 {}
T {drain near D1, so the
replica's V_SD matches M1's} 1130 100 0 0 0.2 0.2 {}
T {Error amplifier} 1500 -440 0 0 0.3 0.3 {}
T {mirror load} 1740 -345 0 0 0.2 0.2 {}
T {NMOS pair, so E can rise
near VDD when GB must be high} 1520 60 0 0 0.2 0.2 {}
T {20 uA tail, one N2 unit} 1935 -30 0 0 0.2 0.2 {}
T {pole at E, 1.6 pF for the
NMOS pair's higher g_m} 2090 -110 0 0 0.2 0.2 {}
T {oe and of hold E and
F low when disabled} 2300 -110 0 0 0.2 0.2 {}
T {Flipped voltage follower} 2540 -440 0 0 0.3 0.3 {}
T {follower bias ib, 40 uA, less 7.5 uA for the level shift,
because GB must source GB/R_B (up to 23 uA at ff, 1.98 V,
105 C) while the coupling capacitor charges

fa keeps GB low-impedance; wide, so E stays 0.3 V
below VDD at ff_hot

GB sinks through fb, whose gate sits one level shift
below F, so F - GB keeps the follower saturated with
GB at 0.83 V} 2340 80 0 0 0.2 0.2 {}
T {inner-loop compensation, 0.25 pF:
puts the follower-shunt crossover
well below GB's pole} 2820 -125 0 0 0.2 0.2 {}
T {Level shift to the shunt's gate} 3240 -440 0 0 0.3 0.3 {}
T {rl, 0.27 V at 7.5 uA: F clears GB by the shift
where the shunt's V_GS is low and GB high

cl bypasses rl, about ten times the shunt's gate,
so the shift adds no pole to the inner loop} 3680 -250 0 0 0.2 0.2 {}
T {7.5 uA, an N2 unit
four times longer} 3550 -70 0 0 0.2 0.2 {}
T {Gate feed} 2840 40 0 0 0.3 0.3 {}
T {R_B, about 40 kohm, so the follower can
source GB/R_B while the coupling capacitor
charges; the R_B switch closes at SET, so
GB has settled before it reaches IN} 3110 230 0 0 0.2 0.2 {}
N 180 -350 180 -330 {lab=VDD}
N 180 -300 260 -300 {lab=VDD}
N 100 -300 140 -300 {lab=PG}
N 180 -270 180 -250 {lab=RT}
N 180 -250 180 -230 {lab=RT}
N 200 -200 240 -200 {lab=VSS}
N 180 -170 180 -120 {lab=VREFD}
N 180 -120 180 -70 {lab=VREFD}
N 200 -40 240 -40 {lab=VSS}
N 180 -10 180 30 {lab=RBT}
N 180 30 180 70 {lab=RBT}
N 180 130 180 150 {lab=VSS}
N 180 100 260 100 {lab=VSS}
N 100 100 140 100 {lab=N2}
N 180 -120 400 -120 {lab=VREFD}
N 400 -120 760 -120 {lab=VREFD}
N 400 -120 400 -90 {lab=VREFD}
N 420 -60 460 -60 {lab=VSS}
N 400 -30 400 140 {lab=VREF}
N 400 140 480 140 {lab=VREF}
N 480 140 760 140 {lab=VREF}
N 760 140 860 140 {lab=VREF}
N 480 140 480 220 {lab=VREF}
N 480 220 500 220 {lab=VREF}
N 540 190 620 190 {lab=VSS}
N 620 190 620 220 {lab=VSS}
N 620 220 620 250 {lab=VSS}
N 540 220 620 220 {lab=VSS}
N 540 250 620 250 {lab=VSS}
N 620 250 620 280 {lab=VSS}
N 760 -120 760 -90 {lab=VREFD}
N 680 -60 720 -60 {lab=END}
N 760 -60 840 -60 {lab=VSS}
N 760 -30 760 10 {lab=VB}
N 760 10 760 50 {lab=VB}
N 680 80 720 80 {lab=HB}
N 760 80 840 80 {lab=VSS}
N 760 110 760 140 {lab=VREF}
N 1000 -350 1000 -330 {lab=VDD}
N 1000 -300 1080 -300 {lab=VDD}
N 920 -300 960 -300 {lab=PS}
N 1000 -270 1000 -230 {lab=RA}
N 1000 -230 1000 -190 {lab=RA}
N 1000 -160 1080 -160 {lab=VDD}
N 920 -160 960 -160 {lab=PSC}
N 1000 -130 1000 -90 {lab=FVO}
N 1000 -90 1000 -50 {lab=FVO}
N 1000 -90 1120 -90 {lab=FVO}
N 1000 -20 1080 -20 {lab=FVO}
N 920 -20 960 -20 {lab=GB}
N 1000 10 1000 50 {lab=RD}
N 1000 50 1000 90 {lab=RD}
N 960 120 960 50 {lab=RD}
N 960 50 1000 50 {lab=RD}
N 1000 150 1000 170 {lab=VSS}
N 1000 120 1080 120 {lab=VSS}
N 1600 -350 1600 -330 {lab=VDD}
N 1500 -300 1600 -300 {lab=VDD}
N 2000 -350 2000 -330 {lab=VDD}
N 2000 -300 2080 -300 {lab=VDD}
N 1640 -300 1800 -300 {lab=DA}
N 1800 -300 1960 -300 {lab=DA}
N 1600 -270 1600 -240 {lab=DA}
N 1600 -240 1600 -190 {lab=DA}
N 1600 -240 1680 -240 {lab=DA}
N 1680 -240 1800 -240 {lab=DA}
N 1800 -240 1800 -300 {lab=DA}
N 1600 -160 1680 -160 {lab=VSS}
N 1520 -160 1560 -160 {lab=VREF}
N 1870 -160 2000 -160 {lab=VSS}
N 2040 -160 2080 -160 {lab=FVI}
N 2000 -270 2000 -230 {lab=E}
N 2000 -230 2000 -190 {lab=E}
N 2000 -230 2080 -230 {lab=E}
N 2080 -230 2160 -230 {lab=E}
N 2160 -230 2380 -230 {lab=E}
N 2380 -230 2560 -230 {lab=E}
N 2560 -230 2560 -160 {lab=E}
N 2560 -160 2620 -160 {lab=E}
N 1600 -130 1600 -100 {lab=TAIL}
N 1600 -100 1800 -100 {lab=TAIL}
N 1800 -100 2000 -100 {lab=TAIL}
N 2000 -130 2000 -100 {lab=TAIL}
N 1800 -100 1800 -50 {lab=TAIL}
N 1670 -20 1760 -20 {lab=N2}
N 1800 10 1800 30 {lab=VSS}
N 1800 -20 1880 -20 {lab=VSS}
N 2160 -170 2160 -150 {lab=VSS}
N 2300 -200 2340 -200 {lab=ENB}
N 2380 -170 2380 -150 {lab=VSS}
N 2380 -200 2460 -200 {lab=VSS}
N 2660 -350 2660 -330 {lab=VDD}
N 2660 -300 2740 -300 {lab=VDD}
N 2580 -300 2620 -300 {lab=PG}
N 2660 -270 2660 -230 {lab=F}
N 2660 -230 2660 -190 {lab=F}
N 2660 -160 2740 -160 {lab=VSS}
N 2660 -130 2660 -90 {lab=GB}
N 2660 -90 2660 -50 {lab=GB}
N 2580 -20 2620 -20 {lab=SGI}
N 2660 10 2660 30 {lab=VSS}
N 2660 -20 2740 -20 {lab=VSS}
N 2660 -230 2760 -230 {lab=F}
N 2760 -230 2860 -230 {lab=F}
N 2860 -230 3080 -230 {lab=F}
N 3080 -230 3320 -230 {lab=F}
N 3320 -230 3540 -230 {lab=F}
N 2860 -170 2860 -150 {lab=VSS}
N 3000 -200 3040 -200 {lab=ENB}
N 3080 -170 3080 -150 {lab=VSS}
N 3080 -200 3160 -200 {lab=VSS}
N 3340 -200 3380 -200 {lab=VSS}
N 3320 -170 3320 -130 {lab=SGO}
N 3540 -170 3540 -130 {lab=SGO}
N 3320 -130 3400 -130 {lab=SGO}
N 3400 -130 3540 -130 {lab=SGO}
N 3540 -130 3620 -130 {lab=SGO}
N 3400 -130 3400 -90 {lab=SGO}
N 3320 -60 3360 -60 {lab=N2}
N 3400 -30 3400 -10 {lab=VSS}
N 3400 -60 3480 -60 {lab=VSS}
N 2660 -90 2730 -90 {lab=GB}
N 2730 -90 2800 -90 {lab=GB}
N 2800 -90 2800 100 {lab=GB}
N 2800 100 2860 100 {lab=GB}
N 2860 100 3140 100 {lab=GB}
N 2780 130 2820 130 {lab=SET}
N 2860 130 2940 130 {lab=VSS}
N 3060 130 3100 130 {lab=HB}
N 3140 130 3220 130 {lab=VDD}
N 2860 160 2860 190 {lab=GBS}
N 2860 190 2930 190 {lab=GBS}
N 2930 190 3000 190 {lab=GBS}
N 3000 190 3140 190 {lab=GBS}
N 3140 160 3140 190 {lab=GBS}
N 3000 190 3000 220 {lab=GBS}
N 3020 250 3060 250 {lab=VSS}
N 3000 280 3000 310 {lab=IN}
C {devices/iopin.sym} -300 -440 0 0 {name=p1 lab=IN sim_pinnumber=1}
C {devices/iopin.sym} -300 -410 0 0 {name=p2 lab=VDD sim_pinnumber=2}
C {devices/iopin.sym} -300 -380 0 0 {name=p3 lab=VSS sim_pinnumber=3}
C {devices/ipin.sym} -300 -350 0 0 {name=p4 lab=PS sim_pinnumber=4}
C {devices/ipin.sym} -300 -320 0 0 {name=p5 lab=PSC sim_pinnumber=5}
C {devices/ipin.sym} -300 -290 0 0 {name=p6 lab=PG sim_pinnumber=6}
C {devices/ipin.sym} -300 -260 0 0 {name=p7 lab=N2 sim_pinnumber=7}
C {devices/ipin.sym} -300 -230 0 0 {name=p8 lab=ENB sim_pinnumber=8}
C {devices/ipin.sym} -300 -200 0 0 {name=p9 lab=END sim_pinnumber=9}
C {devices/ipin.sym} -300 -170 0 0 {name=p10 lab=SET sim_pinnumber=10}
C {devices/ipin.sym} -300 -140 0 0 {name=p11 lab=HB sim_pinnumber=11}
C {devices/opin.sym} -300 -110 0 0 {name=p12 lab=FVO sim_pinnumber=12}
C {devices/ipin.sym} -300 -80 0 0 {name=p13 lab=FVI sim_pinnumber=13}
C {devices/opin.sym} -300 -50 0 0 {name=p14 lab=VREF sim_pinnumber=14}
C {devices/opin.sym} -300 -20 0 0 {name=p15 lab=SGO sim_pinnumber=15}
C {devices/ipin.sym} -300 10 0 0 {name=p16 lab=SGI sim_pinnumber=16}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -300 0 0 {name=st W=20 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -350 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l5 sig_type=std_logic lab=PG}
C {devices/lab_wire.sym} 180 -250 0 0 {name=l6 sig_type=std_logic lab=RT}
C {sky130_fd_pr/res_high_po.sym} 180 -200 2 0 {name=rt W=1 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -200 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 180 -40 2 0 {name=rb W=1 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -40 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 180 30 0 0 {name=l9 sig_type=std_logic lab=RBT}
C {sky130_fd_pr/nfet_01v8.sym} 160 100 0 0 {name=sb W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 150 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 100 0 0 {name=l12 sig_type=std_logic lab=N2}
C {devices/lab_wire.sym} 300 -120 0 0 {name=l13 sig_type=std_logic lab=VREFD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -300 0 0 {name=ra W=60 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 -350 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -300 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l24 sig_type=std_logic lab=PS}
C {devices/lab_wire.sym} 1000 -230 0 0 {name=l25 sig_type=std_logic lab=RA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -160 0 0 {name=rc W=10 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 -160 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -160 0 0 {name=l27 sig_type=std_logic lab=PSC}
C {devices/lab_pin.sym} 1120 -90 0 1 {name=l28 sig_type=std_logic lab=FVO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -20 0 0 {name=r1 W=160 L=0.5 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 -20 0 1 {name=l29 sig_type=std_logic lab=FVO}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l30 sig_type=std_logic lab=GB}
C {devices/lab_wire.sym} 1000 50 0 0 {name=l31 sig_type=std_logic lab=RD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 120 0 0 {name=rd W=10 L=1 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 120 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -20 0 0 {name=t W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 -20 0 0 {name=l45 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 -20 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 -160 0 0 {name=i1 W=40 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 -160 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -160 0 0 {name=l40 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 -160 0 1 {name=i2 W=40 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1870 -160 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 -160 0 1 {name=l42 sig_type=std_logic lab=FVI}
C {devices/lab_wire.sym} 2080 -230 0 0 {name=l43 sig_type=std_logic lab=E}
C {devices/lab_wire.sym} 1800 -100 0 0 {name=l44 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 -300 0 1 {name=l1 W=20 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1600 -350 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 -300 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -300 0 0 {name=l2 W=20 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2000 -350 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 -300 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1680 -240 0 0 {name=l38 sig_type=std_logic lab=DA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 -200 0 0 {name=ce model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 -150 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 -300 0 0 {name=ib W=4 L=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2660 -350 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2740 -300 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l54 sig_type=std_logic lab=PG}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 -160 0 0 {name=fa W=40 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2740 -160 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -20 0 0 {name=fb W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -20 0 0 {name=l56 sig_type=std_logic lab=SGI}
C {devices/lab_pin.sym} 2660 30 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2740 -20 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2760 -230 0 0 {name=l59 sig_type=std_logic lab=F}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -200 0 0 {name=oe W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -200 0 0 {name=l49 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2380 -150 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2460 -200 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3060 -200 0 0 {name=of W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -200 0 0 {name=l61 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3080 -150 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3160 -200 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 250 2 0 {name=rg W=1 L=126 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3060 250 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3000 310 0 1 {name=l76 sig_type=std_logic lab=IN}
C {sky130_fd_pr/res_high_po.sym} 3320 -200 2 0 {name=rl W=1 L=105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3380 -200 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3540 -200 0 0 {name=cl model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -130 0 1 {name=l65 sig_type=std_logic lab=SGO}
C {sky130_fd_pr/nfet_01v8.sym} 3380 -60 0 0 {name=ls W=5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -60 0 0 {name=l66 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 3400 -10 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3480 -60 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2730 -90 0 0 {name=l69 sig_type=std_logic lab=GB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2860 -200 0 0 {name=cf model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2860 -150 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -60 2 0 {name=fv W=0.35 L=8000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -60 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 220 0 0 {name=cv W=240 L=10 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 280 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 140 0 1 {name=l16 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 740 -60 2 1 {name=bv2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l17 sig_type=std_logic lab=END}
C {devices/lab_pin.sym} 840 -60 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 760 10 0 0 {name=l19 sig_type=std_logic lab=VB}
C {sky130_fd_pr/nfet_01v8.sym} 740 80 2 1 {name=bv W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 80 0 0 {name=l20 sig_type=std_logic lab=HB}
C {devices/lab_pin.sym} 840 80 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2840 130 2 1 {name=sbn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 130 0 0 {name=l70 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 2940 130 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3120 130 0 0 {name=sbp W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 130 0 0 {name=l72 sig_type=std_logic lab=HB}
C {devices/lab_pin.sym} 3220 130 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 2930 190 0 0 {name=l74 sig_type=std_logic lab=GBS}
