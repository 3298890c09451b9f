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
C {devices/opin.sym} -300 -860 0 0 {name=p7 lab=PT sim_pinnumber=7}
C {devices/opin.sym} -300 -820 0 0 {name=p8 lab=NS sim_pinnumber=8}
C {devices/opin.sym} -300 -780 0 0 {name=p9 lab=N2 sim_pinnumber=9}
C {devices/opin.sym} -300 -740 0 0 {name=p10 lab=PG sim_pinnumber=10}
C {devices/opin.sym} -300 -700 0 0 {name=p11 lab=ENB sim_pinnumber=11}
C {devices/ipin.sym} -300 -660 0 0 {name=p12 lab=VREF sim_pinnumber=12}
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
C {sky130_fd_pr/res_high_po.sym} 60 250 2 1 {name=fps W=0.35 L=262 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 60 220 0 1 {name=l80 lab=PSR}
C {devices/lab_pin.sym} 60 280 0 1 {name=l81 lab=PS}
C {devices/lab_pin.sym} 40 250 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 250 0 0 {name=cps W=600 L=20 nf=6 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 280 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 300 220 0 1 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 300 250 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 260 250 0 0 {name=l86 lab=PS}
C {sky130_fd_pr/res_high_po.sym} 500 250 2 1 {name=fpt W=0.35 L=262 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 220 0 1 {name=l87 lab=PTR}
C {devices/lab_pin.sym} 500 280 0 1 {name=l88 lab=PT}
C {devices/lab_pin.sym} 480 250 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 250 0 0 {name=cpt W=600 L=20 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 280 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 740 220 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 740 250 0 1 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 700 250 0 0 {name=l93 lab=PT}
C {sky130_fd_pr/res_high_po.sym} 940 250 2 1 {name=fns W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 220 0 1 {name=l94 lab=NSR}
C {devices/lab_pin.sym} 940 280 0 1 {name=l95 lab=NS}
C {devices/lab_pin.sym} 920 250 0 0 {name=l96 lab=VSS}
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
C {sky130_fd_pr/nfet_01v8.sym} 280 850 0 0 {name=o2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 820 0 1 {name=l113 lab=NSR}
C {devices/lab_pin.sym} 300 880 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 300 850 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 260 850 0 0 {name=l116 lab=ENB}
T {NS clamp wide, so the sink stops
within the S source's own turn-off
and CAP keeps its charge} 580 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 850 0 0 {name=o3 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 820 0 1 {name=l117 lab=NS}
C {devices/lab_pin.sym} 520 880 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 520 850 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 480 850 0 0 {name=l120 lab=ENB}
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
C {sky130_fd_pr/pfet_01v8.sym} 280 1000 0 0 {name=o7 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 1030 0 1 {name=l133 lab=PS}
C {devices/lab_pin.sym} 300 970 0 1 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 300 1000 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 260 1000 0 0 {name=l136 lab=EN}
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
C {sky130_fd_pr/pfet_01v8.sym} 940 1000 0 0 {name=o10 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1030 0 1 {name=l145 lab=PT}
C {devices/lab_pin.sym} 960 970 0 1 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 960 1000 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l148 lab=EN}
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
