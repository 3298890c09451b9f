Design notes
============

Each entry is a failure met while designing LUSIR, with its cause and fix.
Figures come from ``signoff sim signoff/lusir.toml BENCH --corner CORNER`` on
the schematic netlists unless another run is named. The sizes in the
schematics carry their reasons beside the devices, and these notes give the
history behind them.

Standard-Vt PMOS current sources
--------------------------------

The first S source used ``pfet_01v8`` at 2.5 mA. Its V_SG came out at 1.44 V
for W = 400 um and L = 1 um at tt, because the kit's standard PMOS has a
threshold near 1 V, so there was no room for a cascode below VDD. Every PMOS
current source, replica and diode in the signal path is ``pfet_01v8_lvt`` now.

Mirror ratios across model bins
-------------------------------

ngspice picks the model bin from the total width of an instance, not from the
finger width. A 2.5 mA sink of W = 300 um and a 100 uA reference of W = 3 um
fell into different bins, and the fold was 6% out of balance, which pushed OUT
to the rail through R_F. Every mirror is now built from one unit device per
line, with identical fingers, and ratioed by the count of units.

Open-loop gain too low
----------------------

With L = 1 um for the top source and L = 0.5 um for the stage-2 driver, the
impedance at X was 20 kohm and the driver's output resistance 1.8 kohm. The
loop gain at 1 kHz was 29 dB in the 60 dB range and gain60 came out at
58.6 dB. The top source went to L = 4 um on its own line (PT), the fold
cascode and the stage-2 devices were lengthened, and C_C fell from 4 pF to
3 pF, since the phase margin stood near 85 degrees.

M1's intrinsic gain sets a gain error
-------------------------------------

Even with 21 dB of loop gain at 100 kHz, both ranges stayed 0.45 dB below the
string's ratio. The source of M1 carries the full signal while its drain is
held by the fold cascode, so V_SD changes with the signal, and the loop has
to supply V_SG = (g_ds/g_m) V_S to cancel it. At L = 0.5 um, g_m/g_ds of M1
is only 18 (42 mS against 2.3 mS). An ideal follower on the cascode gate
brought gain60 to within 0.02 dB of the ratio, which confirmed the cause. The
fix is a low-Vt PMOS follower from S to the fold cascode's gate (NCL), so D1
follows S and M1's V_SD holds. L = 1 um for M1 would have given g_m/g_ds = 54,
but at twice the gate capacitance and a lower GB at ss_cold.

The remaining error (loop gain and M1's residual g_ds) is about 0.3 dB in the
60 dB range. R_G has 33 units in parallel where the string ratio alone needs
32, which centres gain60 at 59.99 dB and gain46 at 46.18 dB at tt (whole
``signoff run``, final circuit). For a while R_F had 33 units to lift gain60 at
ss_cold, until the headroom fixes below restored the loop gain there and
gain60 at tt had risen to 60.26 dB, so R_F went back to 32.

A floating enable line gave a false operating point
---------------------------------------------------

Before the enable inverter was in the bias block, ENB floated, the operating
point failed to converge, and ngspice went on from a gmin-stepping state with
S at 12 mV and X at VDD. The bias block now makes ENB itself, and every line
has its clamp.

Gate-bias amplifier out of its range
------------------------------------

The FVF's follower was a standard NMOS with 0.8 V of V_GS, which put E at
1.32 V and pushed the error amplifier's input device into triode. The loop
gain was 15 dB and the replica source sat 17 mV below VREF. A low-Vt follower
brought E to 1.07 V and the loop gain to 30 dB. The replica's drain now sits
on a low-Vt diode near D1, so the replica and M1 see similar V_SD.

Noise figure of 23 dB
---------------------

The first complete circuit gave an NF of 23 dB at 100 kHz (``.noise`` on the
prototype netlists, tt). The gate-line filters were meant to sit near 5 kHz,
but res_high_po is about 320 ohm per square, not 2 kohm, so the corners were
near 33 kHz. Once the filters were fixed, flicker noise of small devices
dominated: the folding sink (2.4 nV/sqrt(Hz) input-referred), the fold
cascode (1.3) and the cascode-gate follower (0.5). The changes, in order, and
the NF at tt after each:

1. Filters of about 1 Mohm and 100 pF: 12.0 dB.
2. Sink, cascode and follower given 4 to 9 times the gate area at the same
   W/L: 7.5 dB.
3. The 2.5 uA mirror unit from W/L = 2/1 to 8/4, the follower's current
   from 25 uA to 100 uA: 6.9 dB.
4. A longer sink (L = 12 um, lower g_m), a wider cascode that raises D1 to
   give the sink that headroom, and more capacitance on the NS line at the
   same time constant: 5.4 dB.

With the final circuit the NF is 5.64 dB at tt and 6.38 dB at ss_hot, the
worst corner (whole ``signoff run``). The stretch of 3 dB is not met. What
remains at tt is, in nV/sqrt(Hz) at the input, the sink (about 0.8), M1 (0.70,
half of it flicker), the NS filter resistor and the fold cascode. The sink's
share is the one to attack next, and the cheapest cut in the area is a
resistor-degenerated sink, which needs a DC servo for its current balance.

Start-up against the filters
----------------------------

Longer filters cut noise but the start-up row allows 500 us to 2%. Two
attempts missed it:

1. Filters near 100 us on PS, PT and NS in cascade (NS waits for both):
   1054 us, with GB last at 1064 us.
2. GB was slow because the FVF could source only its 10 uA bias while R_B
   drew up to 26 uA as the coupling capacitor charged. The FVF bias went to
   40 uA. With the PS and PT filters shortened: 484 us, but NF rose to
   7.10 dB.

The fix takes the sink reference's replica legs from the unfiltered PSR and
PTR lines, which equal PS and PT at DC because no current flows in the filter
resistors. Only the NS filter then stands in the start-up: 380 us at tt in the
60 dB range. The whole run then showed 550 us at ss_hot, and the NS resistor
went from 250 to 200 squares at 0.35 um: 368 us at tt and 438 us at ss_hot,
with the NF at ss_hot at 6.38 dB. The startup bench runs in the 60 dB range,
with the range switch off and CAP at 0 V, and prints the largest forward bias
on the off switch's junctions, 4.3 mV at ss_hot, because the switch bodies go
to the rails while it is off.

Output offset over the corners
------------------------------

Every stage-1 current that does not balance flows through R_F, so 20 uA moves
OUT by 100 mV in the 60 dB range. The function bench at the four corners
showed:

1. -321 mV at ss_hot and +88 mV at ff_cold: the S source's cascode had only
   0.11 V, so the main source lost current against its saturated replicas.
   The PSC diode was widened.
2. -608 mV at ss_hot: the long sink ran in triode with D1 at 0.45 V, and its
   reference, whose cascode gate came from a fixed resistor, did not. The
   reference's cascode gate now copies NCL (a follower at stage 1's current
   density, driven from VREF), so its drain sits at D1 at every corner, and
   the sink unit was widened from 15 um to 18 um.

