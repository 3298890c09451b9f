LUSIR datasheet
===============

LUSIR is a low-noise preamplifier IP on SKY130 for a photoconductive infrared
detector with a 50 ohm source resistance. It amplifies by 46 dB or 60 dB, set
by the RANGE pin, over more than 500 kHz, and adds 3.0 to 4.7 dB to the
source's own noise at 100 kHz and 7.0 to 8.3 dB at 10 kHz.

The input device M1 is a single-ended low-Vt PMOS of 992 fingers inside the
feedback loop. The feedback string returns to M1's source, so the gain is set
by the ratio 1 + R_F/R_G alone and M1's noise is not doubled as it would be in
a differential pair. M1's drain is folded into the high-impedance node X, and
a Miller-compensated class-A stage drives OUT. The string's ground leg goes
to the CAP pin, where a 10 uF capacitor closes it above a few kilohertz, so
OUT sits where M1's source sits at DC. A gate-bias loop with a replica of M1
sets the DC at IN through R_B (40 kohm), so the detector is coupled through a
capacitor.

A designer using the block provides the coupling capacitor, the capacitor on
CAP, a 10 uA reference into IBIAS and the two logic levels on EN and RANGE.

Pins
----

=======  =============  ==========================================================
Pin      Type           Function
=======  =============  ==========================================================
VDD      supply         1.62 V to 1.98 V
VSS      supply         ground
IN       analog input   M1's gate. DC from the gate bias through R_B (40 kohm),
                        signal through an off-chip coupling capacitor (1 uF)
OUT      analog output  DC near VDD/2, 0.8 V peak-to-peak into the string and
                        5 pF
CAP      analog         ground leg of the string, 10 uF to VSS off chip. Left open,
                        the loop has unity feedback and oscillates
IBIAS    analog input   10 uA into the pin, 0.57 V to 0.68 V
EN       logic input    1 enables; 0 stops every current and holds CAP, IN
                        and the bias lines (wake-up below)
RANGE    logic input    1 selects 60 dB, 0 selects 46 dB
=======  =============  ==========================================================

Operating conditions
--------------------

==========================  =====================================================
Condition                   Range
==========================  =====================================================
supply                      1.62 V to 1.98 V
temperature                 -40 C to 105 C
source                      50 ohm at 290 K, through 1 uF
CAP                         10 uF to VSS, 20 mohm of ESR and 75 mohm of bond
reference                   10 uA into IBIAS
load                        5 pF at OUT
signal band                 10 kHz to 500 kHz
==========================  =====================================================

The SkyWater device documentation states the 1.8 V devices' models for V_DS
and V_GS from 0 to 1.95 V. The supply range reaches 1.98 V, so at ff_cold and
at the fast, hot, high-supply crossing every device that sees the whole
supply (the enable and range inverters, for example) sits 30 mV beyond that
range, and the figures there come from models used 30 mV outside their
stated range. The supply range stays as specified. Through an overload the
stage-2 sink's drain-gate voltage reads 1.92 V at worst in the 46 dB range at
the five corners (S), the one range that the overload bench runs. The 1.95 V
bound fails through an overload in the 60 dB range at ff_cold, and in both
ranges at 1.98 V with typical or fast transistors at 105 C and with slow
transistors at -40 C; at ff, 1.98 V, 105 C the sink's drain-gate voltage
exceeds the supply.

Figures
-------

Each figure names its run. The sign-off run (S in the table) is ``signoff run
signoff/lusir.toml``, run by ``.ci/run`` in a clean clone of commit 1168755,
at the five corners of the specification's table: tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C), ss_hot (1.62 V, 105 C), ff_cold (1.98 V, -40 C) and ff_hot
(1.62 V, 105 C), with res and cap high at ss and low at ff. In it lusir_core is
simulated from its drawn layout with extracted capacitance (extracted in the
table), each resistor unit carrying its contact heads and its share of the
string's link metal, and with M1's gate feed, its source metal and R_G's
straps as resistors computed from the drawing. The other blocks are simulated
from their schematics with estimated wire loads. Mismatch runs 30 fixed-seed
samples at tt. Model figures come from the model bench of the same run (see
the model below). The datasheet runs (D) are ``make datasheet-runs`` on the
same commit, begun and stopped before its wake-up, overload and power-up
benches, so its DC figures are read from the runs' folders and
``doc/datasheet_runs.rst`` still records an older circuit. D1 marks single
runs of one datasheet bench at tt, ``signoff sim benches/datasheet.toml BENCH
--corner tt``, on commit d184a5d, whose circuit and benches are those of
1168755. D2 marks the single run of ``signoff sim benches/datasheet.toml
ds_overload --corner tt`` on commit 1f5cf23, whose circuit is that of 1168755
and whose overload transients take steps of at most 50 ns. The sweep (R) is
``make rs-sweep`` on the same commit, recorded in ``doc/rs_sweep.csv``. Every
noise figure comes from ngspice's ``.noise``, with the source's share moved
to 290 K. A row is held at every corner unless its worst corner says
otherwise, and figures without a limit are not rows.

