v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -1100 0 0 {name=p1 lab=S sim_pinnumber=1}
C {devices/iopin.sym} -300 -1060 0 0 {name=p2 lab=D1 sim_pinnumber=2}
C {devices/opin.sym} -300 -1020 0 0 {name=p3 lab=X sim_pinnumber=3}
C {devices/iopin.sym} -300 -980 0 0 {name=p4 lab=VDD sim_pinnumber=4}
C {devices/iopin.sym} -300 -940 0 0 {name=p5 lab=VSS sim_pinnumber=5}
C {devices/ipin.sym} -300 -900 0 0 {name=p6 lab=PS sim_pinnumber=6}
C {devices/ipin.sym} -300 -860 0 0 {name=p7 lab=PCG sim_pinnumber=7}
C {devices/ipin.sym} -300 -820 0 0 {name=p8 lab=PT sim_pinnumber=8}
C {devices/ipin.sym} -300 -780 0 0 {name=p9 lab=NS sim_pinnumber=9}
C {devices/ipin.sym} -300 -740 0 0 {name=p10 lab=ENI sim_pinnumber=10}
C {devices/ipin.sym} -300 -700 0 0 {name=p11 lab=ENB sim_pinnumber=11}
T {S source} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=ms W=60 L=6 nf=1 mult=96 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 1 {name=l_ms_D lab=A}
C {devices/lab_pin.sym} 80 0 0 0 {name=l_ms_G lab=PS}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l_ms_S lab=VDD}
C {devices/lab_pin.sym} 120 0 0 1 {name=l_ms_B lab=VDD}
T {96 units of 25 uA; the four mfs units
return to S through ml, so S carries 100;
W 60, L 6 units, large enough that the replicas match to 0.2%} 220 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 200 0 0 {name=msc W=10 L=0.5 nf=1 mult=96 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 230 0 1 {name=l_msc_D lab=SCD}
C {devices/lab_pin.sym} 80 200 0 0 {name=l_msc_G lab=PCG}
C {devices/lab_pin.sym} 120 170 0 1 {name=l_msc_S lab=A}
C {devices/lab_pin.sym} 120 200 0 1 {name=l_msc_B lab=VDD}
T {cascode, one per unit} 220 180 0 0 0.2 0.2 {}
T {cascode gate level shift} 520 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 0 0 {name=mfs W=60 L=6 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 30 0 1 {name=l_mfs_D lab=NCL}
C {devices/lab_pin.sym} 540 0 0 0 {name=l_mfs_G lab=PS}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l_mfs_S lab=VDF}
C {devices/lab_pin.sym} 580 0 0 1 {name=l_mfs_B lab=VDD}
T {four S-source units, 100 uA, so that
ml's noise stays off NCL} 680 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 200 0 0 {name=ml W=10 L=1 nf=1 mult=80 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 170 0 1 {name=l_ml_D lab=NCL}
C {devices/lab_pin.sym} 540 200 0 0 {name=l_ml_G lab=NCL}
C {devices/lab_pin.sym} 580 230 0 1 {name=l_ml_S lab=S}
C {devices/lab_pin.sym} 580 200 0 1 {name=l_ml_B lab=S}
T {NCL = S + V_GS(ml), so D1 = S - (V_GS(mc) - V_GS(ml))
and M1's V_SD holds while S carries the signal. An NMOS
like mc, so V_SD stays near 0.28 V at every corner.
Body on S in a deep n-well and weak inversion keep NCL
low enough for mfs at ss_cold} 680 180 0 0 0.2 0.2 {}
T {fold} 980 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 0 0 0 {name=mt W=40 L=8 nf=1 mult=50 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l_mt_D lab=X}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l_mt_G lab=PT}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l_mt_S lab=VDD}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l_mt_B lab=VDD}
T {top source, 50 units of 7.5 uA; W/L 5 for
its V_DSAT at ff_hot, where X is one low V_SG
below VDD; L 8 for output resistance at X and
so its reference, drained near 0.8 V, matches} 1140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 200 0 0 {name=mc W=10 L=3 nf=1 mult=144 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l_mc_D lab=X}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l_mc_G lab=NCL}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l_mc_S lab=D1}
C {devices/lab_pin.sym} 1040 200 0 1 {name=l_mc_B lab=VSS}
T {wide, so its V_GS sits near threshold and
D1 has room for the sink; L 3 keeps its
flicker low} 1140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 400 0 0 {name=mk W=120 L=6 nf=1 mult=100 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 370 0 1 {name=l_mk_D lab=KD}
C {devices/lab_pin.sym} 1000 400 0 0 {name=l_mk_G lab=NS}
C {devices/lab_pin.sym} 1040 430 0 1 {name=l_mk_S lab=KS}
C {devices/lab_pin.sym} 1040 400 0 1 {name=l_mk_B lab=VSS}
T {12.5 x the bias reference, I_S + I_TOP; its noise
reaches the input as i/gm1. W/L 20 for a V_DSAT
near 0.14 V when hot; the degeneration below cuts
the kit's channel noise at this size} 1140 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 560 2 1 {name=rk W=3 L=47 model=res_high_po spiceprefix=X mult=100}
C {devices/lab_pin.sym} 1040 530 0 1 {name=l_rk_P lab=KS}
C {devices/lab_pin.sym} 1040 590 0 1 {name=l_rk_M lab=VSS}
C {devices/lab_pin.sym} 1020 560 0 0 {name=l_rk_B lab=VSS}
T {one 5.2 kohm unit per sink unit, 52 ohm and
0.15 V in all, so the sink's noise current falls
toward 4kT/R and the NS line's by 1 + gm R.
The reference has the same unit per sink unit,
so the balance holds at every resistor corner;
141 um2 a unit, because the reference resistor's
mismatch moves NS directly} 1140 540 0 0 0.2 0.2 {}
T {off state} 1440 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 0 0 0 {name=mx W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l_mx_D lab=X}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l_mx_G lab=ENI}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l_mx_S lab=VDD}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l_mx_B lab=VDD}
T {holds the driver off
when disabled} 1600 -20 0 0 0.2 0.2 {}
T {enable switches on the drains where a current ratio must hold (sf feeds NCL from its source, sized for 2 mV); ss is lvt with its gate at VSS and its source near S while off, so the hot S source cannot leak into CAP} 100 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 760 0 0 {name=ss W=10 L=0.15 nf=1 mult=150 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 730 0 1 {name=l1 lab=SCD}
C {devices/lab_pin.sym} 100 760 0 0 {name=l2 lab=ENI}
C {devices/lab_pin.sym} 140 790 0 1 {name=l3 lab=S}
C {devices/lab_pin.sym} 140 760 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 760 0 0 {name=sk W=10 L=0.15 nf=1 mult=50 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 730 0 1 {name=l5 lab=D1}
C {devices/lab_pin.sym} 320 760 0 0 {name=l6 lab=ENI}
C {devices/lab_pin.sym} 360 790 0 1 {name=l7 lab=KD}
C {devices/lab_pin.sym} 360 760 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 760 0 0 {name=sf W=10 L=0.5 nf=1 mult=80 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 790 0 1 {name=l13 lab=VDF}
C {devices/lab_pin.sym} 540 760 0 0 {name=l14 lab=ENB}
C {devices/lab_pin.sym} 580 730 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 580 760 0 1 {name=l16 lab=VDD}
