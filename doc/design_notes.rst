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

THD in the 46 dB range at ss_hot
--------------------------------

This row is still missed, by 0.45 dB: -59.55 dB at ss_hot against -60 dB,
with -63.6 dB at tt and -65 dB or better at the cold corners. Each attempt
below is a whole run or a ``signoff sim`` of the thd bench at ss_hot:

1. More loop gain at 200 kHz: C_C from 3 pF to 2 pF and the stage-2 current
   from 1.5 mA to 1.75 mA took it from -55.2 dB to -58.8 dB. C_C at 1.5 pF
   changed nothing (-58.8 dB), so the loop gain was no longer the limit.
2. The range switch three times wider gave -59.0 dB, and a run at
   reltol = 1e-5 gave the same figure, so neither the switch nor the
   simulator's accuracy sets it. The harmonic was then traced node by node:
   IN is clean (-114 dB) and S already carries -61 dB. The folding sink was in
   triode at ss_hot (NS at 1.02 V, D1 at 0.45 V), and because D1 follows S,
   its nonlinear conductance loads the signal at M1's source. The sink went
   from W = 18 um to 30 um at L = 12 um: -59.9 dB.
3. A wider stage-2 driver for headroom at ss_cold made it worse (-58.3 dB),
   because its gate capacitance draws more current through the fold cascode.
   The driver at L = 0.5 um gave -45.9 dB (lower stage-2 gain, more swing at
   X), and I_TOP at 562 uA gave -56.8 dB. All three were undone.
4. The follower twice as wide lowers D1 when cold: ss_cold went from
   -56.3 dB to -65.9 dB and ss_hot to -59.5 dB. A 36 um sink on top gave
   -59.7 dB but raised the NF at ss_hot to 6.48 dB, so the sink stayed at
   30 um.

What remains is the fold cascode's V_GS, which moves with the current that X
draws (D1 carries -40 dB of second harmonic), and M1's g_ds, which carries it
to S. The row stands in the pending list with its figure.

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