.. list-table::
   :header-rows: 1
   :widths: 26 20 14 12 16 4

   * - Figure
     - Value
     - Limit
     - Worst at
     - Source
     - Run
   * - output at 0.4 mV in, 60 dB range
     - 0.811 V
     - 0.755 to 0.848 V
     - tt only
     - extracted
     - S
   * - output at 0.4 mV in, 60 dB range
     - 0.794 to 0.813 V
     - 0.755 to 0.848 V
     - ff_hot
     - extracted
     - S
   * - noise figure, 100 kHz, 60 dB range
     - 4.68 dB (3.79 at tt)
     - at most 7 dB
     - ss_hot
     - extracted, .noise
     - S
   * - noise figure at tt, stretch
     - 3.79 dB, not met
     - at most 3 dB
     - tt only
     - extracted, .noise
     - S
   * - noise figure, 10 kHz, 60 dB range
     - 8.29 dB (7.59 at tt)
     - at most 10 dB
     - ff_hot
     - extracted, .noise
     - S
   * - noise figure, 500 kHz, 60 dB range
     - 4.14 dB (3.16 at tt)
     - at most 7 dB
     - ff_hot
     - extracted, .noise
     - S
   * - bias block's share of F - 1, 10 kHz
     - 1.22 (0.94 at tt)
     - at most 1.5
     - ff_hot
     - extracted, .noise
     - S
   * - M1's gate resistance, with its feed metal
     - 0.44 ohm
     - at most 5 ohm
     - ss_cold
     - from the drawing
     - S
   * - gain, 46 dB range
     - 46.20 to 46.33 dB
     - 45.5 to 46.5 dB
     - ss_hot, ff_hot
     - extracted
     - S
   * - gain, 60 dB range
     - 59.96 to 60.16 dB
     - 59.5 to 60.5 dB
     - ff_hot, ss_hot
     - extracted
     - S
   * - gain under mismatch, 46 dB range
     - 46.23 to 46.31 dB
     - 45.5 to 46.5 dB
     - 30 samples, tt
     - extracted
     - S
   * - gain under mismatch, 60 dB range
     - 60.09 to 60.17 dB
     - 59.5 to 60.5 dB
     - 30 samples, tt
     - extracted
     - S
   * - -3 dB frequency, 46 dB range
     - 13.7 MHz
     - at least 500 kHz
     - ss_hot
     - extracted
     - S
   * - -3 dB frequency, 60 dB range
     - 1.82 MHz
     - at least 500 kHz
     - ss_hot
     - extracted
     - S
   * - THD, 0.8 V, 100 kHz, 46 dB range
     - -65.3 dB
     - at most -60 dB
     - ff_hot
     - extracted
     - S
   * - THD, 0.8 V, 100 kHz, 60 dB range
     - -60.9 dB
     - at most -50 dB
     - ff_hot
     - extracted
     - S
   * - phase margin, 46 dB range
     - 60.5 deg
     - at least 50 deg
     - ff_cold
     - extracted
     - S
   * - phase margin, 60 dB range
     - 84.3 deg
     - at least 50 deg
     - ff_cold
     - extracted
     - S
   * - phase margin, gate-bias loop
     - 70.6 deg
     - at least 50 deg
     - ff_cold
     - extracted
     - S
   * - bias start-up, to 2%
     - 52.7 us
     - at most 500 us
     - ff_hot
     - extracted
     - S
   * - supply power
     - 9.41 mW
     - at most 10 mW
     - tt only
     - extracted
     - S
   * - dynamic range, 46 dB range
     - 64.8 dB
     - at least 56 dB
     - ss_hot
     - model
     - S
   * - dynamic range, stretch
     - 64.8 dB, met
     - at least 60 dB
     - ss_hot
     - model
     - S
   * - model NF less transistors' NF
     - 0.008 dB
     - at most 1 dB
     - ss_hot
     - model, .noise
     - S
   * - OUT less S under mismatch, 60 dB
     - -12 to +42 mV
     - -100 to 100 mV
     - 30 samples, tt
     - extracted
     - S
   * - off switch's junction bias, cold start
     - 6.2 mV
     - at most 300 mV
     - ss_hot
     - extracted
     - S
   * - stage-1 saturation margin
     - 84.9 mV
     - at least 50 mV
     - ss_cold
     - extracted
     - S
   * - CAP's change, EN low for 100 us
     - 0.0047 mV
     - at most 0.1 mV
     - ss_cold
     - extracted
     - S
   * - wake-up to 10 mV after EN low for 200 us, 46 dB / 60 dB
     - 25.3 us / 128 us
     - at most 200 us
     - ss_hot / ss_cold
     - extracted
     - S
   * - wake-up to 10 mV after EN low for 10 ms, 46 dB / 60 dB
     - 51.2 us / 176 us
     - at most 200 us
     - ss_hot
     - extracted
     - S
   * - CAP's largest charge over an EN cycle, 200 us low
     - -0.22 nC
     - -0.5 to 0.5 nC
     - ff_hot (60 dB)
     - extracted
     - S
   * - CAP's largest charge over an EN cycle, 10 ms low
     - -0.494 nC
     - -0.5 to 0.5 nC
     - ff_cold (46 dB)
     - extracted
     - S
   * - VDD to OUT gain, 100 kHz, 60 dB range
     - -11.8 dB (-21.2 at tt), not met
     - at most -20 dB
     - ss_hot
     - extracted
     - S
   * - stage-2 sink's drain-gate voltage through an overload, 46 dB range
     - 1.92 V
     - at most 1.95 V
     - ff_cold
     - extracted
     - S
   * - phase margin, gate-bias shunt loop
     - 71.5 deg
     - at least 50 deg
     - ff_cold
     - extracted
     - S
   * - gate bias error, FVO less VREF
     - -0.83 to +1.31 mV
     - -5 to 5 mV
     - ff_hot, ff_cold
     - extracted
     - S
   * - gate-bias loop gain at 10 Hz
     - 34.1 dB
     - at least 25 dB
     - ff_hot
     - extracted
     - S
   * - gate bias at ff, 1.98 V, 105 C
     - 0.94 mV, 71.3 deg
     - 5 mV, 50 deg
     - that crossing
     - extracted
     - S
   * - VDD to OUT gain, 100 kHz, 46 dB range
     - -25.6 dB (-34.9 at tt)
     -
     - ss_hot
     - extracted
     - S
   * - VDD to OUT gain, 10 kHz
     - -8.7 dB (60 dB range), -22.4 dB (46 dB range)
     -
     - ff_hot
     - extracted
     - S
   * - OUT's DC point
     - 0.80 to 1.02 V
     -
     - ss_cold, ff_cold
     - extracted
     - D
   * - OUT's spread, 30 samples at tt
     - sigma 3.4 mV (46 dB), 14.4 mV (60 dB), 0.894 to 0.952 V at 60 dB
     -
     - tt
     - extracted
     - D
   * - supply current
     - 5.02 to 5.35 mA
     -
     - ff_cold
     - extracted
     - D
   * - supply current, EN low
     - 5.3 nA to 2.9 uA
     -
     - ff_cold
     - extracted
     - D
   * - IBIAS pin voltage at 10 uA
     - 0.574 to 0.682 V
     -
     - ff_hot, ss_cold
     - extracted
     - D
   * - EN pin current
     - 0 nA (no gate current in the kit's models)
     -
     - every corner
     - extracted
     - D
   * - PSRR at 100 kHz, either range
     - 71.9 dB (81.2 at tt)
     -
     - ss_hot
     - extracted
     - S
   * - EN recovery to 10 mV after EN low for 20 us, 200 us, 1 ms, 10 ms
     - 11, 12, 19, 30 us (46 dB); 34, 37, 63, 94 us (60 dB); CAP's largest charge -0.13 to -0.46 nC
     -
     - tt
     - extracted
     - D1
   * - overload recovery to 10 mV after 20 mV for 40 us at the input
     - 262 us (-20 mV), 250 us (+20 mV) in the 46 dB range, 332 us and 251 us in the 60 dB range
     -
     - tt
     - extracted
     - D2
   * - overload recovery after +20 mV then -20 mV, 40 us each
     - 192 us (46 dB), 296 us (60 dB)
     -
     - tt
     - extracted
     - D2
   * - power-up until OUT within 10 mV with 1 uF coupling
     - not run for this circuit (177 ms before the bias rework)
     -
     -
     -
     -
   * - optimum source resistance, 100 kHz
     - 1.13 to 1.50 kohm
     -
     - every corner
     - model
     - S
   * - F - 1 at the optimum, tt
     - 0.114 (0.47 dB) at 1 kohm
     -
     - tt only
     - .noise
     - R
   * - THD at 0.8 V, model
     - -66.5 dB (46), -62.9 dB (60)
     -
     - ff_hot
     - model
     - S
   * - largest output at -60 dB THD, 46 dB
     - above 1.08 V peak-to-peak (the largest swing run)
     -
     - ff_hot
     - model
     - S
   * - output noise, 10 to 500 kHz, 46 dB
     - 220 uV (model), 218 uV (.noise)
     -
     - ss_hot
     - model, .noise
     - S
   * - model NF less transistors' NF, 10 kHz to 500 kHz
     - 0.058 dB
     -
     - ff_hot, 10 kHz
     - model, .noise
     - S

Curves
------

The curves are drawn by ``make plots`` (``benches/plots.py``) from the
folders of the sign-off run (S) and from ``doc/rs_sweep.csv`` (R).

Gain against frequency at tt, from the model bench's AC run of the whole
amplifier and from the model:

.. image:: gain.png

Input noise density of the amplifier alone and noise figure from 50 ohm at
tt, 60 dB range, from ``.noise`` and from the model. The model follows
``.noise`` within 1% from 10 Hz to 10 MHz. Below a few kilohertz the noise rises
as the filters of the bias lines and CAP's corner let the reference's flicker
through:

.. image:: noise.png

F - 1 against the source resistance at 100 kHz and tt, 60 dB range, with
both sides of the model and the points of the ngspice sweep:

.. image:: source_resistance.png

THD at 100 kHz against the output level from the model at every corner, with
the transistors' THD at 0.8 V peak-to-peak as markers:

.. image:: thd.png

The drawn core, lusir_core, 303 x 214 um, from ``make layout-png``:

.. image:: lusir_core_layout.png

Noise
-----

At 100 kHz from 50 ohm the amplifier adds 1.06 nV/rtHz at tt to the source's
0.90 nV/rtHz (noise bench, S). The model bench splits it, as input-referred
density, into M1 at 0.71 nV/rtHz and stage 1 with its bias lines at 0.71, which
is mostly the degenerated folding sink; R_G adds the rest. As shares of
F - 1 = 1.40 at tt (``.noise`` of the schematic netlists): M1 0.62, the sink's
channel 0.25 and its degeneration 0.17, R_G with its contact heads 0.13, the
top source 0.08 and the fold cascode with its gate follower 0.08. The 3 dB
stretch figure is not met for this reason: M1 alone takes more than half of
what it allows.

F - 1 falls as 1/R_s on the left of the source-resistance curve, where the
gate, the string and the voltage noise at M1's gate sit, and rises with R_s on
the right, where the current noise into IN sits. That current comes from R_B
and from the gate bias's voltage noise through R_B. The optimum lies at 1.1 to
1.5 kohm over the corners (0.47 dB at 1 kohm at tt in the sweep), so the 50 ohm
detector sits about 25 times below it. A step-up transformer of about 1:5 in
turns would bring a 50 ohm source to the optimum, which is outside this IP.

The bias lines of stage 1 are filtered at 50 to 330 Hz, so their reference's
flicker noise and the filter resistors' own noise stay out of the band. At
10 kHz the noise figure is 7.0 to 8.3 dB over the corners, and the bias
block's share of F - 1 there is 0.77 to 1.22, mostly the NS and PT filter
resistors (S). Below a few kilohertz the noise rises steeply
(``doc/noise_spectrum_tt.csv``), which lies outside the band. These figures
hold once the bypass of the bias lines has ended: about 50 us after EN rises,
and about 3 ms after the first enable that follows power-up. While the bypass
is closed the lines carry the reference's noise unfiltered.

Distortion and dynamic range
----------------------------

The dynamic range is the largest output at -60 dB THD in the 46 dB range,
over the output noise from 10 kHz to 500 kHz with the 50 ohm source at 290 K.
Both come from the model. At every corner THD stays below -60 dB up to the
largest swing that the model's stage-2 run covers (1.08 to 1.18 V
peak-to-peak), so every figure is a lower bound.