After these, the offset is within 80 mV at every corner. Tying the reference
straight to stage 1's NCL gave a closer match, but made the NS line wait for
S, which settles only as CAP charges: 1.47 ms against the 500 us start-up
row.

Under mismatch the first ac run gave offsets from -278 mV to +259 mV over 30
samples, 11 of them outside 100 mV. The dominant term was the 100 S-source
units against the 4 replica units in the sink reference, only 40 um2 of gate
in all. Every unit on the PS line went from 10/1 to 30/3, the same W/L with 9
times the area: the spread fell to -78 mV to +88 mV (sigma 38 mV).

Headroom at ss_cold
-------------------

At ss_cold the stage-2 driver needs 0.84 V of V_SG, which put X at 0.78 V and
left the fold cascode 0.12 V, so gain60 fell to 55.8 dB and the function row
read 0.49 V. The driver was doubled in width, and the follower that sets M1's
V_SD was made eight times wider, which lowers D1. The function bench now prints
every stage-1 device's saturation margin. The smallest are the fold cascode
at ss_cold (105 mV) and the sink at ss_hot (74 mV).

THD46 at ff_hot
---------------

Once the gate-bias loop held S at mid-rail at ff_hot, thd46 there read
-60.3 dB against -60 dB, with H2 at -60.7 dB (``signoff sim`` of the thd
bench). The driver runs at only 0.42 V of V_SG when fast and hot, near weak
inversion, and the share of X's swing that C_K passes to the sink's gate is
what limits the push-pull action. The attempts at ff_hot:

1. C_K from 30 pF to 45 pF: -61.8 dB; to 60 pF: -62.7 dB.
2. Sink and N2 unit at W 5, L 1 in place of W 10, L 2 (a quarter of the gate,
   so C_K passes more of X), C_K at 30 pF: -62.6 dB, thd60 -61.3 dB.
3. The same with C_K at 45 pF: -63.5 dB, but the overload row read 1.97 V
   at ff_cold, because KG swings further.
4. Sink at W 3, L 0.6: -61.1 dB, as its lower output resistance cuts stage
   2's gain.

The second is kept, with the KG clamp diodes at W 20 to hold the overload
row (1.92 V at ff_cold). The gate-bias tail, which copies the N2 unit, went
to W 5, L 1 with it. thd46 is then -62.6 dB at ff_hot and -66.3 dB at
ff_hot_rc_high, and pm46 at ff_cold is 64.0 deg.

Fold headroom at fast and hot corners
-------------------------------------

At ff_hot (ff, 1.62 V, 105 C) the four-corner circuit put D1 at 0.24 V. The
folding sink and the top source were in triode, OUT sat at 18 mV and gain60
read 6.6 dB. With typical devices at 105 C on 1.62 V the sink's margin was
-4 mV. The cascode gate came from a low-Vt PMOS follower on S, whose V_SG
fell from 0.64 V at ss_cold to 0.22 V at ff_hot, while the sink (W/L 2.5)
needed 0.34 V of V_DSAT when hot. M1's V_SD therefore grew to 0.46 V exactly
where the sink needed room.

The follower is now an NMOS diode (ml) from NCL to S, fed by four S-source
units whose current returns to S, so S still carries 100 units. D1 then sits
one NMOS V_GS difference below S, and M1's V_SD stays between 0.27 V and
0.30 V at every corner. ml has its body on S in a deep n-well and runs in
weak inversion, which keeps NCL low enough for its current source at
ss_cold. The cascode is four times wider. The top source is W/L 5 at
L = 8 um, for its V_DSAT where X is one low V_SG below VDD. NCR copies the new
NCL from VREF through an NMOS follower and two diodes.

The attempts, from ``signoff sim`` of the function bench unless noted:

1. A wider sink alone: -27 mV of margin at ff_hot.
2. A cascode four times wider: D1 rose 0.07 V, and the sink stayed in triode.
3. A degenerated sink with the PMOS follower: the sink was saturated at
   ff_hot, but the follower's current source fell into triode at ss_cold
   (-64 mV).
4. The NMOS diode with its body on VSS: D1 tracked S within 30 mV, but NCL
   left its current source -7 mV at ss_cold. With the body on S every margin
   reached 75 mV.

Two offset terms appeared once the fold worked at ff_hot. The short clamps on
the filtered PS and PT lines leaked 8 nA, which dropped 2 mV across the filter
resistor and weakened the S source by 1% against its replica. They are
L = 1 um now. The top source's reference, drained near 0.8 V, had 2% of
channel-length modulation against the top source at X, and L = 8 um halves
it. The row stage1_margin holds every stage-1 device to 50 mV at every
corner.

