* LUSIR bench fixture

* metal of the drawn core, from its layout script
.include $ROOT/benches/core_metal.spice

* 50 ohm source, coupling capacitor, gate resistance of M1. The source has no
* instance temperature, because ngspice offsets that by TNOM in .noise; the
* noise bench moves its share to 290 K itself.
rsource SRC SRCR 50
ccouple SRCR PIN 1u
rgate PIN GATE {rg}

* M1's source metal carries its channel current but no feedback current, so
* its noise reaches the input as a gate resistor's does. It is carried here,
* because in the ground leg it would also move the gain.
rsmetal GATE IN {rsmetal}

* gate resistance from the drawn fingers: 992 fingers of 16 um at L 0.5,
* poly contacted at both ends with one contact each, 0.235 um of poly from
* the channel to each contact, and the metal from IN to every contact
.param fingers=992 finger_w=16 finger_l=0.5 finger_end=0.235
.param rg={(sw_rp1*finger_w/(12*finger_l) + (sw_rp1*finger_end/finger_l + sw_rcp1)/2)/fingers + rgmetal}

* CAP return: drawn metal in series with R_G, bond, capacitor ESR, 10 uF
rcapmetal CAP CAPB {rcapmetal}
rbond CAPB CAPE 0.075
resr CAPE CAPC 0.02
cext CAPC 0 10u

* reference current
ibias 0 IBIAS 10u
rbiaspar IBIAS 0 10meg

* pins, each through 1 kohm from ENS and RANGES
ren ENS EN 1k
vrange RANGES 0 {range*vdd}
rrange RANGES RANGE 1k

* load
cload OUT 0 5p