================  ========  ===========  ==========  ===============  ===============
Corner            DR46      Output at    Output      THD 0.8 V,       THD 0.8 V,
                            -60 dB       noise       46 dB, model     46 dB, .tran
================  ========  ===========  ==========  ===============  ===============
tt                66.3 dB   1.15 V (*)   197 uV      -88.8 dB         -84.5 dB
ss_cold           66.7 dB   1.12 V (*)   183 uV      -87.7 dB         -84.1 dB
ss_hot            64.8 dB   1.08 V (*)   220 uV      -79.6 dB         -77.7 dB
ff_cold           67.4 dB   1.18 V (*)   178 uV      -96.2 dB         -85.5 dB
ff_hot            64.9 dB   1.08 V (*)   217 uV      -66.5 dB         -65.3 dB
================  ========  ===========  ==========  ===============  ===============

(*) the largest swing that the fit covers, with THD still below -60 dB.

Where the transistors distort most (ff_hot, ss_hot), the model reads 1 to 2 dB
less THD than the transient. Where they read about -84 dB (tt, ss_cold,
ff_cold), that is the circuit's own distortion, not a floor of the transient:
a transient with reltol 1e-5 and a 10 ns step moved the figure at tt by
0.06 dB (design notes, distortion in the model). The model's output noise is
0.7 to 0.9% above the ``.noise`` integral at every corner.

