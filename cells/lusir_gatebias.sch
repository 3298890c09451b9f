v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -1100 0 0 {name=p1 lab=IN sim_pinnumber=1}
C {devices/iopin.sym} -300 -1060 0 0 {name=p2 lab=VDD sim_pinnumber=2}
C {devices/iopin.sym} -300 -1020 0 0 {name=p3 lab=VSS sim_pinnumber=3}
C {devices/ipin.sym} -300 -980 0 0 {name=p4 lab=PS sim_pinnumber=4}
C {devices/ipin.sym} -300 -940 0 0 {name=p5 lab=PSC sim_pinnumber=5}
C {devices/ipin.sym} -300 -900 0 0 {name=p6 lab=PG sim_pinnumber=6}
C {devices/ipin.sym} -300 -860 0 0 {name=p7 lab=N2 sim_pinnumber=7}
C {devices/ipin.sym} -300 -820 0 0 {name=p8 lab=ENB sim_pinnumber=8}
C {devices/ipin.sym} -300 -780 0 0 {name=p9 lab=END sim_pinnumber=9}
C {devices/ipin.sym} -300 -740 0 0 {name=p10 lab=SET sim_pinnumber=10}
C {devices/ipin.sym} -300 -700 0 0 {name=p11 lab=HB sim_pinnumber=11}
C {devices/opin.sym} -300 -660 0 0 {name=p12 lab=FVO sim_pinnumber=12}
C {devices/ipin.sym} -300 -620 0 0 {name=p13 lab=FVI sim_pinnumber=13}
C {devices/opin.sym} -300 -580 0 0 {name=p14 lab=VREF sim_pinnumber=14}
C {devices/opin.sym} -300 -540 0 0 {name=p15 lab=SGO sim_pinnumber=15}
C {devices/ipin.sym} -300 -500 0 0 {name=p16 lab=SGI sim_pinnumber=16}
T {mid-rail reference} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=st W=20 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 1 {name=l_st_D lab=RT}
C {devices/lab_pin.sym} 80 0 0 0 {name=l_st_G lab=PG}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l_st_S lab=VDD}
C {devices/lab_pin.sym} 120 0 0 1 {name=l_st_B lab=VDD}
T {switched off with
the bias lines} 220 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 200 2 0 {name=rt W=1 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 170 0 1 {name=l_rt_M lab=RT}
C {devices/lab_pin.sym} 120 230 0 1 {name=l_rt_P lab=VREFD}
C {devices/lab_pin.sym} 140 200 0 1 {name=l_rt_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 360 2 0 {name=rb W=1 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 330 0 1 {name=l_rb_M lab=VREFD}
C {devices/lab_pin.sym} 120 390 0 1 {name=l_rb_P lab=RBT}
C {devices/lab_pin.sym} 140 360 0 1 {name=l_rb_B lab=VSS}
T {mid-rail divider} 220 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 560 0 0 {name=sb W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 530 0 1 {name=l_sb_D lab=RBT}
C {devices/lab_pin.sym} 80 560 0 0 {name=l_sb_G lab=N2}
C {devices/lab_pin.sym} 120 590 0 1 {name=l_sb_S lab=VSS}
C {devices/lab_pin.sym} 120 560 0 1 {name=l_sb_B lab=VSS}
T {switched off with
the bias lines} 220 540 0 0 0.2 0.2 {}
T {replica of M1} 520 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 0 0 {name=ra W=60 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 30 0 1 {name=l_ra_D lab=RA}
C {devices/lab_pin.sym} 540 0 0 0 {name=l_ra_G lab=PS}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l_ra_S lab=VDD}
C {devices/lab_pin.sym} 580 0 0 1 {name=l_ra_B lab=VDD}
T {one S-source unit} 680 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 200 0 0 {name=rc W=10 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 230 0 1 {name=l_rc_D lab=FVO}
C {devices/lab_pin.sym} 540 200 0 0 {name=l_rc_G lab=PSC}
C {devices/lab_pin.sym} 580 170 0 1 {name=l_rc_S lab=RA}
C {devices/lab_pin.sym} 580 200 0 1 {name=l_rc_B lab=VDD}
T {its cascode} 680 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 400 0 0 {name=r1 W=160 L=0.5 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 430 0 1 {name=l_r1_D lab=RD}
C {devices/lab_pin.sym} 540 400 0 0 {name=l_r1_G lab=GB}
C {devices/lab_pin.sym} 580 370 0 1 {name=l_r1_S lab=FVO}
C {devices/lab_pin.sym} 580 400 0 1 {name=l_r1_B lab=FVO}
T {10 of M1's 16 um fingers,
at M1's current density} 680 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 600 0 0 {name=rd W=10 L=1 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 570 0 1 {name=l_rd_D lab=RD}
C {devices/lab_pin.sym} 540 600 0 0 {name=l_rd_G lab=RD}
C {devices/lab_pin.sym} 580 630 0 1 {name=l_rd_S lab=VSS}
C {devices/lab_pin.sym} 580 600 0 1 {name=l_rd_B lab=VSS}
T {drain near D1, so the
replica's V_SD matches M1's} 680 580 0 0 0.2 0.2 {}
T {error amplifier} 980 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=t W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l_t_D lab=TAIL}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l_t_G lab=N2}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l_t_S lab=VSS}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l_t_B lab=VSS}
T {20 uA tail, one N2 unit} 1140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 200 0 0 {name=i1 W=40 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l_i1_D lab=DA}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l_i1_G lab=VREF}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l_i1_S lab=TAIL}
C {devices/lab_pin.sym} 1040 200 0 1 {name=l_i1_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 200 0 0 {name=i2 W=40 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l_i2_D lab=E}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l_i2_G lab=FVI}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l_i2_S lab=TAIL}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l_i2_B lab=VSS}
T {NMOS pair, so E can rise
near VDD when GB must be high} 1140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 400 0 0 {name=l1 W=20 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 430 0 1 {name=l_l1_D lab=DA}
C {devices/lab_pin.sym} 1000 400 0 0 {name=l_l1_G lab=DA}
C {devices/lab_pin.sym} 1040 370 0 1 {name=l_l1_S lab=VDD}
C {devices/lab_pin.sym} 1040 400 0 1 {name=l_l1_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 400 0 0 {name=l2 W=20 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l_l2_D lab=E}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l_l2_G lab=DA}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l_l2_S lab=VDD}
C {devices/lab_pin.sym} 1460 400 0 1 {name=l_l2_B lab=VDD}
T {mirror load} 1140 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 600 0 0 {name=ce model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 570 0 1 {name=l_ce_c0 lab=E}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l_ce_c1 lab=VSS}
T {pole at E, 1.6 pF for the
NMOS pair's higher g_m} 1560 580 0 0 0.2 0.2 {}
T {flipped voltage follower} 1860 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 0 0 0 {name=ib W=4 L=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l_ib_D lab=F}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l_ib_G lab=PG}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l_ib_S lab=VDD}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l_ib_B lab=VDD}
T {follower bias, 40 uA, less 7.5 uA for the level shift:
GB must source GB/R_B (up to 23 uA at ff, 1.98 V, 105 C)
while the coupling capacitor charges} 2020 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 200 0 0 {name=fa W=40 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l_fa_D lab=F}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l_fa_G lab=E}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l_fa_S lab=GB}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l_fa_B lab=VSS}
T {keeps GB low-impedance; wide,
so E stays 0.3 V below VDD at ff_hot} 2020 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=fb W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 1 {name=l_fb_D lab=GB}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l_fb_G lab=SGI}
C {devices/lab_pin.sym} 1920 430 0 1 {name=l_fb_S lab=VSS}
C {devices/lab_pin.sym} 1920 400 0 1 {name=l_fb_B lab=VSS}
T {GB sinks through here; its gate sits one
level shift below F, so F - GB keeps the
follower saturated with GB at 0.83 V} 2020 380 0 0 0.2 0.2 {}
T {off state} 2320 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 0 0 0 {name=oe W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -30 0 1 {name=l_oe_D lab=E}
C {devices/lab_pin.sym} 2340 0 0 0 {name=l_oe_G lab=ENB}
C {devices/lab_pin.sym} 2380 30 0 1 {name=l_oe_S lab=VSS}
C {devices/lab_pin.sym} 2380 0 0 1 {name=l_oe_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2360 200 0 0 {name=of W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 170 0 1 {name=l_of_D lab=F}
C {devices/lab_pin.sym} 2340 200 0 0 {name=l_of_G lab=ENB}
C {devices/lab_pin.sym} 2380 230 0 1 {name=l_of_S lab=VSS}
C {devices/lab_pin.sym} 2380 200 0 1 {name=l_of_B lab=VSS}
T {hold E and F low
when disabled} 2480 80 0 0 0.2 0.2 {}
T {gate feed} 2320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2380 400 2 0 {name=rg W=1 L=126 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2380 370 0 1 {name=l_rg_M lab=GBS}
C {devices/lab_pin.sym} 2380 430 0 1 {name=l_rg_P lab=IN}
C {devices/lab_pin.sym} 2400 400 0 1 {name=l_rg_B lab=VSS}
T {R_B, about 40 kohm, so the follower can source
GB/R_B while the coupling capacitor charges} 2480 380 0 0 0.2 0.2 {}
T {level shift to the shunt's gate} 2860 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2920 0 2 0 {name=rl W=1 L=105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l_rl_M lab=F}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l_rl_P lab=SGO}
C {devices/lab_pin.sym} 2940 0 0 1 {name=l_rl_B lab=VSS}
T {0.27 V at 7.5 uA: F clears GB by the shift
where the shunt's V_GS is low and GB high} 3020 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 200 0 0 {name=cl model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2920 170 0 1 {name=l_cl_c0 lab=F}
C {devices/lab_pin.sym} 2920 230 0 1 {name=l_cl_c1 lab=SGO}
T {bypass, about ten times the shunt's gate,
so the shift adds no pole to the inner loop} 3020 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 400 0 0 {name=ls W=5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 370 0 1 {name=l_ls_D lab=SGO}
C {devices/lab_pin.sym} 2880 400 0 0 {name=l_ls_G lab=N2}
C {devices/lab_pin.sym} 2920 430 0 1 {name=l_ls_S lab=VSS}
C {devices/lab_pin.sym} 2920 400 0 1 {name=l_ls_B lab=VSS}
T {7.5 uA, an N2 unit four times longer} 3020 380 0 0 0.2 0.2 {}
T {inner-loop compensation, 0.25 pF: puts the
follower-shunt crossover well below GB's pole} 3020 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 600 0 0 {name=cf model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2920 570 0 1 {name=l_cf_c0 lab=F}
C {devices/lab_pin.sym} 2920 630 0 1 {name=l_cf_c1 lab=VSS}
T {VREF filter, 7.3 Mohm and 20 pF, corner near 1 kHz, because VREF reaches IN through GB and R_B at the full gain; bypassed at start-up like the bias lines; the R_B switch closes at SET, so GB has settled before it reaches IN} 100 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 800 2 1 {name=fv W=0.35 L=8000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 770 0 1 {name=l3 lab=VREFD}
C {devices/lab_pin.sym} 120 830 0 1 {name=l4 lab=VREF}
C {devices/lab_pin.sym} 100 800 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 800 0 0 {name=cv W=240 L=10 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 770 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 320 800 0 0 {name=l7 lab=VREF}
C {devices/lab_pin.sym} 360 830 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 360 800 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 800 0 0 {name=bv2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 770 0 1 {name=l10 lab=VB}
C {devices/lab_pin.sym} 540 800 0 0 {name=l11 lab=END}
C {devices/lab_pin.sym} 580 830 0 1 {name=l12 lab=VREFD}
C {devices/lab_pin.sym} 580 800 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=bv W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 1 {name=l14 lab=VREF}
C {devices/lab_pin.sym} 760 800 0 0 {name=l15 lab=HB}
C {devices/lab_pin.sym} 800 830 0 1 {name=l16 lab=VB}
C {devices/lab_pin.sym} 800 800 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=sbn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l18 lab=GBS}
C {devices/lab_pin.sym} 980 800 0 0 {name=l19 lab=SET}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l20 lab=GB}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1220 800 0 0 {name=sbp W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 830 0 1 {name=l22 lab=GBS}
C {devices/lab_pin.sym} 1200 800 0 0 {name=l23 lab=HB}
C {devices/lab_pin.sym} 1240 770 0 1 {name=l24 lab=GB}
C {devices/lab_pin.sym} 1240 800 0 1 {name=l25 lab=VDD}