Degenerated folding sink
------------------------

In the kit's model the long sink's channel noise is about 4.5 times the
long-channel value, and it took 0.92 of F - 1 at tt. The sink is now W/L 20
at L = 6 um, with one res_high_po unit (5.2 kohm) under each of its 100 units,
which is 52 ohm and 0.15 V in all. The reference carries the same unit under
each of its units, so the current ratio holds at every resistor corner. Each
unit is 141 um2, because the reference resistor's mismatch moves NS directly.
Degeneration at 0.20 V gave 4.39 dB at tt but only 53 mV of margin at
ff_hot_rc_high, so 0.15 V was kept.

Because the sink's source follows its gate in operation, its gate capacitance
barely filters NS. At start-up D1 is low and that capacitance is whole, so the
first version took 778 us at ss_hot. With the NS resistor cut from 200 to
80 squares and cns raised from 3 to 7 units, start-up takes 407 us at ss_hot.
The reference was then doubled to 8 sink units, because the S replica's
mismatch set most of the offset. Over 30 samples at tt the offset went from
-94/+91 mV to -63/+69 mV, for 0.2 mW.

NF at tt fell from 5.53 dB to 4.74 dB, and at ss_hot from 6.28 dB to 5.45 dB
(``signoff sim`` of the noise bench). At tt the sink and its resistors now
take 0.39 of F - 1 and the NS filter resistor 0.12. The 10 uA reference diode
now takes 0.22, because it reaches NS through the shorter filter, and it is
the next term to attack for the 3 dB stretch.

The larger NS capacitance made the sink outlive the S source by about a
microsecond when EN falls. It drew 1.6 mA from S through M1 meanwhile and took
0.13 mV off CAP at ss_hot (enable bench). The NS clamp is now W 10, L 0.5,
and the loss is 0.013 mV. OUT's offset at ff_hot moved by 0.3 mV with it.

THD in the 46 dB range
----------------------

In the 46 dB range the string loads OUT with about 1 kohm, so at 0.8 V
peak-to-peak the class-A stage swings 0.4 mA either way around its 1.8 mA.
With the sink on a fixed gate, thd46 was -59.9 dB at ss_hot and -57.7 dB at
the ss_hot_high_supply_rc_low crossing, against -60 dB. The second harmonic
dominated (-60.3 dB, with the third at -70.9 dB at ss_hot).

An earlier version of this note blamed the fold cascode's V_GS, because D1
carries second harmonic, and four attempts at stage 1 followed from that
(more loop gain through C_C and 1.75 mA in stage 2, a wider range switch, a
wider sink, a wider cascode-gate follower), which took ss_hot from -55.2 dB to
-59.5 dB. The cause was wrong. Traced node by node in the thd record at
ss_hot, X carried 27 mV peak with its second harmonic at -33 dB, which is the
gate voltage that the driver's square law needs to make a clean output
current. Stage 1 has to supply that harmonic into the impedance at X, and the
harmonic at D1 (-42 dB) is the cascode's response to that current, not its
source. Raising the stage-2 current by 1.5 times (driver and sink from 120/88
to 180/132 units) moved H2 to -66.6 dB, which confirms the output stage as
the source, but costs about 1.6 mW against the 10 mW row.

The loop gain cannot simply be raised. The return ratio in the 46 dB range is
flat near 34.5 dB from 10 kHz to 40 kHz at ss_hot and falls from a pole near
120 kHz. At 200 kHz it is set by the resistance at X (about 44 kohm) and by
stage 2's gain into 1 kohm (about 13), not by C_C. The attempts, each a
``signoff sim`` of the thd bench at ss_hot:

==============================================  =========  ==============================
Change                                          thd46      Other figure
==============================================  =========  ==============================
none                                            -59.9 dB   crossing -57.7 dB
C_C from 1.5 pF to 0.72 pF                      -60.0 dB   pm46 at ff_cold 64.8 deg
driver twice as wide, same current              -55.5 dB   loop gain at 100 kHz -1.6 dB
driver at L = 0.5 um, same W/L                  -51.5 dB   loop gain at 100 kHz -4.1 dB
stage-2 current +15%                            -61.9 dB   power at tt 9.85 mW
the same with C_C at 0.72 pF                    -62.0 dB
the same with the driver at 30/1.5              -61.4 dB
sink gate driven from X through 15 pF           -66.8 dB
sink gate driven from X through 30 pF           -69.3 dB   crossing -68.7 dB
==============================================  =========  ==============================