The model
---------

``lusir/model.py`` carries the quantities as equations, and the model bench
(``benches/model.py``, the ``model`` bench of ``signoff/lusir.toml``) takes
their parameters from block runs at the same corner:

- M1's g_m, g_ds, C_in and gate-referred noise spectrum from lusir_core,
  extracted, with its pins held at the amplifier's operating point;
  gamma and the flicker term are fitted to that spectrum.
- R_G and R_F of each range, and the string's large-signal curve, from the
  same core run, with the board's metal, bond and ESR in series with R_G.
- Stage 1 with its bias lines, loaded by M1's small-signal model and by the
  string with OUT held, from lusir_bias, lusir_gatebias and lusir_stage1:
  ``.noise`` of the current at X referred to M1's gate gives the lines' noise
  with every correlation, since the S source and the sink share their
  reference, and the current noise into IN.
- The main loop's return ratio by double injection at the FB pair, fitted
  with the pair of CAP, the dominant pole, a doublet and an output pole pair.
- Stage 2's inverse polynomial from a transient with X driven, its
  admittances at the harmonics, and stage 1's output current against X.

The noise factor is F = 1 + (T/T0)(r_g + R_G)/R_s + e_n^2/(4kT0 R_s) +
e_n^2 (2 pi f C_in)^2 R_s/(4kT0) + i_n^2 R_s/(4kT0), where R_G is the
string's noise resistance seen at the input (R_G in parallel with R_F), e_n^2
is M1's 4kT gamma/g_m with its flicker plus stage 1's measured spectrum at
the gate, and i_n is the current noise into IN.
The same bench runs ``.noise`` of the whole amplifier, and the model's NF at
100 kHz from 50 ohm agrees with it at every corner:

