* LUSIR preamplifier
.subckt lusir VDD VSS IN OUT CAP IBIAS EN RANGE
xamp VDD VSS IN OUT OUT CAP IBIAS EN RANGE FV FV lusir_amp
.ends
