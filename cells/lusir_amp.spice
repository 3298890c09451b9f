* LUSIR amplifier with its three loops open at port pairs
.subckt lusir_amp VDD VSS IN OUT FB CAP IBIAS EN RANGE FVO FVI SGO SGI

xbias IBIAS EN VDD VSS PS PSC PCG PT NS N2 PG ENB ENI END SET HB VREF lusir_bias
xgatebias IN VDD VSS PS PSC PG N2 ENB END SET HB FVO FVI VREF SGO SGI lusir_gatebias
xcore IN S D1 FB CAP RANGE VDD VSS lusir_core
xstage1 S D1 X VDD VSS PS PCG PT NS ENI ENB lusir_stage1
xstage2 X OUT VDD VSS N2 ENB END lusir_stage2

* estimated wire loads, 0.2 fF/um of metal 2 to 3 over field; the core's
* own nets come from its extracted layout
cwx X VSS 60f
cwo OUT VSS 100f
cwps PS VSS 80f
cwpc PCG VSS 80f
cwpt PT VSS 60f
cwns NS VSS 80f
cwn2 N2 VSS 40f
cwpg PG VSS 60f
cwvref VREF VSS 40f
.ends