================  ==========  ============  ==========  ==========  ==========
Corner            NF model    NF .noise     Difference  Gain 46     Gain 60
                                                        error       error
================  ==========  ============  ==========  ==========  ==========
tt                3.78 dB     3.79 dB       0.005 dB    +0.07 dB    +0.07 dB
ss_cold           3.15 dB     3.16 dB       0.005 dB    +0.08 dB    +0.07 dB
ss_hot            4.67 dB     4.68 dB       0.008 dB    +0.06 dB    +0.06 dB
ff_cold           2.98 dB     2.98 dB       0.001 dB    +0.07 dB    +0.06 dB
ff_hot            4.66 dB     4.67 dB       0.006 dB    +0.06 dB    +0.06 dB
================  ==========  ============  ==========  ==========  ==========

Over the band the model's NF stays within 0.06 dB of ``.noise`` from 10 kHz
to 500 kHz at every corner, the largest gap being at 10 kHz at ff_hot, where
stage 2's sink and its N2 line add about 0.08 of F - 1 that the model leaves
out.

The gain errors are the model's gain at 100 kHz less that of the same
bench's AC run. The loop fit is within 1.4 dB and 5.1 degrees wherever the
loop gain is above -20 dB. Its largest errors sit at 13 to 50 MHz in the
46 dB range, around that range's -3 dB point, and at 8 to 25 kHz in the 60 dB
range, where the doublet is. The model's -3 dB frequency runs 6 to 10% above
the ac bench's in the 46 dB range and 1 to 2% above it in the 60 dB range. These loop-fit figures come from the sign-off run of commit 26239ca, before
the bias rework, and were not read again for this circuit.