The fix drives the sink as well. Its gate KG sits at N2 through R_K
(res_high_po, 300 kohm) and is coupled to X through C_K (30 pF of
cap_mim_m3_1, about three times the sink's gate). No DC flows in R_K, so the
sink still mirrors the N2 line and the standing current is unchanged. Above
the corner of R_K with C_K and the sink's gate (9 to 14 kHz over the corners)
both devices carry the signal, and the peak signal current stays far below
the bias, so both conduct all the time and the stage is still class A with
the same Miller network. Most of the 12 dB comes from the doubled
transconductance of stage 2, which raises the loop gain at 200 kHz. The
square laws cancel only in part: C_K against the sink's gate and its Miller
capacitance passes 0.58 to 0.67 of X's swing to KG, while a full cancellation
would need about 1.07, so about a third of the driver's second-order term
cancels. A larger C_K only helps, and nothing should be tuned for a full
cancellation.

The review of the changed stage found two more cases, both mended. With EN
falling, X jumps to VDD and kicked KG up by 0.3 to 0.6 V, so the sink pulled
OUT down alone and drew 0.72 mV off CAP at tt. An NMOS on ENB now pulls KG
down, and the drop is 0.03 mV (a scratch deck with EN low for 100 us in the
46 dB range at tt and ss_hot). After a long overload KG had no DC path but
R_K and could swing far from N2, past the sink's V_GD rating. Two back-to-back
low-Vt diodes from KG to N2 hold it to +0.80 V and -0.62 V about N2 at ff_cold
after two 40 us overloads of 20 mV at the input, against +0.92 V and -0.72 V
without them. Their body effect keeps the clamp loose, and it leaves THD and
the phase margin unchanged.

Noise figure read with the source at 317 K
------------------------------------------

Every noise figure before the five-corner work was high by 0.09 in F. The
source resistor carried ``temp=16.85`` to sit at 290 K, but ngspice-45 offsets
a resistor's instance temperature by TNOM in ``.noise``, so the source made
the noise of 317 K at every circuit temperature. A bare 50 ohm resistor with
``temp=16.85`` reads F = 1.093, and with ``temp=27`` it reads 1.128. The NF at
tt was 5.64 dB where the correct figure is 5.53 dB.

The source now has no instance temperature and follows the circuit. The noise
bench runs ``.noise`` with one point per summary, takes the source's own
input-referred share from ``onoise_rsource`` and puts 4kT0Rs with T0 = 290 K
in its place. The bench prints that share over 4kTRs at the circuit
temperature, and the row noise_source_share holds it to 1 within 0.001, so a
change in the simulator or the source's name cannot pass unseen. A lone 50 ohm
resistor into a gain of 10 reads a share of 0.9999996 at -40 C, 27 C and
105 C (``ngspice -b`` on a three-element deck).

THD measured at the wrong level
-------------------------------

The THD bench drove a fixed input, so OUT was 0.828 V peak-to-peak at ss_hot
and the 46 dB figure was read 0.3 dB above the specification's level. The
bench now runs an ac point at 100 kHz in each range and sets the input to
0.4 V over that gain, and it prints the input and the output level. The rows
thd_level46 and thd_level60 hold the level to 0.8 V within 1%. At ss_hot the
corrected level moved THD46 from -59.55 dB to -59.91 dB (``signoff sim
signoff/lusir.toml thd --corner ss_hot``).

Gate-bias loop out of range at fast and hot corners
---------------------------------------------------

At ff_hot M1's V_SG is only 0.16 V, so GB must reach 0.65 V, and the low-Vt
follower then needs E near 1.23 V. The error amplifier had a low-Vt PMOS
pair, whose output cannot rise much above FVI plus one threshold (about
1.05 V there). E stopped at 1.153 V, GB at 0.545 V, and the replica source
sat 99 mV below VREF. S and OUT fell to 0.71 V and 0.69 V, thd46 and thd60
read -56 dB and -47.5 dB, and the fvf bench found no crossover. At
tt_hot_low_supply the loop gain at 10 Hz was 6 dB. The same pair also left
its tail near triode at tt and ss_cold, because the pair's V_SG and the tail
together had to fit in half the supply.

The pair is now low-Vt NMOS (40/2) on one N2 unit (20 uA), with a low-Vt
PMOS mirror (20/2) to VDD, so E can rise to about 0.2 V below VDD. The
follower went from 20 to 40 um to lower its V_GS, and the shunt device from
10/0.5 to 4/0.5, so F sits high enough to keep the follower saturated with GB
at 0.65 V. The pole capacitor went from 20x20 to 28x28 um because the pair's
g_m is higher. The steps, with the fvf bench unless noted:

=====================================================  ==================================
Change                                                 Figure
=====================================================  ==================================
none                                                   ff_hot no crossover, 10 Hz gain
                                                       -7.1 dB, ss_hot 23.4 dB
native follower (nfet_03v3_nvt), device sweep only     V_GS -0.21 to 0.33 V, needs F
                                                       0.3 V above GB, not used
NMOS pair, tail of two N2 units, shunt 5/0.5           ``.op`` at ff_hot: FVO -3.2 mV,
                                                       follower margin 8 mV
one N2 unit, shunt 4/0.5                               10 Hz gain 32.9 to 37.0 dB,
                                                       pm 64.2 deg at ff_cold
pole capacitor 28x28 um                                pm 71.4 to 77.1 deg
=====================================================  ==================================

With that circuit FVO was within 1.2 mV of VREF at the five corners and the
first four crossings (``.op`` of the amplifier with FVO tied to FVI). At
ff_hot S was 0.814 V, OUT 0.837 V and GB 0.649 V.

Drawn core
----------

The core (M1, the gain string and the range switch) is drawn by
layout/lusir_core.tcl from the kit's device generators. M1 is 16 rows of 62
fingers, each row one generator device of 64 fingers whose two end fingers
are dummies with gate, drain and source on S. Every finger is contacted at
both ends with one contact, as the gate-resistance formula in the bench
fixture assumes. R_G is one row of 33 units under stacked metal 2 to 5 straps
fed from the middle, and R_F and R_B share one row of 40 units in which every
fifth unit belongs to R_B, so both strings have one centroid. The switch's
NMOS devices sit in a deep n-well whose ring is tied to VDD.

The first extractions did not match the schematic: S was shorted to B and
RANGE to RB. Small devices had been centred on their bounding box, which is
not symmetric about the device, and they are now placed by the generator's
FIXED_BBOX. Two more slips followed. An integer division in Tcl misplaced the
wiring of the 1 um DN, and the SN gate bar missed its last contact because
the generator spreads L 0.15 fingers to a 0.48 um pitch. DRC then flagged
metal 1 area on unused gate pads, poly.9 spacing on the plain poly dummies of
the string (moved to 0.48 um), and via1 overlap on the switch stripes. All
were fixed in the script, and ``signoff run signoff/lusir_core.toml`` now
passes DRC in Magic and KLayout and the LVS match.

The metal in series with R_G is computed from the strap sizes by
layout/core_metal.py and written as a parameter of the kit's sheet and via
resistances into benches/core_metal.spice: 43.0 mohm at typical, 31.4 mohm
with res low and 57.5 mohm with res high, against the 25 mohm estimate that
the benches carried before. The string bench on the extracted core gives
ratio60 = 60.404 dB and ratio46 = 46.482 dB at tt. In the whole amplifier at
tt the extracted core gave the same gain60 and NF as the schematic core
within 0.005 dB.

Two parts of the drawing are not in any simulation. Each resistor unit's
head holds about 2 um of poly before its contact row, which by the
generator's geometry adds about 42 ohm a unit (27%) that neither the model
nor the extraction sees. The ratio holds because every unit is the same, but
R_G is then nearer 6.0 ohm than 4.7 ohm, which raises its noise share. The
IN distribution metal adds an estimated 0.5 to 0.8 ohm to the gate
resistance, which the formula leaves out. Both are estimates from the
drawing, not computed by a script.

Gate-bias shunt out of its range
--------------------------------

In the FVF the follower passes the whole F current to GB and the shunt
returns it to VSS, so with the shunt's gate on F, GB could never rise above
the shunt's V_GS at 40 uA. At ff, 1.98 V and 105 C the replica needs GB at
0.838 V, but that V_GS is 0.77 V, so GB stopped at 0.78 V with E at 1.90 V.
FVO sat 52 mV below VREF and the fvf bench found no crossover. A different
shunt alone cannot serve both ends, because at ss_cold GB is 0.17 V and F
must stay within the follower's reach.

The shunt's gate now sits below F by a level shift. A res_high_po of about
34 kohm carries 7.5 uA from an N2 unit four times longer, and 0.2 pF bypasses
it. The shift is 0.22 V to 0.31 V over the corners, F clears GB by 0.16 V at
ff, 1.98 V and 105 C, and the follower's current source keeps 0.22 V of
margin at ss_hot.

The follower and the shunt form a loop of their own, which the FVO/FVI pair
does not open. It is opened at the SGO/SGI pair, which lusir ties, and the
shunt bench reads it by double injection. The old circuit had 30 to 34
degrees at four corners, crossing near 1 GHz against GB's pole. With 0.25 pF
at F the crossover is 115 to 210 MHz and the margin 72.7 degrees or more.

At start-up the coupling capacitor begins at 0 V, so GB sources GB/R_B while
IN charges. With 19 kohm that reached 46 uA at ff, 1.98 V and 105 C, more
than the follower's 40 uA, and at ff_hot GB sat 3.2% low at 500 us. The
startup bench could not see it, because it took each line's final value from
the record's end at 1.5 ms, where GB still sagged. The bench now takes the
final values from the operating point at full supply. R_B is 40 kohm, so GB
is within 0.4% of its operating point by 500 us everywhere, and IN's time
constant is about 40 ms. The steps (``signoff sim`` on the schematic):

===================================================  ======================================
Change                                               Figure
===================================================  ======================================
none                                                 ff_hot_high_supply: FVO -52.2 mV, no
                                                     crossover; inner loop 29.7 to 52.7 deg
shift of 140 squares, R_B 40 kohm, no capacitor      GB 0.838 V at ff_hot_high_supply, but
at F                                                 F 1.23 V at ss_cold; inner loop 37 deg
shift of 90 squares, 0.25 pF at F                    inner loop 72.5 to 79.0 deg, follower
                                                     margin 36 mV at ff_hot_high_supply
shift of 105 squares (kept)                          follower margin 70 mV there
input pair twice as wide (undone)                    tail V_DS at ss_cold +23 mV, outer
                                                     loop -4 deg
===================================================  ======================================

Rows of the project's own hold the case: gatebias_error and gatebias_gain at
every corner, pm_gatebias_shunt for the inner loop, and
gatebias_error_high_supply and pm_gatebias_high_supply at ff_hot with the
supply at 1.98 V.

Distortion in the model
-----------------------

The model takes its distortion from stage 2 in a block run, where X is driven
with a sine of 0.6 V at OUT into the string's load, and lets the loop correct
it by harmonic balance at 100 kHz. The first form of this was far from the
thd bench. The figures below are from the model bench on the dev corner
folders (extracted core) against the thd bench of the last sign-off run.

1. Stage 2 inverted as x = sum b_k y^k from the transient, each harmonic
   divided by 1 + T of the main loop: thd46 -79.2 dB and thd60 -61.9 dB at
   tt, against -82.9 and -75.4 dB on the transistors. A voltage source at X
   shorts the local loop that C_C closes around stage 2, and that loop gives
   stage 2 most of its linearity in the 60 dB range.
2. X fed from a sine current source, with a fit of the current into X against
   y, y^k and d(y^k)/dt: -69.9 and -49.3 dB at tt. For a near-sine y these
   columns are almost collinear, and the coefficients changed sign from one
   degree to the next. A fit of the charge into X against y left 6 to 10% of
   the record unexplained, because the stage shifts phase. Both were dropped.
3. The inverse from the voltage-driven run, with the admittances that meet at
   X taken from AC runs at each harmonic: Y_xx with OUT held, Y_xy with X
   held, and stage 1's output admittance with M1 as its Norton equivalent.
   Then Y_k = -Y_xx D_k/(L_k (1 + T)), with L_k = Y_xx/A_2 + Y_xy. At tt this
   gave -88.7 and -77.1 dB, but at ff_hot -75.5 and -62.7 dB against -62.6
   and -61.2 dB. The thd bench rerun at ff_hot with X saved showed X carrying
   H2 at -51 dB of its fundamental, where the stage-2 block needs -79 dB for a
   clean output. The H2 came from stage 1's output current, whose conductance
   bends as X swings by 19 mV when the fold is short of headroom.
4. Stage 1's output current against X from a DC sweep of 50 mV each side,
   with M1 as its Norton equivalent, added as a current at X (kept): -63.6
   and -62.2 dB at ff_hot against -62.6 and -61.2 dB, and -87.3 and -77.1 dB
   at tt. The transistors read -82.7 to -83.6 dB in the 46 dB range at tt,
   ss_cold and ff_cold alike, which looked like the transient's own floor. It
   is not. A copy of the thd bench's 46 dB run with reltol 1e-5 on a
   ``.options`` card and a 10 ns step limit, in place of the default reltol
   and 50 ns, reads -82.83 dB at tt against -82.89 dB from the thd bench
   itself (both ``signoff sim`` at tt on commit e108aa8, the copy through a
   scratch configuration that includes ``signoff/lusir.toml``). Five-cycle
   windows that start anywhere from 200 us to 300 us differ between the two
   runs by 0.056 to 0.059 dB. The bench's record holds H2 at -84.4 dBc and H3
   at -88.3 dBc, so -83 dB is the circuit's own distortion, and the model
   reads 4 to 10 dB too little there.

The string's nonlinearity, from a DC sweep of OUT on the core, moves thd46 by
less than 0.4 dB. Its first sweep went 0.7 V each side, where the off range
switch's junctions conduct at ff_hot and spoiled the fit; the sweep now stops
at the 0.6 V that the stage-2 run reaches.

Recovery after EN and power-up settling
---------------------------------------

This entry describes the circuit before the bias rework below. The datasheet
benches (``make datasheet-runs``, which writes ``doc/datasheet_runs.rst``)
timed OUT's return to within 10 mV of its operating point. After 200 us with
EN low and CAP charged, recovery takes
568 to 786 us in the 46 dB range and 760 to 1340 us in the 60 dB range, worst
at ss_hot, against an estimate of about 0.5 ms from the output stage alone.
OUT swings between 0.01 V and 1.8 V on the way.

While EN is low OUT rests at CAP's voltage through the string. In a record
of the 60 dB range at tt on the schematic, GB jumps to 1.0 V when EN rises
and the NS line takes about 200 us to return. Meanwhile OUT sits near 0 V and
pulls CAP about 7 mV low. The loop then restores CAP through R_F with OUT at
the upper rail, and OUT re-enters the band at about 1.2 ms. GB's jump also
charges the coupling capacitor through R_B, which leaves IN and CAP about
0.5 mV high, to decay with IN's 40 ms time constant. That moves OUT by well
under 10 mV. No change was made. A shorter recovery would need the bias
lines to return before stage 2 drives OUT, or CAP to be held while they do.

After a supply ramp from 0 V in 10 us, with CAP and the 1 uF coupling
capacitor at 0 V, OUT follows IN, which charges through R_B. OUT is within
10 mV after 120 to 177 ms in the 46 dB range and 15 to 93 ms in the 60 dB
range (schematic at the five corners, 152.9 ms and 33.2 ms extracted at tt).
In the 60 dB range the current that charges CAP through R_F makes up most of
IN's lag, so OUT settles before IN does. Both figures scale with the
coupling capacitor that the board uses.

Noise below the band and against source resistance
----------------------------------------------------

``make rs-sweep`` runs ``.noise`` of the whole amplifier at tt in the 60 dB
range at 100 kHz for R_s from 1 ohm to 10 kohm, and the input noise spectrum
at 50 ohm from 10 Hz to 10 MHz in both ranges (``doc/rs_sweep.csv``,
``doc/noise_spectrum_tt.csv``). The source's own share reads 1 within 4e-7 at
every point. F - 1 is smallest at 1 kohm (0.173, 0.69 dB). At 1 ohm it is 94,
so the amplifier's noise resistance at 100 kHz is 94 ohm. At 10 kohm it is
0.75.

Per-generator runs of the same deck show where the noise comes from. At
100 kHz and 1 ohm the core gives 36 ohm of the 94 (15 of it flicker),
lusir_bias 30 and lusir_stage1 27, mostly the degenerated sink. At 10 kohm,
R_B's own current noise gives 0.25 of F - 1 and the gate bias's voltage
noise, which reaches IN through R_B, gives 0.48 more. The input capacitance
term is negligible there.

Before the bias rework below, the bias lines set the input noise below about
50 kHz. At 50 ohm the NF was
40.8 dB at 1 kHz and 21.2 dB at 10 kHz against 4.61 dB at 100 kHz. lusir_bias
carries 99.8% and 96% of the noise power there, from the flicker noise of
the reference diode r0 and mirror l1 and the thermal noise of the gate-line
filters. The filters roll this off only above a few kilohertz. No change was
made. It costs the dynamic range, which is integrated from 10 kHz, 2.8 dB at
tt: the model's output noise over 10 kHz to 500 kHz is 267 uV, and 193 uV if
the input noise below 100 kHz stayed at its 100 kHz density.

A first run of the sweep read the source's temperature before any analysis.
ngspice returns -273.15 there, so every share divided by zero. The deck now
reads it after each ``.noise``.

Bias lines held through EN low and bypassed at start-up
-------------------------------------------------------

Before this rework the NF at tt was 21 dB at 10 kHz, because the reference
devices' flicker reached the sink through filters near 1.7 kHz (NS) and
3.8 kHz (PT), and OUT took 0.57 to 1.34 ms to return after EN rose, because
every line was clamped to its rail while EN was low and the S source came
back before the NS line. Both are mended in one rework of lusir_bias, with
small changes in stage 1, stage 2 and the gate bias.

The filter resistors are much longer (PS 2.4 Mohm, PT 9.6 Mohm, NS 2.6 Mohm
of res_high_po, the capacitors unchanged), which puts the corners between
about 50 and 330 Hz. The bias block's generators then sum to 0.77 to 1.23 of
F - 1 at 10 kHz over the corners (0.94 at tt), mostly the NS and PT
resistors, and the NF at 10 kHz is 7.0 to 8.3 dB (``signoff sim
signoff/lusir.toml noise --corner C --schematic`` at commit c40c649).

Lines that slow cannot be charged through their resistors at start-up, so
a bypass joins each line to its reference. Two ramps are reset while EN is
low and charged from the PG line. END rises when the fast one, TE, passes
about 0.4 V (about 6 us after EN at tt), and SET when the slow one, T, passes
about 0.9 V (about 45 us). A third timer, which EN does not reset, holds the
bypass for about 3 ms after the first enable that follows power-up, while CAP
charges and the sink's changing gate charge would otherwise move NS by about
1%. Start-up to 2% takes 18 to 53 us over the corners (sign-off run of commit
67ba242).

While EN is low each line keeps its charge on its capacitor. The line clamps
are gone. Each filter has a series switch closed by END, so it joins its
reference only once the reference has recovered from its own clamp. Each
bypass is a wide reference-side switch and a 2 um line-side switch gated by
WIN = ENI and (HB or P2B), so that only two small diffusions touch a held
line. NS's bypass also has PMOS halves, since NS sits too high at ss_hot for
an NMOS alone. Stage 1 is switched on its drains where a current ratio must hold (an
NMOS between the S source's cascodes and S, one between D1 and the sink) and
by its cascode gates PCG, which an NMOS joins to a line PSH held on 50 pF.
The NCL feed is switched at its source, the stage-2 driver has a supply
switch, and KG is tied to N2 from EN rising until END, so that the output
stage starts at its bias while X settles.

The wake-up was reached in steps, each a run of the recovery bench or a
scratch ngspice run of the schematic netlists:

1. Bypass from EN rising and stage 1 started at the end of the bypass: NS
   fell by 96 mV while EN was low and came back 100 mV high, because the
   sink's gate holds more charge in triode than in saturation and the bypass
   had recharged it in that state. OUT went to the rail.
2. Stage 1 started at EN from the held lines, bypass from about 40 us: OUT was
   back within 10 mV after 37 us at tt, but 200 us at ss_cold, and EN falling
   joined each line to its clamped reference for a moment.
3. With the reference side opened directly by EN, every corner came back
   after 200 us low, but 10 ms low at ff_hot left CAP 14.6 nC out, and 2.5 to
   3 nC at ss_hot. Probes on every device terminal at S and OUT found the
   leaks: the S source's low-Vt cascodes and the stage-2 driver with their
   gates at VDD (22 uA in all), the NCL feed's short source switch (0.6 uA),
   the range switch's body tie XBP1 in the core (0.87 uA in the 60 dB range),
   and the held PSH line, whose PMOS gate half leaked 70 nA and let the S
   source start late. The S-source drain switch, the driver's supply switch,
   a longer NCL switch and an NMOS-only PSH gate mend all but XBP1.
4. Line-side bypass switches as low-Vt PMOS in an n-well tied to the
   reference side, whose junctions on the line then carry no bias: at
   105 C the lines' DC offsets across the resistors fell from 65 to 260 uV to
   0.2 uV, but the switch had too little drive at ss_cold (453 us), and at
   W 40 its turn-off charge moved OUT by 26 mV. A transmission gate did no
   better. Not kept.
5. XBP1, the range switch's body tie, drawn at L 4 in place of 0.35: CAP
   then held within 1 uV over 2 ms at ff_hot.
6. What remained after 10 ms low at ss_hot was the lines' own drift, 0.3 to
   0.6 mV at 105 C, which moved CAP until the bypass opened about 40 us after
   EN. The bypass now opens from a fast ramp of its own (TE, about 6 us after
   EN), its reference side is 8 um wide, and NS's bypass has PMOS halves,
   because at ss_hot NS sits too high for an NMOS with its gate at 1.62 V.
   PMOS halves on PS and PT were tried and made things worse: their references
   are clamped to VDD while EN is low, so a low-Vt PMOS there leaks into the
   held line (28 nC at ss_hot).
7. The kept arrangement: OUT within 10 mV after 3 to 176 us over the five
   corners, both ranges, 200 us and 10 ms low, and CAP's largest departure
   0.15 to 0.494 nC, the largest after 10 ms low at ff_cold (sign-off run of
   commit 67ba242).

Degenerated sink, second attempt at the 3 dB stretch
----------------------------------------------------

At 100 kHz and tt F - 1 is 1.40 (3.79 dB with the resistor heads): M1 0.62,
the folding sink's channel 0.25 and its degeneration 0.17, R_G 0.13, the top
source 0.08 and the fold cascode with its gate follower 0.08 (``.noise`` of
the schematic netlists at commit fe645b2). With 0.25 V of degeneration in
place of 0.15 V (each unit L 78 in place of 47, under the sink and its
reference alike) the NF was 3.48 dB at tt and 4.38 dB at ss_hot, the smallest
saturation margin 81 mV at ss_hot, and the offset over 30 mismatch samples
-22 to +23 mV. The stretch was still missed, since M1 alone takes more than
half of what it allows. It was not kept: the sink then sits closer to triode
at ss_hot, the supply's ripple on its drain switch (see below) moves its
current ten times more, and VDD to OUT at 100 kHz in the 60 dB range went
from -12 dB to -2.6 dB at ss_hot (sign-off run of commit 7447466).

Supply rejection
----------------

VDD to OUT at 100 kHz in the 60 dB range was -2.8 dB at tt. AC runs with
parts of the circuit fed from separate supplies, and with single lines tied
to their rails by 1 uF in scratch decks, separate the paths:

- VREF, half of VDD from a divider, reaches IN through GB and R_B.
- The sink's drain switch has its gate at VDD, so its on-resistance follows
  the supply, D1's side of the sink ripples at about 50 mV/V and NS picks up
  0.65 mV/V at ss_hot.
- The output stage itself: its PMOS driver's source is VDD, while the Miller
  capacitor and C_K tie X to nodes that do not follow VDD, so stage 1 must
  drive X by about half the ripple through M1. With every bias line ideal
  and the sink switch's gate clean this path alone gives -10.8 dB at ss_hot.

The attempts, each a run of the psrr bench or its scratch copy:

1. VREF filtered (1.8 Mohm, 5 pF) and every PMOS line's capacitor on VDD:
   -15.2 dB at tt, -12.2 dB at ss_cold and -10.4 dB at ff_hot (commit
   7595c3d). The lines now follow VDD closely, which removes a ripple current
   of the old S source that partly cancelled the output stage's path.
2. The PS and PT resistors over an n-well at VDD (their body terminal at
   VDD): -13.0 dB at tt, worse for the same reason. Not kept.
3. VREF's filter at about 1 kHz (7.3 Mohm, 20 pF): -21.2 dB at tt, -20.1 dB
   at ff_cold, -14.1 dB at ss_cold, -11.8 dB at ss_hot and -14.2 dB at
   ff_hot in the final circuit (sign-off run of commit 67ba242). Kept.
4. The sink's drain switch four times wider: -20.4 dB at ss_cold and -17.4 dB
   at ss_hot, but -16.4 dB at tt and -8.7 dB at ff_hot. Not kept.

The row stays unmet. Every remaining figure is a sum of paths of similar
size with signs that differ over the corners, so a fix that does not remove
the output stage's own path only moves the worst corner. That path needs X
to follow VDD by the ratio of the driver's and the sink's transconductances,
which the output stage's arrangement decides.

Metal of the string's links
---------------------------

A reading of the drawn core found that the links between the R_F and R_B
units (0.8 um metal 2 with ten-cut via 1 arrays) and R_F's S end (one via 4
cut and about 300 um of 2 um metal 5) put about 84 ohm in series with R_F and
50 ohm with R_B, which no run carried. Spread over the units in a scratch
netlist, gain46 at tt rose from 46.25 to 46.49 dB against the 46.5 dB limit.
The links are now metal 2 and 3 plates (R_F) and metal 4 plates (R_B), and
the S end runs through metal 3 and 4 columns and a metal 5 trunk with 64 via
4 cuts. What remains, 5.6 ohm and 4.4 ohm at tt, is solved from the layout
script by layout/string_metal.py and carried as each unit's share of its head
term, in the schematic and in the extraction; gain46 at tt moved by +0.02 dB.
Two slips met on the way: rewriting the switch's stripe vias swapped their
edge order, so metal 1 no longer enclosed via 1 (176 DRC errors, caught by
the core's sign-off), and 0.26 um cut arrays worked out from coordinate
differences counted no cuts until the count allowed for rounding.

Instance order and the wake-up figures
--------------------------------------

When the four label-pin schematics were redrawn as wired drawings, xschem at
first wrote the devices in another order. The netlists were the same circuit,
but recovery60_200u at tt moved from 53.28 us to 54.17 us, because ngspice's
time steps follow the order of the matrix. The drawings keep the earlier
order (cells/draw_bias.py fixes it for the bias block), which brought the
figures back to the last digit. The wake-up times therefore carry about 1 us
of numerical spread.

Model noise over the band
-------------------------

The model read the noise high below CAP's corner and about 0.2 dB low in the
band. Its stage-1 block run held S and D1 and added the S source's and the
sink's noise currents as if unrelated, but both take their bias from the same
reference devices: their correlation at tt is 0.82 at 100 Hz, 0.58 at 1 kHz
and 0.10 at 10 kHz. Holding D1 also hid M1's g_ds, through which the fold
cascode, its gate follower and the top source reach the input. The block run
now loads stage 1 and its lines with M1's small-signal model and the string,
both noiseless, and takes ``.noise`` of the current at X referred to M1's
gate. The model then follows ``.noise`` within 1% from 10 Hz to 10 MHz at tt,
and its NF is within 0.06 dB of the transistors from 10 kHz to 500 kHz at
every corner.

The wider fit of the string's current (0.7 V about OUT in place of 0.6 V) came
from the C_K fault: with the sink's drive lost, the model's harmonic balance
at ff_cold needed 0.35% more current than the fit covered, and the model
stopped with an error, which the sign-off counts as no catch.

Wake-up and overload outside the benches' conditions
----------------------------------------------------

Two failures were reported from runs outside the project's benches and were
not rerun here, so no figure of them is given. With fast NMOS and slow PMOS
at 105 C, the 60 dB range takes more than 200 us to recover after EN has been
low for 10 ms. The cause given is that the held PT line drifts while EN is
low, the bypass window leaves it slightly off its reference, and it then
relaxes through its filter over milliseconds. The stage-2 sink's drain-gate
voltage through an overload passes 1.95 V in the 60 dB range at ff_cold and
in both ranges at 1.98 V at hot tt and ff and at cold ss, because C_K couples
X's fall into KG while OUT is held at VDD. The recovery bench runs the five
corners and the overload bench the 46 dB range alone, so no row caught
either. Not fixed: the README and the datasheet limit their statements to
what the benches run, and both cases are listed as unmet. A fix belongs to
the hold and stage-2 work of the next phase.

The ds_overload datasheet bench read 334 us for the recovery after +20 mV in
the 46 dB range (run D1), with steps of up to 1 us at the default reltol,
which misplaced the return to within 10 mV. With steps of at most 50 ns it
reads 250 us, and its other five cases move by 3% or less (datasheet run
D2). At that step the six cases take 49 minutes at tt, past the sign-off
command's default of 30, so the bench carries a limit of 120 minutes.
