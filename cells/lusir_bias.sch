v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed by cells/draw_bias.py, edit that script and run it again} -440 -720 0 0 0.3 0.3 {}
T {Ports} -440 -660 0 0 0.3 0.3 {}
T {Reference and mirror legs} 60 -620 0 0 0.3 0.3 {}
T {reference diode and mirror legs, 2.5 uA per unit, L 4 against flicker} 60 -580 0 0 0.2 0.2 {}
T {reference diode,
4 units of 2.5 uA} 40 100 0 0 0.2 0.2 {}
T {S reference leg; ps1 and ps2 are
one S-source unit in a low-voltage
cascode} 280 100 0 0 0.2 0.2 {}
T {cascode gate leg; psc is W 4
so the S cascode keeps
0.3 V or more} 520 100 0 0 0.2 0.2 {}
T {top reference leg; pt is one
top-source unit at 7.5 uA} 760 100 0 0 0.2 0.2 {}
T {PG line leg and its diode} 1000 100 0 0 0.2 0.2 {}
T {20 mirror units, 50 uA: the
S unit and nf's 25 uA} 1240 100 0 0 0.2 0.2 {}
T {follower, VREF - V_GS} 1760 -160 0 0 0.2 0.2 {}
T {NCL replica: NCR = VREF - V_GS(nf) + V_GS(rn1)
+ V_GS(rn2) = VREF + V_GS(ml), with one S unit
through two diodes and nf at 25 uA, each 20 units
at the density of stage 1's ml and with its body
on its source in a deep n-well} 1660 -480 0 0 0.2 0.2 {}
T {Stage-2 sink line} 2000 -620 0 0 0.3 0.3 {}
T {20 uA} 2000 -580 0 0 0.2 0.2 {}
T {Sink reference} 2360 -620 0 0 0.3 0.3 {}
T {replicas of I_S (8 units) and I_TOP (4 units) into
8 degenerated sink units, 2/25 of the sink, because
the S replica's mismatch sets most of the output
offset; its cascode gate NCR copies stage 1's NCL
from VREF, so KB sits at D1 at every corner; the
replicas take the unfiltered lines, equal to PS and
PT at DC, so NSR settles with the mirrors and only
the NS filter stands in the start-up} 2860 -560 0 0 0.2 0.2 {}
T {one degeneration unit per
sink unit, as in stage 1} 2550 220 0 0 0.2 0.2 {}
T {Held gate-line filters} 60 300 0 0 0.3 0.3 {}
T {each line keeps its charge while EN is low and until END (series switch open, closed only once
the references have settled); a long res_high_po puts the corner near 50 to 330 Hz, below the band} 60 340 0 0 0.2 0.2 {}
T {NMOS switches throughout; only the line-side switch (W 2) and, through the resistor, the series
switch (W 0.42) touch a held line, so the reference side is wide for speed; gate at VSS and both
ends above it while off, so a held line loses charge by junction leakage only} 60 750 0 0 0.2 0.2 {}
T {bypass: the reference drives each line directly from END (about 40 us after EN) until
HB falls (about 85 us), and after power-up until P2B falls (about 3 ms); see WIN below} 860 750 0 0 0.2 0.2 {}
T {the NS line has the most capacitance because the sink's gate noise reaches the input
directly. The degenerated sink's gate capacitance is bootstrapped by its source in
operation but not while D1 is low at start-up, so the NS filter takes a short resistor
and a large cns} 1660 750 0 0 0.2 0.2 {}
T {Cascode gate line} 2600 300 0 0 0.3 0.3 {}
T {PSH holds the PSC diode on 50 pF while off;
the cascode gates PCG are switched between
VDD and PSH, so the S source starts within
nanoseconds of EN; tcn alone, because a PMOS
half leaks tens of nA into PSH at 105 C} 3040 360 0 0 0.2 0.2 {}
T {Enable} 60 900 0 0 0.3 0.3 {}
T {enable inverter} 100 1280 0 0 0.2 0.2 {}
T {EN buffer} 340 1280 0 0 0.2 0.2 {}
T {Shutdown clamps} 840 900 0 0 0.3 0.3 {}
T {with EN low, the sink lines go to VSS and the source lines to VDD} 840 940 0 0 0.2 0.2 {}
T {Bypass timer} 60 1340 0 0 0.3 0.3 {}
T {T is reset while EN is low and charged by about 50 nA
from PG into 6.6 pF; LB switches near 0.5 V (END),
H1 near 0.9 V (SET, HB)} 60 1380 0 0 0.2 0.2 {}
T {lr and er open the reference side at once
when EN falls, before HB closes the line side} 1660 1420 0 0 0.2 0.2 {}
T {Power-up timer} 60 2060 0 0 0.3 0.3 {}
T {U charges from PG through ten L 20 units in series (about 5 nA) into 20 pF
and EN does not reset it, so only the first enable after power-up gets the
long bypass} 60 2100 0 0 0.2 0.2 {}
T {Bypass gate} 700 2220 0 0 0.3 0.3 {}
T {WIN = ENI and (HB or P2B): one line-side switch a line, open whenever EN is low,
so only two small diffusions touch a held line} 700 2260 0 0 0.2 0.2 {}
T {WINB and LB drive the PMOS halves of NS's bypass} 1980 2700 0 0 0.2 0.2 {}
N 120 30 120 50 {lab=VSS}
N 120 0 200 0 {lab=VSS}
N 80 0 80 70 {lab=IBIAS}
N 360 30 360 50 {lab=VSS}
N 360 0 440 0 {lab=VSS}
N 320 0 320 70 {lab=IBIAS}
N 600 30 600 50 {lab=VSS}
N 600 0 680 0 {lab=VSS}
N 560 0 560 70 {lab=IBIAS}
N 840 30 840 50 {lab=VSS}
N 840 0 920 0 {lab=VSS}
N 800 0 800 70 {lab=IBIAS}
N 1080 30 1080 50 {lab=VSS}
N 1080 0 1160 0 {lab=VSS}
N 1040 0 1040 70 {lab=IBIAS}
N 1320 30 1320 50 {lab=VSS}
N 1320 0 1400 0 {lab=VSS}
N 1280 0 1280 70 {lab=IBIAS}
N 80 70 320 70 {lab=IBIAS}
N 320 70 560 70 {lab=IBIAS}
N 560 70 800 70 {lab=IBIAS}
N 800 70 1040 70 {lab=IBIAS}
N 1040 70 1280 70 {lab=IBIAS}
N 80 0 80 -60 {lab=IBIAS}
N 80 -60 120 -60 {lab=IBIAS}
N 120 -30 120 -60 {lab=IBIAS}
N 120 -60 120 -120 {lab=IBIAS}
N 320 -180 280 -180 {lab=PSC}
N 360 -180 440 -180 {lab=VDD}
N 360 -320 440 -320 {lab=VDD}
N 360 -30 360 -90 {lab=PSR}
N 360 -90 360 -150 {lab=PSR}
N 360 -210 360 -250 {lab=PA}
N 360 -250 360 -290 {lab=PA}
N 360 -90 230 -90 {lab=PSR}
N 230 -90 230 -320 {lab=PSR}
N 230 -320 320 -320 {lab=PSR}
N 360 -90 440 -90 {lab=PSR}
N 360 -350 360 -520 {lab=VDD}
N 600 -180 680 -180 {lab=VDD}
N 600 -30 600 -90 {lab=PSC}
N 600 -90 600 -150 {lab=PSC}
N 560 -180 560 -90 {lab=PSC}
N 560 -90 600 -90 {lab=PSC}
N 600 -90 680 -90 {lab=PSC}
N 600 -210 600 -520 {lab=VDD}
N 840 -180 920 -180 {lab=VDD}
N 840 -30 840 -90 {lab=PTR}
N 840 -90 840 -150 {lab=PTR}
N 800 -180 800 -90 {lab=PTR}
N 800 -90 840 -90 {lab=PTR}
N 840 -90 920 -90 {lab=PTR}
N 840 -210 840 -520 {lab=VDD}
N 1080 -180 1160 -180 {lab=VDD}
N 1080 -30 1080 -90 {lab=PG}
N 1080 -90 1080 -150 {lab=PG}
N 1040 -180 1040 -90 {lab=PG}
N 1040 -90 1080 -90 {lab=PG}
N 1080 -90 1160 -90 {lab=PG}
N 1080 -210 1080 -520 {lab=VDD}
N 1320 -140 1400 -140 {lab=RY}
N 1320 -280 1400 -280 {lab=RM}
N 1320 -420 1400 -420 {lab=VDD}
N 1280 -420 1240 -420 {lab=PSR}
N 1320 -30 1320 -70 {lab=RY}
N 1320 -70 1320 -110 {lab=RY}
N 1320 -170 1320 -200 {lab=RM}
N 1320 -200 1320 -250 {lab=RM}
N 1280 -140 1280 -200 {lab=RM}
N 1280 -200 1320 -200 {lab=RM}
N 1320 -310 1320 -340 {lab=NCR}
N 1320 -340 1320 -390 {lab=NCR}
N 1280 -280 1280 -340 {lab=NCR}
N 1280 -340 1320 -340 {lab=NCR}
N 1320 -340 1400 -340 {lab=NCR}
N 1320 -450 1320 -520 {lab=VDD}
N 1580 -140 1540 -140 {lab=VREF}
N 1620 -140 1700 -140 {lab=RY}
N 1320 -70 1620 -70 {lab=RY}
N 1620 -70 1620 -110 {lab=RY}
N 1620 -170 1620 -520 {lab=VDD}
N 360 -520 600 -520 {lab=VDD}
N 600 -520 840 -520 {lab=VDD}
N 840 -520 1080 -520 {lab=VDD}
N 1080 -520 1320 -520 {lab=VDD}
N 1320 -520 1620 -520 {lab=VDD}
N 360 -520 320 -520 {lab=VDD}
N 2020 -180 1980 -180 {lab=PG}
N 2060 -180 2140 -180 {lab=VDD}
N 2060 0 2140 0 {lab=VSS}
N 2060 30 2060 50 {lab=VSS}
N 2060 -210 2060 -230 {lab=VDD}
N 2060 -150 2060 -90 {lab=N2}
N 2060 -90 2060 -30 {lab=N2}
N 2020 0 2020 -90 {lab=N2}
N 2020 -90 2060 -90 {lab=N2}
N 2060 -90 2140 -90 {lab=N2}
N 2380 -320 2340 -320 {lab=PSR}
N 2420 -320 2500 -320 {lab=VDD}
N 2380 -180 2340 -180 {lab=PSC}
N 2420 -180 2500 -180 {lab=VDD}
N 2660 -180 2620 -180 {lab=PTR}
N 2700 -180 2780 -180 {lab=VDD}
N 2420 -350 2420 -370 {lab=VDD}
N 2420 -370 2700 -370 {lab=VDD}
N 2700 -370 2700 -210 {lab=VDD}
N 2420 -370 2420 -400 {lab=VDD}
N 2420 -290 2420 -250 {lab=KA}
N 2420 -250 2420 -210 {lab=KA}
N 2420 -150 2420 -100 {lab=NSR}
N 2420 -100 2700 -100 {lab=NSR}
N 2700 -100 2700 -150 {lab=NSR}
N 2380 0 2340 0 {lab=NCR}
N 2420 0 2500 0 {lab=VSS}
N 2420 140 2340 140 {lab=VSS}
N 2420 -100 2420 -30 {lab=NSR}
N 2700 -100 2700 140 {lab=NSR}
N 2700 140 2460 140 {lab=NSR}
N 2420 30 2420 70 {lab=KB}
N 2420 70 2420 110 {lab=KB}
N 2420 170 2420 200 {lab=KSR}
N 2420 260 2420 280 {lab=VSS}
N 2440 230 2480 230 {lab=VSS}
N 100 420 200 420 {lab=PSR}
N 200 420 460 420 {lab=PSR}
N 160 480 120 480 {lab=END}
N 200 480 280 480 {lab=VSS}
N 200 420 200 450 {lab=PSR}
N 200 510 200 550 {lab=PSI}
N 220 580 260 580 {lab=VSS}
N 420 480 380 480 {lab=END}
N 460 480 540 480 {lab=VSS}
N 420 580 380 580 {lab=WIN}
N 460 580 540 580 {lab=VSS}
N 460 420 460 450 {lab=PSR}
N 460 510 460 550 {lab=PSB}
N 200 610 200 660 {lab=PS}
N 200 660 460 660 {lab=PS}
N 460 660 640 660 {lab=PS}
N 460 610 460 660 {lab=PS}
N 200 660 140 660 {lab=PS}
N 680 630 760 630 {lab=VDD}
N 680 660 760 660 {lab=VDD}
N 680 690 760 690 {lab=VDD}
N 760 630 760 660 {lab=VDD}
N 760 660 760 690 {lab=VDD}
N 760 630 760 610 {lab=VDD}
N 920 420 1020 420 {lab=PTR}
N 1020 420 1280 420 {lab=PTR}
N 980 480 940 480 {lab=END}
N 1020 480 1100 480 {lab=VSS}
N 1020 420 1020 450 {lab=PTR}
N 1020 510 1020 550 {lab=PTI}
N 1040 580 1080 580 {lab=VSS}
N 1240 480 1200 480 {lab=END}
N 1280 480 1360 480 {lab=VSS}
N 1240 580 1200 580 {lab=WIN}
N 1280 580 1360 580 {lab=VSS}
N 1280 420 1280 450 {lab=PTR}
N 1280 510 1280 550 {lab=PTB}
N 1020 610 1020 660 {lab=PT}
N 1020 660 1280 660 {lab=PT}
N 1280 660 1460 660 {lab=PT}
N 1280 610 1280 660 {lab=PT}
N 1020 660 960 660 {lab=PT}
N 1500 630 1580 630 {lab=VDD}
N 1500 660 1580 660 {lab=VDD}
N 1500 690 1580 690 {lab=VDD}
N 1580 630 1580 660 {lab=VDD}
N 1580 660 1580 690 {lab=VDD}
N 1580 630 1580 610 {lab=VDD}
N 1740 420 1840 420 {lab=NSR}
N 1840 420 2100 420 {lab=NSR}
N 1800 480 1760 480 {lab=END}
N 1840 480 1920 480 {lab=VSS}
N 1840 420 1840 450 {lab=NSR}
N 1840 510 1840 550 {lab=NSI}
N 1860 580 1900 580 {lab=VSS}
N 2060 480 2020 480 {lab=END}
N 2100 480 2180 480 {lab=VSS}
N 2060 580 2020 580 {lab=WIN}
N 2100 580 2180 580 {lab=VSS}
N 2100 420 2100 450 {lab=NSR}
N 2100 510 2100 550 {lab=NSB}
N 1840 610 1840 660 {lab=NS}
N 1840 660 2100 660 {lab=NS}
N 2100 660 2280 660 {lab=NS}
N 2100 610 2100 660 {lab=NS}
N 1840 660 1780 660 {lab=NS}
N 2320 630 2400 630 {lab=VSS}
N 2320 660 2400 660 {lab=VSS}
N 2320 690 2400 690 {lab=VSS}
N 2400 630 2400 660 {lab=VSS}
N 2400 660 2400 690 {lab=VSS}
N 2400 690 2400 710 {lab=VSS}
N 2160 840 2120 840 {lab=LB}
N 2200 840 2280 840 {lab=VDD}
N 2160 960 2120 960 {lab=WINB}
N 2200 960 2280 960 {lab=VDD}
N 2200 810 2200 790 {lab=NSR}
N 2200 870 2200 930 {lab=NSB}
N 2200 990 2200 1010 {lab=NS}
N 2660 480 2620 480 {lab=ENI}
N 2700 480 2780 480 {lab=VSS}
N 2700 420 2700 450 {lab=PSC}
N 2660 620 2620 620 {lab=ENI}
N 2700 620 2780 620 {lab=VSS}
N 2700 510 2700 550 {lab=PSH}
N 2700 550 2700 590 {lab=PSH}
N 2700 550 2880 550 {lab=PSH}
N 2920 520 3000 520 {lab=VDD}
N 2920 550 3000 550 {lab=VDD}
N 2920 580 3000 580 {lab=VDD}
N 3000 520 3000 550 {lab=VDD}
N 3000 550 3000 580 {lab=VDD}
N 3000 520 3000 500 {lab=VDD}
N 3060 620 3020 620 {lab=ENI}
N 3100 620 3180 620 {lab=VDD}
N 3100 590 3100 570 {lab=VDD}
N 2700 650 2700 700 {lab=PCG}
N 2700 700 3100 700 {lab=PCG}
N 3100 700 3100 650 {lab=PCG}
N 2700 700 2640 700 {lab=PCG}
N 180 1060 180 1100 {lab=ENB}
N 180 1100 180 1140 {lab=ENB}
N 180 1000 180 980 {lab=VDD}
N 180 1200 180 1220 {lab=VSS}
N 180 1030 260 1030 {lab=VDD}
N 180 1170 260 1170 {lab=VSS}
N 140 1030 120 1030 {lab=EN}
N 120 1030 120 1100 {lab=EN}
N 120 1100 120 1170 {lab=EN}
N 120 1170 140 1170 {lab=EN}
N 40 1100 120 1100 {lab=EN}
N 420 1060 420 1100 {lab=ENI}
N 420 1100 420 1140 {lab=ENI}
N 420 1000 420 980 {lab=VDD}
N 420 1200 420 1220 {lab=VSS}
N 420 1030 500 1030 {lab=VDD}
N 420 1170 500 1170 {lab=VSS}
N 380 1030 360 1030 {lab=ENB}
N 360 1030 360 1100 {lab=ENB}
N 360 1100 360 1170 {lab=ENB}
N 360 1170 380 1170 {lab=ENB}
N 180 1100 320 1100 {lab=ENB}
N 320 1100 360 1100 {lab=ENB}
N 420 1100 500 1100 {lab=ENI}
N 880 1160 840 1160 {lab=ENB}
N 920 1160 1000 1160 {lab=VSS}
N 920 1130 920 1110 {lab=IBIAS}
N 920 1190 920 1210 {lab=VSS}
N 1180 1160 1140 1160 {lab=ENB}
N 1220 1160 1300 1160 {lab=VSS}
N 1220 1130 1220 1110 {lab=N2}
N 1220 1190 1220 1210 {lab=VSS}
N 1480 1160 1440 1160 {lab=EN}
N 1520 1160 1600 1160 {lab=VDD}
N 1520 1130 1520 1110 {lab=VDD}
N 1520 1190 1520 1210 {lab=PSR}
N 1780 1160 1740 1160 {lab=EN}
N 1820 1160 1900 1160 {lab=VDD}
N 1820 1130 1820 1110 {lab=VDD}
N 1820 1190 1820 1210 {lab=PSC}
N 2080 1160 2040 1160 {lab=EN}
N 2120 1160 2200 1160 {lab=VDD}
N 2120 1130 2120 1110 {lab=VDD}
N 2120 1190 2120 1210 {lab=PTR}
N 2380 1160 2340 1160 {lab=EN}
N 2420 1160 2500 1160 {lab=VDD}
N 2420 1130 2420 1110 {lab=VDD}
N 2420 1190 2420 1210 {lab=PG}
N 140 1530 100 1530 {lab=PG}
N 180 1530 260 1530 {lab=VDD}
N 180 1500 180 1480 {lab=VDD}
N 140 1670 100 1670 {lab=ENB}
N 180 1670 260 1670 {lab=VSS}
N 180 1700 180 1720 {lab=VSS}
N 180 1560 180 1600 {lab=T}
N 180 1600 180 1640 {lab=T}
N 180 1600 320 1600 {lab=T}
N 320 1600 400 1600 {lab=T}
N 440 1570 520 1570 {lab=VSS}
N 440 1600 520 1600 {lab=VSS}
N 440 1630 520 1630 {lab=VSS}
N 520 1570 520 1600 {lab=VSS}
N 520 1600 520 1630 {lab=VSS}
N 520 1630 520 1650 {lab=VSS}
N 320 1440 320 1600 {lab=T}
N 320 1600 320 1800 {lab=T}
N 660 1400 660 1440 {lab=LB}
N 660 1440 660 1480 {lab=LB}
N 660 1340 660 1320 {lab=VDD}
N 660 1540 660 1560 {lab=VSS}
N 660 1370 740 1370 {lab=VDD}
N 660 1510 740 1510 {lab=VSS}
N 620 1370 600 1370 {lab=T}
N 600 1370 600 1440 {lab=T}
N 600 1440 600 1510 {lab=T}
N 600 1510 620 1510 {lab=T}
N 320 1440 600 1440 {lab=T}
N 880 1370 840 1370 {lab=ENI}
N 920 1370 1000 1370 {lab=VDD}
N 920 1340 920 1320 {lab=VDD}
N 660 1440 920 1440 {lab=LB}
N 920 1440 920 1400 {lab=LB}
N 1180 1400 1180 1440 {lab=END}
N 1180 1440 1180 1480 {lab=END}
N 1180 1340 1180 1320 {lab=VDD}
N 1180 1540 1180 1560 {lab=VSS}
N 1180 1370 1260 1370 {lab=VDD}
N 1180 1510 1260 1510 {lab=VSS}
N 1140 1370 1120 1370 {lab=LB}
N 1120 1370 1120 1440 {lab=LB}
N 1120 1440 1120 1510 {lab=LB}
N 1120 1510 1140 1510 {lab=LB}
N 920 1440 1080 1440 {lab=LB}
N 1080 1440 1120 1440 {lab=LB}
N 1420 1510 1380 1510 {lab=ENB}
N 1460 1510 1540 1510 {lab=VSS}
N 1460 1540 1460 1560 {lab=VSS}
N 1180 1440 1460 1440 {lab=END}
N 1460 1440 1460 1480 {lab=END}
N 1460 1440 1580 1440 {lab=END}
N 660 1760 660 1800 {lab=H1}
N 660 1800 660 1840 {lab=H1}
N 660 1700 660 1680 {lab=VDD}
N 660 1900 660 1920 {lab=VSS}
N 660 1730 740 1730 {lab=VDD}
N 660 1870 740 1870 {lab=VSS}
N 620 1730 600 1730 {lab=T}
N 600 1730 600 1800 {lab=T}
N 600 1800 600 1870 {lab=T}
N 600 1870 620 1870 {lab=T}
N 320 1800 600 1800 {lab=T}
N 900 1760 900 1800 {lab=SET}
N 900 1800 900 1840 {lab=SET}
N 900 1700 900 1680 {lab=VDD}
N 900 1900 900 1920 {lab=VSS}
N 900 1730 980 1730 {lab=VDD}
N 900 1870 980 1870 {lab=VSS}
N 860 1730 840 1730 {lab=H1}
N 840 1730 840 1800 {lab=H1}
N 840 1800 840 1870 {lab=H1}
N 840 1870 860 1870 {lab=H1}
N 660 1800 840 1800 {lab=H1}
N 1140 1760 1140 1800 {lab=HB}
N 1140 1800 1140 1840 {lab=HB}
N 1140 1700 1140 1680 {lab=VDD}
N 1140 1900 1140 1920 {lab=VSS}
N 1140 1730 1220 1730 {lab=VDD}
N 1140 1870 1220 1870 {lab=VSS}
N 1100 1730 1080 1730 {lab=SET}
N 1080 1730 1080 1800 {lab=SET}
N 1080 1800 1080 1870 {lab=SET}
N 1080 1870 1100 1870 {lab=SET}
N 900 1800 1080 1800 {lab=SET}
N 1140 1800 1260 1800 {lab=HB}
N 200 2220 320 2220 {lab=VDD}
N 200 2220 160 2220 {lab=VDD}
N 200 2220 200 2250 {lab=VDD}
N 160 2280 120 2280 {lab=PG}
N 200 2280 320 2280 {lab=VDD}
N 200 2310 200 2350 {lab=U1}
N 160 2380 120 2380 {lab=PG}
N 200 2380 320 2380 {lab=VDD}
N 200 2410 200 2450 {lab=U2}
N 160 2480 120 2480 {lab=PG}
N 200 2480 320 2480 {lab=VDD}
N 200 2510 200 2550 {lab=U3}
N 160 2580 120 2580 {lab=PG}
N 200 2580 320 2580 {lab=VDD}
N 200 2610 200 2650 {lab=U4}
N 160 2680 120 2680 {lab=PG}
N 200 2680 320 2680 {lab=VDD}
N 200 2710 200 2750 {lab=U5}
N 160 2780 120 2780 {lab=PG}
N 200 2780 320 2780 {lab=VDD}
N 200 2810 200 2850 {lab=U6}
N 160 2880 120 2880 {lab=PG}
N 200 2880 320 2880 {lab=VDD}
N 200 2910 200 2950 {lab=U7}
N 160 2980 120 2980 {lab=PG}
N 200 2980 320 2980 {lab=VDD}
N 200 3010 200 3050 {lab=U8}
N 160 3080 120 3080 {lab=PG}
N 200 3080 320 3080 {lab=VDD}
N 200 3110 200 3150 {lab=U9}
N 160 3180 120 3180 {lab=PG}
N 200 3180 320 3180 {lab=VDD}
N 120 2280 120 2380 {lab=PG}
N 120 2380 120 2480 {lab=PG}
N 120 2480 120 2580 {lab=PG}
N 120 2580 120 2680 {lab=PG}
N 120 2680 120 2780 {lab=PG}
N 120 2780 120 2880 {lab=PG}
N 120 2880 120 2980 {lab=PG}
N 120 2980 120 3080 {lab=PG}
N 120 3080 120 3180 {lab=PG}
N 120 3180 120 3220 {lab=PG}
N 320 2220 320 2280 {lab=VDD}
N 320 2280 320 2380 {lab=VDD}
N 320 2380 320 2480 {lab=VDD}
N 320 2480 320 2580 {lab=VDD}
N 320 2580 320 2680 {lab=VDD}
N 320 2680 320 2780 {lab=VDD}
N 320 2780 320 2880 {lab=VDD}
N 320 2880 320 2980 {lab=VDD}
N 320 2980 320 3080 {lab=VDD}
N 320 3080 320 3180 {lab=VDD}
N 200 3210 200 3260 {lab=U}
N 200 3260 300 3260 {lab=U}
N 300 3260 300 3400 {lab=U}
N 300 3400 380 3400 {lab=U}
N 420 3370 500 3370 {lab=VSS}
N 420 3400 500 3400 {lab=VSS}
N 420 3430 500 3430 {lab=VSS}
N 500 3370 500 3400 {lab=VSS}
N 500 3400 500 3430 {lab=VSS}
N 500 3430 500 3450 {lab=VSS}
N 780 3220 780 3260 {lab=U1B}
N 780 3260 780 3300 {lab=U1B}
N 780 3160 780 3140 {lab=VDD}
N 780 3360 780 3380 {lab=VSS}
N 780 3190 860 3190 {lab=VDD}
N 780 3330 860 3330 {lab=VSS}
N 740 3190 720 3190 {lab=U}
N 720 3190 720 3260 {lab=U}
N 720 3260 720 3330 {lab=U}
N 720 3330 740 3330 {lab=U}
N 300 3260 720 3260 {lab=U}
N 1020 3220 1020 3260 {lab=P2}
N 1020 3260 1020 3300 {lab=P2}
N 1020 3160 1020 3140 {lab=VDD}
N 1020 3360 1020 3380 {lab=VSS}
N 1020 3190 1100 3190 {lab=VDD}
N 1020 3330 1100 3330 {lab=VSS}
N 980 3190 960 3190 {lab=U1B}
N 960 3190 960 3260 {lab=U1B}
N 960 3260 960 3330 {lab=U1B}
N 960 3330 980 3330 {lab=U1B}
N 780 3260 960 3260 {lab=U1B}
N 1260 3220 1260 3260 {lab=P2B}
N 1260 3260 1260 3300 {lab=P2B}
N 1260 3160 1260 3140 {lab=VDD}
N 1260 3360 1260 3380 {lab=VSS}
N 1260 3190 1340 3190 {lab=VDD}
N 1260 3330 1340 3330 {lab=VSS}
N 1220 3190 1200 3190 {lab=P2}
N 1200 3190 1200 3260 {lab=P2}
N 1200 3260 1200 3330 {lab=P2}
N 1200 3330 1220 3330 {lab=P2}
N 1020 3260 1200 3260 {lab=P2}
N 1260 3260 1340 3260 {lab=P2B}
N 860 2330 860 2310 {lab=VDD}
N 860 2360 940 2360 {lab=VDD}
N 860 2480 940 2480 {lab=VDD}
N 860 2640 940 2640 {lab=VSS}
N 1160 2640 1240 2640 {lab=VSS}
N 860 2390 860 2450 {lab=WO1}
N 860 2510 860 2560 {lab=NWIN}
N 860 2560 860 2610 {lab=NWIN}
N 860 2560 1160 2560 {lab=NWIN}
N 1160 2560 1160 2610 {lab=NWIN}
N 860 2670 860 2690 {lab=VSS}
N 1160 2670 1160 2690 {lab=VSS}
N 820 2360 740 2360 {lab=HB}
N 740 2360 740 2640 {lab=HB}
N 740 2640 820 2640 {lab=HB}
N 820 2480 800 2480 {lab=P2B}
N 1120 2640 1080 2640 {lab=P2B}
N 740 2360 700 2360 {lab=HB}
N 1500 2330 1500 2310 {lab=VDD}
N 1500 2360 1580 2360 {lab=VDD}
N 1500 2480 1580 2480 {lab=VDD}
N 1500 2640 1580 2640 {lab=VSS}
N 1800 2640 1880 2640 {lab=VSS}
N 1500 2390 1500 2450 {lab=WO2}
N 1500 2510 1500 2560 {lab=WIN}
N 1500 2560 1500 2610 {lab=WIN}
N 1500 2560 1800 2560 {lab=WIN}
N 1800 2560 1800 2610 {lab=WIN}
N 1500 2670 1500 2690 {lab=VSS}
N 1800 2670 1800 2690 {lab=VSS}
N 1460 2360 1380 2360 {lab=NWIN}
N 1380 2360 1380 2640 {lab=NWIN}
N 1380 2640 1460 2640 {lab=NWIN}
N 1460 2480 1440 2480 {lab=ENB}
N 1760 2640 1720 2640 {lab=ENB}
N 1160 2560 1320 2560 {lab=NWIN}
N 1320 2560 1320 2360 {lab=NWIN}
N 1320 2360 1380 2360 {lab=NWIN}
N 1800 2560 2000 2560 {lab=WIN}
N 2080 2520 2080 2560 {lab=WINB}
N 2080 2560 2080 2600 {lab=WINB}
N 2080 2460 2080 2440 {lab=VDD}
N 2080 2660 2080 2680 {lab=VSS}
N 2080 2490 2160 2490 {lab=VDD}
N 2080 2630 2160 2630 {lab=VSS}
N 2040 2490 2020 2490 {lab=WIN}
N 2020 2490 2020 2560 {lab=WIN}
N 2020 2560 2020 2630 {lab=WIN}
N 2020 2630 2040 2630 {lab=WIN}
N 2000 2560 2020 2560 {lab=WIN}
N 1900 2560 1900 2500 {lab=WIN}
N 2080 2560 2160 2560 {lab=WINB}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=r0 W=8 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=l1 W=8 L=4 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 0 0 0 {name=l2 W=8 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 0 {name=l3 W=8 L=4 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 0 0 0 {name=l4 W=8 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -320 0 0 {name=ps1 W=60 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -180 0 0 {name=ps2 W=10 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -180 0 0 {name=psc W=4 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -180 0 0 {name=pg W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -180 0 0 {name=pt W=40 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 -180 0 0 {name=pn2 W=4 L=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2040 0 0 0 {name=n2 W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -320 0 0 {name=ks1 W=60 L=6 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -180 0 0 {name=ks2 W=10 L=0.5 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2680 -180 0 0 {name=kt W=40 L=8 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=kc W=10 L=3 nf=1 mult=88 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2440 140 0 1 {name=kk W=120 L=6 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2420 230 2 0 {name=rkr W=3 L=78 model=res_high_po spiceprefix=X mult=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 660 0 0 {name=cps W=600 L=20 nf=6 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 660 0 0 {name=cpt W=600 L=20 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 660 0 0 {name=cns W=600 L=20 nf=6 mult=7 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 1030 0 0 {name=ei W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 1170 0 0 {name=en W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 1160 0 0 {name=o1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1160 0 0 {name=o5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1160 0 0 {name=o6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1160 0 0 {name=o8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1160 0 0 {name=o9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1160 0 0 {name=o11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -420 0 0 {name=rfs W=60 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -280 0 0 {name=rn2 W=10 L=1 nf=1 mult=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -140 0 0 {name=rn1 W=10 L=1 nf=1 mult=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -140 0 0 {name=nf W=10 L=1 nf=1 mult=20 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=ny W=8 L=4 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 480 2 1 {name=ips W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 200 580 2 0 {name=fps W=0.35 L=2620 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 480 2 1 {name=ipt W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1020 580 2 0 {name=fpt W=0.35 L=10480 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 480 2 1 {name=ins W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1840 580 2 0 {name=fns W=0.35 L=2880 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 480 2 1 {name=bps2 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 580 2 1 {name=bps W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 480 2 1 {name=bpt2 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 580 2 1 {name=bpt W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 480 2 1 {name=bns2 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 580 2 1 {name=bns W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2680 480 2 1 {name=ipsc W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 550 0 0 {name=cpsc W=600 L=10 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3080 620 0 0 {name=ocs W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 1030 0 0 {name=ei2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1170 0 0 {name=en2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 1670 0 0 {name=tr W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 1530 0 0 {name=tc W=0.42 L=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 1600 0 0 {name=ct W=40 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 1370 0 0 {name=l1p W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 1510 0 0 {name=l1n W=16 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 1370 0 0 {name=lr W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1370 0 0 {name=l2p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1510 0 0 {name=l2n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1510 0 0 {name=er W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 1730 0 0 {name=h1p W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 1870 0 0 {name=h1n W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 1730 0 0 {name=h2p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 1870 0 0 {name=h2n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1730 0 0 {name=h3p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1870 0 0 {name=h3n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 2280 0 0 {name=uc0 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 2380 0 0 {name=uc1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 2480 0 0 {name=uc2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 2580 0 0 {name=uc3 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 2680 0 0 {name=uc4 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 2780 0 0 {name=uc5 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 2880 0 0 {name=uc6 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 2980 0 0 {name=uc7 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 3080 0 0 {name=uc8 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 3180 0 0 {name=uc9 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 3400 0 0 {name=cu W=120 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 3190 0 0 {name=u1p W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 3330 0 0 {name=u1n W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3190 0 0 {name=u2p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3330 0 0 {name=u2n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 3190 0 0 {name=u3p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 3330 0 0 {name=u3n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2680 620 2 1 {name=tcn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 2360 0 0 {name=w1a W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 2480 0 0 {name=w1b W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 2640 0 0 {name=w1c W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2640 0 0 {name=w1d W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2360 0 0 {name=w2a W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2480 0 0 {name=w2b W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2640 0 0 {name=w2c W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 2640 0 0 {name=w2d W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 840 2 1 {name=qns2 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 960 2 1 {name=qns W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2060 2490 0 0 {name=w3p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2060 2630 0 0 {name=w3n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/ipin.sym} -400 -590 0 0 {name=p1 lab=IBIAS sim_pinnumber=1}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=EN sim_pinnumber=2}
C {devices/iopin.sym} -400 -530 0 0 {name=p3 lab=VDD sim_pinnumber=3}
C {devices/iopin.sym} -400 -500 0 0 {name=p4 lab=VSS sim_pinnumber=4}
C {devices/opin.sym} -400 -470 0 0 {name=p5 lab=PS sim_pinnumber=5}
C {devices/opin.sym} -400 -440 0 0 {name=p6 lab=PSC sim_pinnumber=6}
C {devices/opin.sym} -400 -410 0 0 {name=p7 lab=PCG sim_pinnumber=7}
C {devices/opin.sym} -400 -380 0 0 {name=p8 lab=PT sim_pinnumber=8}
C {devices/opin.sym} -400 -350 0 0 {name=p9 lab=NS sim_pinnumber=9}
C {devices/opin.sym} -400 -320 0 0 {name=p10 lab=N2 sim_pinnumber=10}
C {devices/opin.sym} -400 -290 0 0 {name=p11 lab=PG sim_pinnumber=11}
C {devices/opin.sym} -400 -260 0 0 {name=p12 lab=ENB sim_pinnumber=12}
C {devices/opin.sym} -400 -230 0 0 {name=p13 lab=ENI sim_pinnumber=13}
C {devices/opin.sym} -400 -200 0 0 {name=p14 lab=END sim_pinnumber=14}
C {devices/opin.sym} -400 -170 0 0 {name=p15 lab=SET sim_pinnumber=15}
C {devices/opin.sym} -400 -140 0 0 {name=p16 lab=HB sim_pinnumber=16}
C {devices/ipin.sym} -400 -110 0 0 {name=p17 lab=VREF sim_pinnumber=17}
C {devices/lab_pin.sym} 120 50 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 50 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 50 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 50 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 50 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l17 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l18 sig_type=std_logic lab=PSC}
C {devices/lab_pin.sym} 440 -180 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 -320 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 360 -250 0 0 {name=l21 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 440 -90 0 1 {name=l22 sig_type=std_logic lab=PSR}
C {devices/lab_pin.sym} 680 -180 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -90 0 1 {name=l24 sig_type=std_logic lab=PSC}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l26 sig_type=std_logic lab=PTR}
C {devices/lab_pin.sym} 1160 -180 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1160 -90 0 1 {name=l28 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1400 -140 0 1 {name=l29 sig_type=std_logic lab=RY}
C {devices/lab_pin.sym} 1400 -280 0 1 {name=l30 sig_type=std_logic lab=RM}
C {devices/lab_pin.sym} 1400 -420 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 -420 0 0 {name=l32 sig_type=std_logic lab=PSR}
C {devices/lab_wire.sym} 1320 -220 0 0 {name=l33 sig_type=std_logic lab=RM}
C {devices/lab_pin.sym} 1400 -340 0 1 {name=l34 sig_type=std_logic lab=NCR}
C {devices/lab_pin.sym} 1540 -140 0 0 {name=l35 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1700 -140 0 1 {name=l36 sig_type=std_logic lab=RY}
C {devices/lab_wire.sym} 1380 -70 0 0 {name=l37 sig_type=std_logic lab=RY}
C {devices/lab_pin.sym} 320 -520 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 -180 0 0 {name=l39 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2140 -180 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 0 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 50 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 -230 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 -90 0 1 {name=l44 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2340 -320 0 0 {name=l45 sig_type=std_logic lab=PSR}
C {devices/lab_pin.sym} 2500 -320 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2340 -180 0 0 {name=l47 sig_type=std_logic lab=PSC}
C {devices/lab_pin.sym} 2500 -180 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 -180 0 0 {name=l49 sig_type=std_logic lab=PTR}
C {devices/lab_pin.sym} 2780 -180 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 2420 -250 0 0 {name=l52 sig_type=std_logic lab=KA}
C {devices/lab_pin.sym} 2340 0 0 0 {name=l53 sig_type=std_logic lab=NCR}
C {devices/lab_pin.sym} 2500 0 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2340 140 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2700 20 0 0 {name=l56 sig_type=std_logic lab=NSR}
C {devices/lab_wire.sym} 2420 70 0 0 {name=l57 sig_type=std_logic lab=KB}
C {devices/lab_wire.sym} 2420 185 0 0 {name=l58 sig_type=std_logic lab=KSR}
C {devices/lab_pin.sym} 2420 280 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 230 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 420 0 0 {name=l61 sig_type=std_logic lab=PSR}
C {devices/lab_pin.sym} 120 480 0 0 {name=l62 sig_type=std_logic lab=END}
C {devices/lab_pin.sym} 280 480 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 200 530 0 0 {name=l64 sig_type=std_logic lab=PSI}
C {devices/lab_pin.sym} 260 580 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 480 0 0 {name=l66 sig_type=std_logic lab=END}
C {devices/lab_pin.sym} 540 480 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 580 0 0 {name=l68 sig_type=std_logic lab=WIN}
C {devices/lab_pin.sym} 540 580 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 460 530 0 0 {name=l70 sig_type=std_logic lab=PSB}
C {devices/lab_pin.sym} 140 660 0 0 {name=l71 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 760 610 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 420 0 0 {name=l73 sig_type=std_logic lab=PTR}
C {devices/lab_pin.sym} 940 480 0 0 {name=l74 sig_type=std_logic lab=END}
C {devices/lab_pin.sym} 1100 480 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1020 530 0 0 {name=l76 sig_type=std_logic lab=PTI}
C {devices/lab_pin.sym} 1080 580 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 480 0 0 {name=l78 sig_type=std_logic lab=END}
C {devices/lab_pin.sym} 1360 480 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 580 0 0 {name=l80 sig_type=std_logic lab=WIN}
C {devices/lab_pin.sym} 1360 580 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1280 530 0 0 {name=l82 sig_type=std_logic lab=PTB}
C {devices/lab_pin.sym} 960 660 0 0 {name=l83 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 1580 610 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1740 420 0 0 {name=l85 sig_type=std_logic lab=NSR}
C {devices/lab_pin.sym} 1760 480 0 0 {name=l86 sig_type=std_logic lab=END}
C {devices/lab_pin.sym} 1920 480 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1840 530 0 0 {name=l88 sig_type=std_logic lab=NSI}
C {devices/lab_pin.sym} 1900 580 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l90 sig_type=std_logic lab=END}
C {devices/lab_pin.sym} 2180 480 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 580 0 0 {name=l92 sig_type=std_logic lab=WIN}
C {devices/lab_pin.sym} 2180 580 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2100 530 0 0 {name=l94 sig_type=std_logic lab=NSB}
C {devices/lab_pin.sym} 1780 660 0 0 {name=l95 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 2400 710 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 840 0 0 {name=l97 sig_type=std_logic lab=LB}
C {devices/lab_pin.sym} 2280 840 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 960 0 0 {name=l99 sig_type=std_logic lab=WINB}
C {devices/lab_pin.sym} 2280 960 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2200 790 0 1 {name=l101 sig_type=std_logic lab=NSR}
C {devices/lab_wire.sym} 2200 900 0 0 {name=l102 sig_type=std_logic lab=NSB}
C {devices/lab_pin.sym} 2200 1010 0 1 {name=l103 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 2700 420 0 1 {name=l104 sig_type=std_logic lab=PSC}
C {devices/lab_pin.sym} 2620 480 0 0 {name=l105 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 2780 480 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 620 0 0 {name=l107 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 2780 620 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2800 550 0 0 {name=l109 sig_type=std_logic lab=PSH}
C {devices/lab_pin.sym} 3000 500 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 620 0 0 {name=l111 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 3180 620 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3100 570 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2640 700 0 0 {name=l114 sig_type=std_logic lab=PCG}
C {devices/lab_pin.sym} 40 1100 0 0 {name=l115 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 180 980 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 1220 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 1030 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 1170 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 980 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1220 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1030 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 1170 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 320 1100 0 0 {name=l124 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 500 1100 0 1 {name=l125 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 840 1160 0 0 {name=l126 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1000 1160 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1110 0 1 {name=l128 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 920 1210 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 1160 0 0 {name=l130 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1300 1160 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1110 0 1 {name=l132 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1220 1210 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 1160 0 0 {name=l134 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1600 1160 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 1110 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 1210 0 1 {name=l137 sig_type=std_logic lab=PSR}
C {devices/lab_pin.sym} 1740 1160 0 0 {name=l138 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1900 1160 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 1110 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 1210 0 1 {name=l141 sig_type=std_logic lab=PSC}
C {devices/lab_pin.sym} 2040 1160 0 0 {name=l142 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2200 1160 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 1110 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 1210 0 1 {name=l145 sig_type=std_logic lab=PTR}
C {devices/lab_pin.sym} 2340 1160 0 0 {name=l146 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2500 1160 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 1110 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 1210 0 1 {name=l149 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 100 1530 0 0 {name=l150 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 260 1530 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 1480 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 1670 0 0 {name=l153 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 260 1670 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1720 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 1650 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 260 1600 0 0 {name=l157 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 660 1320 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 1560 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 1370 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1510 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 1370 0 0 {name=l162 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 1000 1370 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1320 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1320 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1560 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 1370 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 1510 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1080 1440 0 0 {name=l169 sig_type=std_logic lab=LB}
C {devices/lab_pin.sym} 1380 1510 0 0 {name=l170 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1540 1510 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 1560 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 1440 0 1 {name=l173 sig_type=std_logic lab=END}
C {devices/lab_pin.sym} 660 1680 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 1920 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 1730 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1870 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 1680 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 1920 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 1730 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 1870 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 720 1800 0 0 {name=l182 sig_type=std_logic lab=H1}
C {devices/lab_pin.sym} 1140 1680 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 1920 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1730 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1870 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 960 1800 0 0 {name=l187 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 1260 1800 0 1 {name=l188 sig_type=std_logic lab=HB}
C {devices/lab_pin.sym} 160 2220 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 200 2330 0 0 {name=l190 sig_type=std_logic lab=U1}
C {devices/lab_wire.sym} 200 2430 0 0 {name=l191 sig_type=std_logic lab=U2}
C {devices/lab_wire.sym} 200 2530 0 0 {name=l192 sig_type=std_logic lab=U3}
C {devices/lab_wire.sym} 200 2630 0 0 {name=l193 sig_type=std_logic lab=U4}
C {devices/lab_wire.sym} 200 2730 0 0 {name=l194 sig_type=std_logic lab=U5}
C {devices/lab_wire.sym} 200 2830 0 0 {name=l195 sig_type=std_logic lab=U6}
C {devices/lab_wire.sym} 200 2930 0 0 {name=l196 sig_type=std_logic lab=U7}
C {devices/lab_wire.sym} 200 3030 0 0 {name=l197 sig_type=std_logic lab=U8}
C {devices/lab_wire.sym} 200 3130 0 0 {name=l198 sig_type=std_logic lab=U9}
C {devices/lab_pin.sym} 120 3220 0 0 {name=l199 sig_type=std_logic lab=PG}
C {devices/lab_wire.sym} 200 3235 0 0 {name=l200 sig_type=std_logic lab=U}
C {devices/lab_pin.sym} 500 3450 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 3140 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 3380 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 3190 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 3330 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 3140 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 3380 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 3190 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 3330 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 840 3260 0 0 {name=l210 sig_type=std_logic lab=U1B}
C {devices/lab_pin.sym} 1260 3140 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 3380 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 3190 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 3330 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1080 3260 0 0 {name=l215 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1340 3260 0 1 {name=l216 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 860 2310 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 2360 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 2480 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 2640 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 2640 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 860 2420 0 0 {name=l222 sig_type=std_logic lab=WO1}
C {devices/lab_pin.sym} 860 2690 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 2690 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 2480 0 0 {name=l225 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 1080 2640 0 0 {name=l226 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 700 2360 0 0 {name=l227 sig_type=std_logic lab=HB}
C {devices/lab_pin.sym} 1500 2310 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 2360 0 1 {name=l229 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 2480 0 1 {name=l230 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 2640 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 2640 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1500 2420 0 0 {name=l233 sig_type=std_logic lab=WO2}
C {devices/lab_pin.sym} 1500 2690 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 2690 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 2480 0 0 {name=l236 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1720 2640 0 0 {name=l237 sig_type=std_logic lab=ENB}
C {devices/lab_wire.sym} 1240 2560 0 0 {name=l238 sig_type=std_logic lab=NWIN}
C {devices/lab_pin.sym} 2080 2440 0 1 {name=l239 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 2680 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2160 2490 0 1 {name=l241 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2160 2630 0 1 {name=l242 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 2500 0 1 {name=l243 sig_type=std_logic lab=WIN}
C {devices/lab_pin.sym} 2160 2560 0 1 {name=l244 sig_type=std_logic lab=WINB}
