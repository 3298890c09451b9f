v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -1100 0 0 {name=p1 lab=IBIAS sim_pinnumber=1}
C {devices/ipin.sym} -300 -1060 0 0 {name=p2 lab=EN sim_pinnumber=2}
C {devices/iopin.sym} -300 -1020 0 0 {name=p3 lab=VDD sim_pinnumber=3}
C {devices/iopin.sym} -300 -980 0 0 {name=p4 lab=VSS sim_pinnumber=4}
C {devices/opin.sym} -300 -940 0 0 {name=p5 lab=PS sim_pinnumber=5}
C {devices/opin.sym} -300 -900 0 0 {name=p6 lab=PSC sim_pinnumber=6}
C {devices/opin.sym} -300 -860 0 0 {name=p7 lab=PCG sim_pinnumber=7}
C {devices/opin.sym} -300 -820 0 0 {name=p8 lab=PT sim_pinnumber=8}
C {devices/opin.sym} -300 -780 0 0 {name=p9 lab=NS sim_pinnumber=9}
C {devices/opin.sym} -300 -740 0 0 {name=p10 lab=N2 sim_pinnumber=10}
C {devices/opin.sym} -300 -700 0 0 {name=p11 lab=PG sim_pinnumber=11}
C {devices/opin.sym} -300 -660 0 0 {name=p12 lab=ENB sim_pinnumber=12}
C {devices/opin.sym} -300 -620 0 0 {name=p13 lab=ENI sim_pinnumber=13}
C {devices/opin.sym} -300 -580 0 0 {name=p14 lab=END sim_pinnumber=14}
C {devices/opin.sym} -300 -540 0 0 {name=p15 lab=SET sim_pinnumber=15}
C {devices/opin.sym} -300 -500 0 0 {name=p16 lab=HB sim_pinnumber=16}
C {devices/ipin.sym} -300 -460 0 0 {name=p17 lab=VREF sim_pinnumber=17}
T {reference diode and mirror legs, 2.5 uA per unit, L 4 against flicker} 0 -1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -1100 0 0 {name=r0 W=8 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -1130 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 80 -1070 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 80 -1100 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 40 -1100 0 0 {name=l4 lab=IBIAS}
T {4 units of 2.5 uA} 20 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 -1100 0 0 {name=l1 W=8 L=4 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -1130 0 1 {name=l5 lab=PSR}
C {devices/lab_pin.sym} 300 -1070 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 300 -1100 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 260 -1100 0 0 {name=l8 lab=IBIAS}
T {S reference leg} 240 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -1100 0 0 {name=l2 W=8 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -1130 0 1 {name=l9 lab=PSC}
C {devices/lab_pin.sym} 520 -1070 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 520 -1100 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 480 -1100 0 0 {name=l12 lab=IBIAS}
T {cascode gate leg} 460 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -1100 0 0 {name=l3 W=8 L=4 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -1130 0 1 {name=l13 lab=PTR}
C {devices/lab_pin.sym} 740 -1070 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 740 -1100 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 700 -1100 0 0 {name=l16 lab=IBIAS}
T {top reference leg} 680 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -1100 0 0 {name=l4 W=8 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -1130 0 1 {name=l17 lab=PG}
C {devices/lab_pin.sym} 960 -1070 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 960 -1100 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 920 -1100 0 0 {name=l20 lab=IBIAS}
T {PG line leg} 900 -1055 0 0 0.2 0.2 {}
T {S source reference, one unit in a low-voltage cascode} 0 -890 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -800 0 0 {name=ps1 W=60 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 -770 0 1 {name=l21 lab=PA}
C {devices/lab_pin.sym} 80 -830 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 80 -800 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 40 -800 0 0 {name=l24 lab=PSR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -690 0 0 {name=ps2 W=10 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 -660 0 1 {name=l25 lab=PSR}
C {devices/lab_pin.sym} 80 -720 0 1 {name=l26 lab=PA}
C {devices/lab_pin.sym} 80 -690 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 40 -690 0 0 {name=l28 lab=PSC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -800 0 0 {name=psc W=4 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 -770 0 1 {name=l29 lab=PSC}
C {devices/lab_pin.sym} 300 -830 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 300 -800 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 260 -800 0 0 {name=l32 lab=PSC}
T {cascode gate diode, W 4 so the
S cascode keeps 0.3 V or more} 240 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -800 0 0 {name=pg W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -770 0 1 {name=l33 lab=PG}
C {devices/lab_pin.sym} 520 -830 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 520 -800 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 480 -800 0 0 {name=l36 lab=PG}
T {PG diode} 460 -755 0 0 0.2 0.2 {}
T {top source reference, one unit at 7.5 uA} 680 -890 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -800 0 0 {name=pt W=40 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -770 0 1 {name=l37 lab=PTR}
C {devices/lab_pin.sym} 780 -830 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 780 -800 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 740 -800 0 0 {name=l40 lab=PTR}
C {devices/lab_pin.sym} 260 -340 0 0 {name=l51 lab=VSS}
T {stage-2 sink line, 20 uA} 460 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -450 0 0 {name=pn2 W=4 L=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 -420 0 1 {name=l52 lab=N2}
C {devices/lab_pin.sym} 560 -480 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 560 -450 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 520 -450 0 0 {name=l55 lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 540 -340 0 0 {name=n2 W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -370 0 1 {name=l56 lab=N2}
C {devices/lab_pin.sym} 560 -310 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 560 -340 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 520 -340 0 0 {name=l59 lab=N2}
T {sink reference: replicas of I_S (8 units) and I_TOP (4 units) into 8 degenerated sink units, 2/25 of the sink, because the S replica's mismatch sets most of the output offset; its cascode gate NCR copies stage 1's NCL from VREF, so KB sits at D1 at every corner; the replicas take the unfiltered lines, equal to PS and PT at DC, so NSR settles with the mirrors and only the NS filter stands in the start-up} 0 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -100 0 0 {name=ks1 W=60 L=6 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 -70 0 1 {name=l60 lab=KA}
C {devices/lab_pin.sym} 80 -130 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 80 -100 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 40 -100 0 0 {name=l63 lab=PSR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 10 0 0 {name=ks2 W=10 L=0.5 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 40 0 1 {name=l64 lab=NSR}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l65 lab=KA}
C {devices/lab_pin.sym} 80 10 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 40 10 0 0 {name=l67 lab=PSC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -100 0 0 {name=kt W=40 L=8 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l68 lab=NSR}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 300 -100 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 260 -100 0 0 {name=l71 lab=PTR}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=kc W=10 L=3 nf=1 mult=88 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l72 lab=NSR}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l73 lab=KB}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l75 lab=NCR}
C {sky130_fd_pr/nfet_01v8.sym} 500 10 0 0 {name=kk W=120 L=6 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l76 lab=KB}
C {devices/lab_pin.sym} 520 40 0 1 {name=l77 lab=KSR}
C {sky130_fd_pr/res_high_po.sym} 720 10 2 1 {name=rkr W=3 L=47 model=res_high_po spiceprefix=X mult=8}
C {devices/lab_pin.sym} 720 -20 0 1 {name=l209 lab=KSR}
C {devices/lab_pin.sym} 720 40 0 1 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 700 10 0 0 {name=l211 lab=VSS}
T {one degeneration unit per sink unit, as in stage 1} 760 0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 10 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 480 10 0 0 {name=l79 lab=NSR}
T {gate-line filters, long enough for noise and short enough for the 500 us start-up; the NS line has the most capacitance because the sink's gate noise reaches the input directly. The degenerated sink's gate capacitance is bootstrapped by its source in operation but not while D1 is low at start-up, so the NS filter takes a short resistor and a large cns} 0 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 250 0 0 {name=cps W=600 L=20 nf=6 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 280 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 300 220 0 1 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 300 250 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 260 250 0 0 {name=l86 lab=PS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 250 0 0 {name=cpt W=600 L=20 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 280 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 740 220 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 740 250 0 1 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 700 250 0 0 {name=l93 lab=PT}
C {sky130_fd_pr/nfet_01v8.sym} 1160 250 0 0 {name=cns W=600 L=20 nf=6 mult=7 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 220 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 1180 280 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 1180 250 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1140 250 0 0 {name=l100 lab=NS}
T {enable inverter} 0 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 550 0 0 {name=ei W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 580 0 1 {name=l101 lab=ENB}
C {devices/lab_pin.sym} 80 520 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 80 550 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 40 550 0 0 {name=l104 lab=EN}
C {sky130_fd_pr/nfet_01v8.sym} 60 660 0 0 {name=en W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 630 0 1 {name=l105 lab=ENB}
C {devices/lab_pin.sym} 80 690 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 80 660 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 40 660 0 0 {name=l108 lab=EN}
T {shutdown clamps: with EN low, the sink lines go to VSS and the source lines to VDD; L 1 on the filtered PS and PT lines, because a short clamp leaks about 8 nA at ff_hot, which drops 2 mV across the filter resistor and moves the S source 1% off its replica} 0 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 850 0 0 {name=o1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 820 0 1 {name=l109 lab=IBIAS}
C {devices/lab_pin.sym} 80 880 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 80 850 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 40 850 0 0 {name=l112 lab=ENB}
T {NS clamp wide, so the sink stops
within the S source's own turn-off
and CAP keeps its charge} 580 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 850 0 0 {name=o5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 820 0 1 {name=l125 lab=N2}
C {devices/lab_pin.sym} 960 880 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 960 850 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 920 850 0 0 {name=l128 lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} 60 1000 0 0 {name=o6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1030 0 1 {name=l129 lab=PSR}
C {devices/lab_pin.sym} 80 970 0 1 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 80 1000 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 40 1000 0 0 {name=l132 lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=o8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l137 lab=PSC}
C {devices/lab_pin.sym} 520 970 0 1 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l140 lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 720 1000 0 0 {name=o9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1030 0 1 {name=l141 lab=PTR}
C {devices/lab_pin.sym} 740 970 0 1 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l144 lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1000 0 0 {name=o11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1030 0 1 {name=l149 lab=PG}
C {devices/lab_pin.sym} 1180 970 0 1 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 1180 1000 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 1140 1000 0 0 {name=l152 lab=EN}
T {NCL replica: NCR = VREF - V_GS(nf) + V_GS(rn1) + V_GS(rn2) = VREF + V_GS(ml), with one S unit through two diodes and nf at 25 uA, each 20 units at the density of stage 1's ml and with its body on its source in a deep n-well} 0 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -450 0 0 {name=rfs W=60 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 -420 0 1 {name=l200 lab=NCR}
C {devices/lab_pin.sym} 80 -480 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 80 -450 0 1 {name=l202 lab=VDD}
C {devices/lab_pin.sym} 40 -450 0 0 {name=l203 lab=PSR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 -340 0 0 {name=rn2 W=10 L=1 nf=1 mult=20 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 -370 0 1 {name=l204 lab=NCR}
C {devices/lab_pin.sym} 40 -340 0 0 {name=l205 lab=NCR}
C {devices/lab_pin.sym} 80 -310 0 1 {name=l206 lab=RM}
C {devices/lab_pin.sym} 80 -340 0 1 {name=l207 lab=RM}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 -230 0 0 {name=rn1 W=10 L=1 nf=1 mult=20 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 -260 0 1 {name=l212 lab=RM}
C {devices/lab_pin.sym} 40 -230 0 0 {name=l213 lab=RM}
C {devices/lab_pin.sym} 80 -200 0 1 {name=l214 lab=RY}
C {devices/lab_pin.sym} 80 -230 0 1 {name=l215 lab=RY}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -340 0 0 {name=nf W=10 L=1 nf=1 mult=20 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -370 0 1 {name=l216 lab=VDD}
C {devices/lab_pin.sym} 740 -340 0 0 {name=l217 lab=VREF}
C {devices/lab_pin.sym} 780 -310 0 1 {name=l218 lab=RY}
C {devices/lab_pin.sym} 780 -340 0 1 {name=l219 lab=RY}
T {follower, VREF - V_GS} 860 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -230 0 0 {name=ny W=8 L=4 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -260 0 1 {name=l220 lab=RY}
C {devices/lab_pin.sym} 740 -230 0 0 {name=l221 lab=IBIAS}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 780 -230 0 1 {name=l223 lab=VSS}
T {20 mirror units, 50 uA: the S unit and nf's 25 uA} 860 -240 0 0 0.2 0.2 {}
T {held gate-line filters: each line keeps its charge while EN is low and until END (series switch open, closed only once the references have settled); a long res_high_po puts the corner near 50 to 330 Hz, below the band} 0 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 1300 0 0 {name=ips W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 1270 0 1 {name=l224 lab=PSI}
C {devices/lab_pin.sym} 40 1300 0 0 {name=l225 lab=END}
C {devices/lab_pin.sym} 80 1330 0 1 {name=l226 lab=PSR}
C {devices/lab_pin.sym} 80 1300 0 1 {name=l227 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 280 1300 2 1 {name=fps W=0.35 L=2620 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 1270 0 1 {name=l228 lab=PSI}
C {devices/lab_pin.sym} 280 1330 0 1 {name=l229 lab=PS}
C {devices/lab_pin.sym} 260 1300 0 0 {name=l230 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1300 0 0 {name=ipt W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1270 0 1 {name=l231 lab=PTI}
C {devices/lab_pin.sym} 480 1300 0 0 {name=l232 lab=END}
C {devices/lab_pin.sym} 520 1330 0 1 {name=l233 lab=PTR}
C {devices/lab_pin.sym} 520 1300 0 1 {name=l234 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 1300 2 1 {name=fpt W=0.35 L=10480 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1270 0 1 {name=l235 lab=PTI}
C {devices/lab_pin.sym} 720 1330 0 1 {name=l236 lab=PT}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l237 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 1300 0 0 {name=ins W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 1270 0 1 {name=l238 lab=NSI}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l239 lab=END}
C {devices/lab_pin.sym} 960 1330 0 1 {name=l240 lab=NSR}
C {devices/lab_pin.sym} 960 1300 0 1 {name=l241 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1160 1300 2 1 {name=fns W=0.35 L=2880 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 1270 0 1 {name=l242 lab=NSI}
C {devices/lab_pin.sym} 1160 1330 0 1 {name=l243 lab=NS}
C {devices/lab_pin.sym} 1140 1300 0 0 {name=l244 lab=VSS}
T {NMOS switches throughout; only the line-side switch (W 2) and, through the resistor, the series switch (W 0.42) touch a held line, so the reference side is wide for speed; gate at VSS and both ends above it while off, so a held line loses charge by junction leakage only} 0 1360 0 0 0.2 0.2 {}
T {bypass: the reference drives each line directly from END (about 40 us after EN) until HB falls (about 85 us), and after power-up until P2B falls (about 3 ms); see WIN below} 0 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 1550 0 0 {name=bps2 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 1520 0 1 {name=l245 lab=PSB}
C {devices/lab_pin.sym} 40 1550 0 0 {name=l246 lab=END}
C {devices/lab_pin.sym} 80 1580 0 1 {name=l247 lab=PSR}
C {devices/lab_pin.sym} 80 1550 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 1550 0 0 {name=bps W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 1520 0 1 {name=l249 lab=PS}
C {devices/lab_pin.sym} 260 1550 0 0 {name=l250 lab=WIN}
C {devices/lab_pin.sym} 300 1580 0 1 {name=l251 lab=PSB}
C {devices/lab_pin.sym} 300 1550 0 1 {name=l252 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1550 0 0 {name=bpt2 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 1520 0 1 {name=l257 lab=PTB}
C {devices/lab_pin.sym} 700 1550 0 0 {name=l258 lab=END}
C {devices/lab_pin.sym} 740 1580 0 1 {name=l259 lab=PTR}
C {devices/lab_pin.sym} 740 1550 0 1 {name=l260 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 1550 0 0 {name=bpt W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 1520 0 1 {name=l261 lab=PT}
C {devices/lab_pin.sym} 920 1550 0 0 {name=l262 lab=WIN}
C {devices/lab_pin.sym} 960 1580 0 1 {name=l263 lab=PTB}
C {devices/lab_pin.sym} 960 1550 0 1 {name=l264 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 1550 0 0 {name=bns2 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 1520 0 1 {name=l269 lab=NSB}
C {devices/lab_pin.sym} 1360 1550 0 0 {name=l270 lab=END}
C {devices/lab_pin.sym} 1400 1580 0 1 {name=l271 lab=NSR}
C {devices/lab_pin.sym} 1400 1550 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1550 0 0 {name=bns W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1520 0 1 {name=l273 lab=NS}
C {devices/lab_pin.sym} 1580 1550 0 0 {name=l274 lab=WIN}
C {devices/lab_pin.sym} 1620 1580 0 1 {name=l275 lab=NSB}
C {devices/lab_pin.sym} 1620 1550 0 1 {name=l276 lab=VSS}
T {cascode gate line: PSH holds the PSC diode on 50 pF while off; the cascode gates PCG are switched between VDD and PSH, so the S source starts within nanoseconds of EN; tcn alone, because a PMOS half leaks tens of nA into PSH at 105 C} 0 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 1800 0 0 {name=ipsc W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 1770 0 1 {name=l281 lab=PSH}
C {devices/lab_pin.sym} 40 1800 0 0 {name=l282 lab=ENI}
C {devices/lab_pin.sym} 80 1830 0 1 {name=l283 lab=PSC}
C {devices/lab_pin.sym} 80 1800 0 1 {name=l284 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 1800 0 0 {name=cpsc W=600 L=10 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 1830 0 1 {name=l285 lab=VDD}
C {devices/lab_pin.sym} 260 1800 0 0 {name=l286 lab=PSH}
C {devices/lab_pin.sym} 300 1770 0 1 {name=l287 lab=VDD}
C {devices/lab_pin.sym} 300 1800 0 1 {name=l288 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 940 1800 0 0 {name=ocs W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1830 0 1 {name=l297 lab=PCG}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l298 lab=ENI}
C {devices/lab_pin.sym} 960 1770 0 1 {name=l299 lab=VDD}
C {devices/lab_pin.sym} 960 1800 0 1 {name=l300 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1800 0 0 {name=ei2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1830 0 1 {name=l301 lab=ENI}
C {devices/lab_pin.sym} 1140 1800 0 0 {name=l302 lab=ENB}
C {devices/lab_pin.sym} 1180 1770 0 1 {name=l303 lab=VDD}
C {devices/lab_pin.sym} 1180 1800 0 1 {name=l304 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1800 0 0 {name=en2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1770 0 1 {name=l305 lab=ENI}
C {devices/lab_pin.sym} 1360 1800 0 0 {name=l306 lab=ENB}
C {devices/lab_pin.sym} 1400 1830 0 1 {name=l307 lab=VSS}
C {devices/lab_pin.sym} 1400 1800 0 1 {name=l308 lab=VSS}
T {EN buffer} 1140 1855 0 0 0.2 0.2 {}
T {bypass timer: T is reset while EN is low and charged by about 50 nA from PG into 6.6 pF; LB switches near 0.5 V (END), H1 near 0.9 V (SET, HB)} 0 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 2050 0 0 {name=tr W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 2020 0 1 {name=l309 lab=T}
C {devices/lab_pin.sym} 40 2050 0 0 {name=l310 lab=ENB}
C {devices/lab_pin.sym} 80 2080 0 1 {name=l311 lab=VSS}
C {devices/lab_pin.sym} 80 2050 0 1 {name=l312 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 2050 0 0 {name=tc W=0.42 L=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 2080 0 1 {name=l313 lab=T}
C {devices/lab_pin.sym} 260 2050 0 0 {name=l314 lab=PG}
C {devices/lab_pin.sym} 300 2020 0 1 {name=l315 lab=VDD}
C {devices/lab_pin.sym} 300 2050 0 1 {name=l316 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 2050 0 0 {name=ct W=40 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2020 0 1 {name=l317 lab=VSS}
C {devices/lab_pin.sym} 480 2050 0 0 {name=l318 lab=T}
C {devices/lab_pin.sym} 520 2080 0 1 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 520 2050 0 1 {name=l320 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 2050 0 0 {name=l1p W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2080 0 1 {name=l321 lab=LB}
C {devices/lab_pin.sym} 700 2050 0 0 {name=l322 lab=T}
C {devices/lab_pin.sym} 740 2020 0 1 {name=l323 lab=VDD}
C {devices/lab_pin.sym} 740 2050 0 1 {name=l324 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 940 2050 0 0 {name=l1n W=16 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 2020 0 1 {name=l325 lab=LB}
C {devices/lab_pin.sym} 920 2050 0 0 {name=l326 lab=T}
C {devices/lab_pin.sym} 960 2080 0 1 {name=l327 lab=VSS}
C {devices/lab_pin.sym} 960 2050 0 1 {name=l328 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 2050 0 0 {name=lr W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2080 0 1 {name=l329 lab=LB}
C {devices/lab_pin.sym} 1140 2050 0 0 {name=l330 lab=ENI}
C {devices/lab_pin.sym} 1180 2020 0 1 {name=l331 lab=VDD}
C {devices/lab_pin.sym} 1180 2050 0 1 {name=l332 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2050 0 0 {name=l2p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2080 0 1 {name=l333 lab=END}
C {devices/lab_pin.sym} 1360 2050 0 0 {name=l334 lab=LB}
C {devices/lab_pin.sym} 1400 2020 0 1 {name=l335 lab=VDD}
C {devices/lab_pin.sym} 1400 2050 0 1 {name=l336 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2050 0 0 {name=l2n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2020 0 1 {name=l337 lab=END}
C {devices/lab_pin.sym} 1580 2050 0 0 {name=l338 lab=LB}
C {devices/lab_pin.sym} 1620 2080 0 1 {name=l339 lab=VSS}
C {devices/lab_pin.sym} 1620 2050 0 1 {name=l340 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2050 0 0 {name=er W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 2020 0 1 {name=l341 lab=END}
C {devices/lab_pin.sym} 1800 2050 0 0 {name=l342 lab=ENB}
C {devices/lab_pin.sym} 1840 2080 0 1 {name=l343 lab=VSS}
C {devices/lab_pin.sym} 1840 2050 0 1 {name=l344 lab=VSS}
T {lr and er open the reference side at once when EN falls, before HB closes the line side} 1140 2105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 2300 0 0 {name=h1p W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 2330 0 1 {name=l345 lab=H1}
C {devices/lab_pin.sym} 40 2300 0 0 {name=l346 lab=T}
C {devices/lab_pin.sym} 80 2270 0 1 {name=l347 lab=VDD}
C {devices/lab_pin.sym} 80 2300 0 1 {name=l348 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 280 2300 0 0 {name=h1n W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 2270 0 1 {name=l349 lab=H1}
C {devices/lab_pin.sym} 260 2300 0 0 {name=l350 lab=T}
C {devices/lab_pin.sym} 300 2330 0 1 {name=l351 lab=VSS}
C {devices/lab_pin.sym} 300 2300 0 1 {name=l352 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 2300 0 0 {name=h2p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2330 0 1 {name=l353 lab=SET}
C {devices/lab_pin.sym} 480 2300 0 0 {name=l354 lab=H1}
C {devices/lab_pin.sym} 520 2270 0 1 {name=l355 lab=VDD}
C {devices/lab_pin.sym} 520 2300 0 1 {name=l356 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 2300 0 0 {name=h2n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2270 0 1 {name=l357 lab=SET}
C {devices/lab_pin.sym} 700 2300 0 0 {name=l358 lab=H1}
C {devices/lab_pin.sym} 740 2330 0 1 {name=l359 lab=VSS}
C {devices/lab_pin.sym} 740 2300 0 1 {name=l360 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 940 2300 0 0 {name=h3p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 2330 0 1 {name=l361 lab=HB}
C {devices/lab_pin.sym} 920 2300 0 0 {name=l362 lab=SET}
C {devices/lab_pin.sym} 960 2270 0 1 {name=l363 lab=VDD}
C {devices/lab_pin.sym} 960 2300 0 1 {name=l364 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 2300 0 0 {name=h3n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2270 0 1 {name=l365 lab=HB}
C {devices/lab_pin.sym} 1140 2300 0 0 {name=l366 lab=SET}
C {devices/lab_pin.sym} 1180 2330 0 1 {name=l367 lab=VSS}
C {devices/lab_pin.sym} 1180 2300 0 1 {name=l368 lab=VSS}
T {power-up timer: U charges from PG through ten L 20 units in series (about 5 nA) into 20 pF and EN does not reset it, so only the first enable after power-up gets the long bypass} 0 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 2550 0 0 {name=uc0 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 2580 0 1 {name=l369 lab=U1}
C {devices/lab_pin.sym} 40 2550 0 0 {name=l370 lab=PG}
C {devices/lab_pin.sym} 80 2520 0 1 {name=l371 lab=VDD}
C {devices/lab_pin.sym} 80 2550 0 1 {name=l372 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 2550 0 0 {name=uc1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 2580 0 1 {name=l373 lab=U2}
C {devices/lab_pin.sym} 260 2550 0 0 {name=l374 lab=PG}
C {devices/lab_pin.sym} 300 2520 0 1 {name=l375 lab=U1}
C {devices/lab_pin.sym} 300 2550 0 1 {name=l376 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2550 0 0 {name=uc2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 2580 0 1 {name=l377 lab=U3}
C {devices/lab_pin.sym} 480 2550 0 0 {name=l378 lab=PG}
C {devices/lab_pin.sym} 520 2520 0 1 {name=l379 lab=U2}
C {devices/lab_pin.sym} 520 2550 0 1 {name=l380 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2550 0 0 {name=uc3 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 2580 0 1 {name=l381 lab=U4}
C {devices/lab_pin.sym} 700 2550 0 0 {name=l382 lab=PG}
C {devices/lab_pin.sym} 740 2520 0 1 {name=l383 lab=U3}
C {devices/lab_pin.sym} 740 2550 0 1 {name=l384 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 2550 0 0 {name=uc4 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 2580 0 1 {name=l385 lab=U5}
C {devices/lab_pin.sym} 920 2550 0 0 {name=l386 lab=PG}
C {devices/lab_pin.sym} 960 2520 0 1 {name=l387 lab=U4}
C {devices/lab_pin.sym} 960 2550 0 1 {name=l388 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 2550 0 0 {name=uc5 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 2580 0 1 {name=l389 lab=U6}
C {devices/lab_pin.sym} 1140 2550 0 0 {name=l390 lab=PG}
C {devices/lab_pin.sym} 1180 2520 0 1 {name=l391 lab=U5}
C {devices/lab_pin.sym} 1180 2550 0 1 {name=l392 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 2550 0 0 {name=uc6 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 2580 0 1 {name=l393 lab=U7}
C {devices/lab_pin.sym} 1360 2550 0 0 {name=l394 lab=PG}
C {devices/lab_pin.sym} 1400 2520 0 1 {name=l395 lab=U6}
C {devices/lab_pin.sym} 1400 2550 0 1 {name=l396 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2550 0 0 {name=uc7 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 2580 0 1 {name=l397 lab=U8}
C {devices/lab_pin.sym} 1580 2550 0 0 {name=l398 lab=PG}
C {devices/lab_pin.sym} 1620 2520 0 1 {name=l399 lab=U7}
C {devices/lab_pin.sym} 1620 2550 0 1 {name=l400 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 2550 0 0 {name=uc8 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 2580 0 1 {name=l401 lab=U9}
C {devices/lab_pin.sym} 1800 2550 0 0 {name=l402 lab=PG}
C {devices/lab_pin.sym} 1840 2520 0 1 {name=l403 lab=U8}
C {devices/lab_pin.sym} 1840 2550 0 1 {name=l404 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 2550 0 0 {name=uc9 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2060 2580 0 1 {name=l405 lab=U}
C {devices/lab_pin.sym} 2020 2550 0 0 {name=l406 lab=PG}
C {devices/lab_pin.sym} 2060 2520 0 1 {name=l407 lab=U9}
C {devices/lab_pin.sym} 2060 2550 0 1 {name=l408 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 60 2800 0 0 {name=cu W=120 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 2770 0 1 {name=l409 lab=VSS}
C {devices/lab_pin.sym} 40 2800 0 0 {name=l410 lab=U}
C {devices/lab_pin.sym} 80 2830 0 1 {name=l411 lab=VSS}
C {devices/lab_pin.sym} 80 2800 0 1 {name=l412 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 280 2800 0 0 {name=u1p W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 2830 0 1 {name=l413 lab=U1B}
C {devices/lab_pin.sym} 260 2800 0 0 {name=l414 lab=U}
C {devices/lab_pin.sym} 300 2770 0 1 {name=l415 lab=VDD}
C {devices/lab_pin.sym} 300 2800 0 1 {name=l416 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 2800 0 0 {name=u1n W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2770 0 1 {name=l417 lab=U1B}
C {devices/lab_pin.sym} 480 2800 0 0 {name=l418 lab=U}
C {devices/lab_pin.sym} 520 2830 0 1 {name=l419 lab=VSS}
C {devices/lab_pin.sym} 520 2800 0 1 {name=l420 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 2800 0 0 {name=u2p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2830 0 1 {name=l421 lab=P2}
C {devices/lab_pin.sym} 700 2800 0 0 {name=l422 lab=U1B}
C {devices/lab_pin.sym} 740 2770 0 1 {name=l423 lab=VDD}
C {devices/lab_pin.sym} 740 2800 0 1 {name=l424 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 940 2800 0 0 {name=u2n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 2770 0 1 {name=l425 lab=P2}
C {devices/lab_pin.sym} 920 2800 0 0 {name=l426 lab=U1B}
C {devices/lab_pin.sym} 960 2830 0 1 {name=l427 lab=VSS}
C {devices/lab_pin.sym} 960 2800 0 1 {name=l428 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 2800 0 0 {name=u3p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2830 0 1 {name=l429 lab=P2B}
C {devices/lab_pin.sym} 1140 2800 0 0 {name=l430 lab=P2}
C {devices/lab_pin.sym} 1180 2770 0 1 {name=l431 lab=VDD}
C {devices/lab_pin.sym} 1180 2800 0 1 {name=l432 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2800 0 0 {name=u3n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2770 0 1 {name=l433 lab=P2B}
C {devices/lab_pin.sym} 1360 2800 0 0 {name=l434 lab=P2}
C {devices/lab_pin.sym} 1400 2830 0 1 {name=l435 lab=VSS}
C {devices/lab_pin.sym} 1400 2800 0 1 {name=l436 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1800 0 0 {name=tcn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1770 0 1 {name=l437 lab=PCG}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l438 lab=ENI}
C {devices/lab_pin.sym} 520 1830 0 1 {name=l439 lab=PSH}
C {devices/lab_pin.sym} 520 1800 0 1 {name=l440 lab=VSS}
T {bypass gate WIN = ENI and (HB or P2B): one line-side switch a line, open whenever EN is low, so only two small diffusions touch a held line} 0 3210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 3300 0 0 {name=w1a W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 3330 0 1 {name=l441 lab=WO1}
C {devices/lab_pin.sym} 40 3300 0 0 {name=l442 lab=HB}
C {devices/lab_pin.sym} 80 3270 0 1 {name=l443 lab=VDD}
C {devices/lab_pin.sym} 80 3300 0 1 {name=l444 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 280 3300 0 0 {name=w1b W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 3330 0 1 {name=l445 lab=NWIN}
C {devices/lab_pin.sym} 260 3300 0 0 {name=l446 lab=P2B}
C {devices/lab_pin.sym} 300 3270 0 1 {name=l447 lab=WO1}
C {devices/lab_pin.sym} 300 3300 0 1 {name=l448 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 3300 0 0 {name=w1c W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 3270 0 1 {name=l449 lab=NWIN}
C {devices/lab_pin.sym} 480 3300 0 0 {name=l450 lab=HB}
C {devices/lab_pin.sym} 520 3330 0 1 {name=l451 lab=VSS}
C {devices/lab_pin.sym} 520 3300 0 1 {name=l452 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 3300 0 0 {name=w1d W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 3270 0 1 {name=l453 lab=NWIN}
C {devices/lab_pin.sym} 700 3300 0 0 {name=l454 lab=P2B}
C {devices/lab_pin.sym} 740 3330 0 1 {name=l455 lab=VSS}
C {devices/lab_pin.sym} 740 3300 0 1 {name=l456 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 940 3300 0 0 {name=w2a W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 3330 0 1 {name=l457 lab=WO2}
C {devices/lab_pin.sym} 920 3300 0 0 {name=l458 lab=NWIN}
C {devices/lab_pin.sym} 960 3270 0 1 {name=l459 lab=VDD}
C {devices/lab_pin.sym} 960 3300 0 1 {name=l460 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1160 3300 0 0 {name=w2b W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 3330 0 1 {name=l461 lab=WIN}
C {devices/lab_pin.sym} 1140 3300 0 0 {name=l462 lab=ENB}
C {devices/lab_pin.sym} 1180 3270 0 1 {name=l463 lab=WO2}
C {devices/lab_pin.sym} 1180 3300 0 1 {name=l464 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 3300 0 0 {name=w2c W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 3270 0 1 {name=l465 lab=WIN}
C {devices/lab_pin.sym} 1360 3300 0 0 {name=l466 lab=NWIN}
C {devices/lab_pin.sym} 1400 3330 0 1 {name=l467 lab=VSS}
C {devices/lab_pin.sym} 1400 3300 0 1 {name=l468 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3300 0 0 {name=w2d W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3270 0 1 {name=l469 lab=WIN}
C {devices/lab_pin.sym} 1580 3300 0 0 {name=l470 lab=ENB}
C {devices/lab_pin.sym} 1620 3330 0 1 {name=l471 lab=VSS}
C {devices/lab_pin.sym} 1620 3300 0 1 {name=l472 lab=VSS}
