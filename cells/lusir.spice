* LUSIR preamplifier
.subckt lusir VDD VSS IN OUT CAP IBIAS EN RANGE
xamp VDD VSS IN OUT OUT CAP IBIAS EN RANGE FV FV SG SG lusir_amp
.ends