Application notes
-----------------

Wake-up from EN. While EN is low every current stops, and CAP, IN and the
bias lines of stage 1 keep their charge. When EN rises, stage 1 starts at
once from the held lines. About 6 us later a bypass joins each line to its
reference for about 40 us, which sets right what the line lost while EN was
low, and the lines are then filtered again. OUT is back within 10 mV of its
operating point 3 to 51 us after EN rises in the 46 dB range and 29 to
176 us in the 60 dB range, after EN was low for 200 us or 10 ms, and CAP
departs from its level by at most 0.49 nC (49 uV) on the way (S). The noise
figures hold once the bypass has ended, about 50 us after EN rises. At the
five corners of the specification's table, a system that gates LUSIR can use
OUT 200 us after EN rises. With fast NMOS and slow PMOS at 105 C, the 60 dB
range fails to recover within 200 us after EN has been low for 10 ms, a
corner that the recovery bench does not run.

After power-up the first enable holds the bypass for about 3 ms while CAP
charges. IN charges through R_B and the coupling capacitor with a time
constant of 40 ms for 1 uF, and OUT follows IN in the 46 dB range, so OUT is
usable only after some 150 ms (177 ms at ss_hot in the datasheet runs of the
circuit before the bias rework; the power-up run was not repeated for this
circuit). A smaller coupling capacitor shortens this in proportion and raises
the low-frequency corner of the input network.

Overload. A 20 mV step at the input drives OUT to a rail and charges CAP
through the string. At tt OUT is back within 10 mV of its level 262 us after
-20 mV for 40 us and 250 us after +20 mV for 40 us in the 46 dB range, and
332 us and 251 us in the 60 dB range. After +20 mV and then -20 mV, 40 us
each, it takes 192 us and 296 us (D2). Times run from the end of the last
input edge.

Supply. A ripple on VDD reaches OUT 21.2 dB down at 100 kHz in the 60 dB
range at tt, but only 11.8 dB down at ss_hot, and 25.6 to 34.9 dB down in the
46 dB range. Referred to the input that is a PSRR of 71.9 to 81.2 dB at
100 kHz (S). The row of the project's own that holds VDD to OUT at -20 dB or
less at 100 kHz in the 60 dB range is met at tt and ff_cold only. The path
that remains is the output stage's own: its PMOS driver's source is VDD,
while the Miller capacitor and C_K tie its gate to nodes that do not follow
VDD (design notes, supply rejection). The supply should be filtered to the
level that the application's noise allows.

The capacitor on CAP. The string's ground leg, R_G of 4.7 ohm, must return
to a node at the DC level of M1's source, near VDD/2, whose impedance stays
well under R_G and whose noise stays well under the source's own
0.9 nV/rtHz from 10 kHz up. A DC servo can set that level but cannot be that
node. An amplifier that could would itself need about 0.3 nV/rtHz, which
takes a g_m near 120 mS, about 7.5 mA or 13.5 mW on its own, beyond the
10 mW that the specification allows for the whole IP. Returning R_G to VSS
instead would need an NMOS input device, which the specification does not
allow. The 10 uF capacitor therefore stays on the board.
