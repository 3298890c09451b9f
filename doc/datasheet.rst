LUSIR datasheet
===============

LUSIR is a low-noise preamplifier IP on SKY130 for a photoconductive infrared
detector with a 50 ohm source resistance. It amplifies by 46 dB or 60 dB, set
by the RANGE pin, over more than 500 kHz, and adds 3.8 to 5.7 dB to the
source's own noise at 100 kHz.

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
EN       logic input    1 enables; 0 stops every current and holds CAP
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
stated range. The supply range stays as specified.

Figures
-------

Each figure names its run. The sign-off run (S in the table) is ``signoff run
signoff/lusir.toml`` on commit 26239ca, at the five corners of the
specification's table: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot
(1.62 V, 105 C), ff_cold (1.98 V, -40 C) and ff_hot (1.62 V, 105 C), with res
and cap high at ss and low at ff. In it lusir_core is simulated from its drawn
layout with extracted capacitance (extracted in the table) and the other
blocks from their schematics with estimated wire loads. Mismatch runs 30
fixed-seed samples at tt. Model figures come from the model bench of the same
run (see the model below). The datasheet runs (D) are ``make datasheet-runs``
on commit 66a3f1f, recorded in ``doc/datasheet_runs.rst``, and the sweep (R)
is ``make rs-sweep`` on commit 2863ce7, recorded in ``doc/rs_sweep.csv``. The
bench runs (B) are single runs of one bench at one corner, ``signoff sim
signoff/lusir.toml BENCH --corner CORNER`` for the noise bench on commits
613e686 (tt, ss_hot, ff_hot) and e108aa8 (ss_cold, ff_cold) and for the
recovery and psrr benches on commit e108aa8, and ``signoff
sim benches/datasheet.toml BENCH --corner tt`` for the ds_wakeup and
ds_overload benches on commit e108aa8. Every one of these commits carries the
same circuit as 26239ca. The rows marked B will be refreshed by the next
sign-off run and ``make datasheet-runs``. Every noise figure comes from
ngspice's ``.noise``, with the source's share moved to 290 K. A row is held at
every corner unless its worst corner says otherwise, and figures without a
limit are not rows.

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
     - 0.804 V
     - 0.755 to 0.848 V
     - tt only
     - extracted
     - S
   * - output at 0.4 mV in, 60 dB range
     - 0.787 to 0.806 V
     - 0.755 to 0.848 V
     - ff_hot
     - extracted
     - S
   * - noise figure, 100 kHz, 60 dB range
     - 5.69 dB (4.61 at tt)
     - at most 7 dB
     - ff_hot
     - extracted, .noise
     - S
   * - noise figure at tt, stretch
     - 4.61 dB, not met
     - at most 3 dB
     - tt only
     - extracted, .noise
     - S
   * - noise figure, 10 kHz, 60 dB range
     - 22.4 dB (21.2 at tt), not met
     - at most 10 dB
     - ff_hot
     - extracted, .noise
     - B
   * - noise figure, 500 kHz, 60 dB range
     - 4.12 dB (3.11 at tt)
     - at most 7 dB
     - ff_hot
     - extracted, .noise
     - B
   * - bias block's share of F - 1, 10 kHz
     - 167 (127 at tt), not met
     - at most 1.5
     - ff_hot
     - extracted, .noise
     - B
   * - M1's gate resistance
     - 0.26 ohm
     - at most 5 ohm
     - ss_cold
     - from the drawing
     - S
   * - gain, 46 dB range
     - 46.12 to 46.24 dB
     - 45.5 to 46.5 dB
     - ss_hot
     - extracted
     - S
   * - gain, 60 dB range
     - 59.89 to 60.08 dB
     - 59.5 to 60.5 dB
     - ff_hot
     - extracted
     - S
   * - gain under mismatch, 46 dB range
     - 46.15 to 46.25 dB
     - 45.5 to 46.5 dB
     - 30 samples, tt
     - extracted
     - S
   * - gain under mismatch, 60 dB range
     - 60.03 to 60.10 dB
     - 59.5 to 60.5 dB
     - 30 samples, tt
     - extracted
     - S
   * - -3 dB frequency, 46 dB range
     - 13.6 MHz
     - at least 500 kHz
     - ss_hot
     - extracted
     - S
   * - -3 dB frequency, 60 dB range
     - 1.92 MHz
     - at least 500 kHz
     - ss_hot
     - extracted
     - S
   * - THD, 0.8 V, 100 kHz, 46 dB range
     - -62.6 dB
     - at most -60 dB
     - ff_hot
     - extracted
     - S
   * - THD, 0.8 V, 100 kHz, 60 dB range
     - -61.2 dB
     - at most -50 dB
     - ff_hot
     - extracted
     - S
   * - phase margin, 46 dB range
     - 61.4 deg
     - at least 50 deg
     - ff_cold
     - extracted
     - S
   * - phase margin, 60 dB range
     - 83.8 deg
     - at least 50 deg
     - ff_cold
     - extracted
     - S
   * - phase margin, gate-bias loop
     - 71.8 deg
     - at least 50 deg
     - ff_hot
     - extracted
     - S
   * - bias start-up, to 2%
     - 359 us
     - at most 500 us
     - ss_hot
     - extracted
     - S
   * - supply power
     - 9.41 mW
     - at most 10 mW
     - tt only
     - extracted
     - S
   * - dynamic range, 46 dB range
     - 61.8 dB
     - at least 56 dB
     - ff_hot
     - model
     - S
   * - dynamic range, stretch
     - 61.8 dB, met
     - at least 60 dB
     - ff_hot
     - model
     - S
   * - model NF less transistors' NF
     - 0.13 dB
     - at most 1 dB
     - ss_hot
     - model, .noise
     - S
   * - OUT less S under mismatch, 60 dB
     - -17 to +35 mV
     - -100 to 100 mV
     - 30 samples, tt
     - extracted
     - S
   * - off switch's junction bias, cold start
     - 5.8 mV
     - at most 300 mV
     - ss_hot
     - extracted
     - S
   * - stage-1 saturation margin
     - 84.5 mV
     - at least 50 mV
     - ss_cold
     - extracted
     - S
   * - CAP's change, EN low for 100 us
     - 0.076 mV
     - at most 0.1 mV
     - ff_hot
     - extracted
     - S
   * - wake-up to 10 mV after EN is low for 200 us or 10 ms, either range
     - more than 500 us, not met
     - at most 200 us
     - tt, the only corner run
     - extracted
     - B
   * - CAP's charge over that EN cycle
     - not measured, OUT unsettled at the record's end (+5.04 to +5.07 nC in the 2 ms records of ds_wakeup)
     - -0.5 to 0.5 nC
     - tt, the only corner run
     - extracted
     - B
   * - VDD to OUT gain, 100 kHz, 60 dB range
     - -2.83 dB, not met
     - at most -20 dB
     - tt, the only corner run
     - extracted
     - B
   * - stage-2 sink's drain-gate voltage through an overload
     - 1.92 V
     - at most 1.95 V
     - ff_cold
     - extracted
     - S
   * - phase margin, gate-bias shunt loop
     - 72.7 deg
     - at least 50 deg
     - ff_cold
     - extracted
     - S
   * - gate bias error, FVO less VREF
     - -0.83 to +1.31 mV
     - -5 to 5 mV
     - ff_cold
     - extracted
     - S
   * - gate-bias loop gain at 10 Hz
     - 34.1 dB
     - at least 25 dB
     - ff_hot
     - extracted
     - S
   * - gate bias at ff, 1.98 V, 105 C
     - 0.94 mV, 70.5 deg
     - 5 mV, 50 deg
     - that crossing
     - extracted
     - S
   * - OUT's DC point
     - 0.80 to 1.02 V
     -  
     - ss_cold, ff_cold
     - extracted
     - D
   * - OUT's spread, 30 samples at tt
     - sigma 2.9 mV (46 dB), 12.6 mV (60 dB), 0.889 to 0.944 V at 60 dB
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
     - 0.6 to 432 nA
     -  
     - ff_hot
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
     - 60.6 dB
     -  
     - ss_cold
     - extracted
     - D
   * - VDD to OUT gain, 100 kHz, 46 dB range
     - -16.7 dB
     -  
     - tt
     - extracted
     - B
   * - VDD to OUT gain, 10 kHz
     - +1.96 dB (60 dB range), -11.9 dB (46 dB range)
     -  
     - tt
     - extracted
     - B
   * - recovery after EN, to 10 mV
     - 786 us (46 dB), 1340 us (60 dB)
     -  
     - ss_hot
     - extracted
     - D
   * - EN recovery to 10 mV after EN low for 20 us, 200 us, 1 ms, 10 ms
     - 668 to 672 us (46 dB), 997 to 999 us (60 dB), the same for every low time
     -  
     - tt
     - extracted
     - B
   * - overload recovery to 10 mV after 20 mV for 40 us at the input
     - 246 us (-20 mV), 365 us (+20 mV) in the 46 dB range, 322 us and 335 us in the 60 dB range
     -  
     - tt
     - extracted
     - B
   * - overload recovery after +20 mV then -20 mV, 40 us each
     - 207 us (46 dB), 274 us (60 dB)
     -  
     - tt
     - extracted
     - B
   * - power-up until OUT within 10 mV with 1 uF coupling
     - 177 ms (46 dB), 93 ms (60 dB)
     -  
     - ss_hot
     - schematic (tt also extracted)
     - D
   * - optimum source resistance, 100 kHz
     - 1.04 to 1.18 kohm
     -  
     - every corner
     - model
     - S
   * - F - 1 at the optimum, tt
     - 0.173 (0.69 dB) at 1 kohm
     -  
     - tt only
     - .noise
     - R
   * - THD at 0.8 V, model
     - -63.7 dB (46), -62.2 (60)
     -  
     - ff_hot
     - model
     - S
   * - largest output at -60 dB THD, 46 dB
     - 1.03 V peak-to-peak
     -  
     - ff_hot
     - model
     - S
   * - output noise, 10 to 500 kHz, 46 dB
     - 298 uV (model), 289 uV (.noise)
     -  
     - ff_hot
     - model, .noise
     - S

Curves
------

The curves are drawn by ``make plots`` (``benches/plots.py``) from the
folders of the sign-off run of commit 26239ca and from ``doc/rs_sweep.csv``.

Gain against frequency at tt, from the model bench's AC run of the whole
amplifier and from the model:

.. image:: gain.png

Input noise density of the amplifier alone and noise figure from 50 ohm at
tt, 60 dB range, from ``.noise`` and from the model. Below about 2 kHz the
model reads more than the transistors. The cause was not traced, since the
band of the dynamic range starts at 10 kHz:

.. image:: noise.png

F - 1 against the source resistance at 100 kHz and tt, 60 dB range, with
both sides of the model and the points of the ngspice sweep:

.. image:: source_resistance.png

THD at 100 kHz against the output level from the model at every corner, with
the transistors' THD at 0.8 V peak-to-peak as markers:

.. image:: thd.png

The drawn core, lusir_core, 303 x 214 um:

.. image:: lusir_core_layout.png

Noise
-----

At 100 kHz from 50 ohm the amplifier adds 1.23 nV/rtHz at tt to the source's
0.90 nV/rtHz. The ``.noise`` breakdown of the model bench splits it, as
input-referred density at tt, into the core at 0.76 nV/rtHz (M1 with its
flicker, R_G and R_F), lusir_bias at 0.70 and lusir_stage1 at 0.66 (the
folding sink and its lines), with the gate bias, stage 2 and the board parts
below 0.08 each. The 3 dB stretch figure is not met for this reason: the sink
and its reference carry as much noise as M1.

F - 1 falls as 1/R_s on the left of the source-resistance curve, where the
gate, the string and the voltage noise at M1's gate sit, and rises with R_s on
the right, where the current noise into IN sits. That current comes from R_B
and from the gate bias's voltage noise through R_B. The input capacitance
term is more than three orders below it at 10 kohm, where the model gives
F - 1 = 0.747 against 0.753 from the sweep. The optimum lies near 1.1 kohm at
every corner (0.69 dB at tt in the sweep), so the 50 ohm detector sits 22
times below it, where F - 1 is 1.9 (4.61 dB) at tt. A step-up transformer of
about 1:4.7 in turns would bring a 50 ohm source to the optimum, which is
outside this IP.

Below about 50 kHz the noise of the bias lines rises above M1's, as their
filters roll off only above a few kilohertz. At tt the noise figure is 21 dB
at 10 kHz and 41 dB at 1 kHz (``doc/noise_spectrum_tt.csv``). The dynamic
range pays 2.8 dB for it at tt (design notes, noise below the band).

The noise bench therefore also holds the edges of the band, at most 10 dB at
10 kHz and at most 7 dB at 500 kHz. At 10 kHz it adds up the input-referred
noise of every generator inside lusir_bias, as a share of F - 1, and that
share must stay at 1.5 or less. At tt the share is 127 of F - 1 = 131. The
reference devices xr0 and xl1 give 64 and 37, mostly flicker, and the NS and
PT filter resistors 11.1 and 8.2 (B). The 500 kHz figure is met at every
corner, the other two are not met yet.

Distortion and dynamic range
----------------------------

The dynamic range is the largest output at -60 dB THD in the 46 dB range,
over the output noise from 10 kHz to 500 kHz with the 50 ohm source at 290 K.
Both come from the model. At four corners THD stays below -60 dB up to the
largest swing that the model's stage-2 run covers (1.08 to 1.18 V
peak-to-peak), so the figure there is a lower bound. At ff_hot, where the
driver of stage 2 runs near weak inversion, -60 dB is reached at 1.03 V.

================  ========  ===========  ==========  ===============  ===============
Corner            DR46      Output at    Output      THD 0.8 V,       THD 0.8 V,
                            -60 dB       noise       46 dB, model     46 dB, .tran
================  ========  ===========  ==========  ===============  ===============
tt                63.7 dB   1.15 V (*)   267 uV      -87.3 dB         -82.9 dB
ss_cold           64.4 dB   1.13 V (*)   242 uV      -87.8 dB         -82.7 dB
ss_hot            62.8 dB   1.08 V (*)   277 uV      -79.2 dB         -77.2 dB
ff_cold           64.1 dB   1.18 V (*)   260 uV      -93.6 dB         -83.6 dB
ff_hot            61.8 dB   1.03 V       298 uV      -63.7 dB         -62.6 dB
================  ========  ===========  ==========  ===============  ===============

(*) the largest swing that the fit covers, with THD still below -60 dB.

Where the transistors distort most (ff_hot, ss_hot), the model reads 1 to 2 dB
less THD than the transient. Where they read about -83 dB (tt, ss_cold,
ff_cold), that is the circuit's own distortion, with H2 at -84.4 dBc and H3
at -88.3 dBc at tt, and the model reads 4 to 10 dB less. A transient with
reltol 1e-5 and a 10 ns step moved the figure at tt by 0.06 dB (design notes,
distortion in the model). The model's
output noise is 2.6 to 5.1% above the ``.noise`` integral at every corner.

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
- The current noise that M1 must carry for the folding sink and X's source,
  the current noise into S and into IN, from lusir_bias, lusir_gatebias and
  lusir_stage1 with S, D1, X and IN held.
- The main loop's return ratio by double injection at the FB pair, fitted
  with the pair of CAP, the dominant pole, a doublet and an output pole pair.
- Stage 2's inverse polynomial from a transient with X driven, its
  admittances at the harmonics, and stage 1's output current against X.

The noise factor is F = 1 + (T/T0)(r_g + R_G)/R_s + e_n^2/(4kT0 R_s) +
e_n^2 (2 pi f C_in)^2 R_s/(4kT0) + i_n^2 R_s/(4kT0), where R_G is the
string's noise resistance seen at the input (R_G in parallel with R_F), e_n^2
is M1's 4kT gamma/g_m with its flicker plus the sink's and S source's noise
referred through 1/g_m and the string, and i_n is the current noise into IN.
The same bench runs ``.noise`` of the whole amplifier, and the model's NF at
100 kHz from 50 ohm agrees with it at every corner:

================  ==========  ============  ==========  ==========  ==========
Corner            NF model    NF .noise     Difference  Gain 46     Gain 60
                                                        error       error
================  ==========  ============  ==========  ==========  ==========
tt                4.56 dB     4.61 dB       0.05 dB     +0.07 dB    +0.08 dB
ss_cold           3.74 dB     3.78 dB       0.04 dB     +0.08 dB    +0.08 dB
ss_hot            5.18 dB     5.31 dB       0.13 dB     +0.06 dB    +0.07 dB
ff_cold           3.98 dB     3.96 dB       0.02 dB     +0.07 dB    +0.07 dB
ff_hot            5.60 dB     5.69 dB       0.09 dB     +0.07 dB    +0.07 dB
================  ==========  ============  ==========  ==========  ==========

The gain errors are the model's gain at 100 kHz less that of the same
bench's AC run. The loop fit is within 1.4 dB and 5.1 degrees wherever the
loop gain is above -20 dB. Its largest errors sit at 13 to 50 MHz in the
46 dB range, around that range's -3 dB point, and at 8 to 25 kHz in the 60 dB
range, where the doublet is. The model's -3 dB frequency runs 6 to 10% above
the ac bench's in the 46 dB range and 1 to 2% above it in the 60 dB range.

Application notes
-----------------

Recovery after EN. While EN is low every current stops and CAP holds its
charge to within 0.08 mV over 100 us. When EN rises, the bias lines return
over about 200 us and OUT swings close to the rails before settling, for 0.6
to 1.3 ms in all (design notes, recovery after EN and power-up settling).
How long EN was low hardly matters. At tt OUT is back within 10 mV 668 to
672 us after EN rises in the 46 dB range and 997 to 999 us in the 60 dB
range, whether EN was low for 20 us or 10 ms (B). Each cycle leaves CAP about
0.5 mV high (+5.05 nC), which decays with IN's 40 ms time constant and moves
OUT by well under 10 mV. A system that gates LUSIR should blank OUT for
1.5 ms after EN rises. The rows of the project's own that hold the wake-up
to 200 us and the charge to 0.5 nC are not met yet.

Overload. A 20 mV step at the input drives OUT to a rail and charges CAP
through the string. At tt OUT is back within 10 mV of its level 246 us after
-20 mV for 40 us and 365 us after +20 mV for 40 us in the 46 dB range, and
322 us and 335 us in the 60 dB range. After +20 mV and then -20 mV, 40 us
each, it takes 207 us and 274 us (B). Times run from the end of the last
input edge.

Power-up. CAP charges from the S source in a few milliseconds, and IN charges
through R_B and the coupling capacitor with a time constant of 40 ms for
1 uF. OUT follows IN in the 46 dB range and is within 10 mV after 120 to
177 ms. A smaller coupling capacitor shortens this in proportion and raises
the low-frequency corner of the input network.

Supply. A ripple on VDD reaches OUT 2.8 dB down at 100 kHz in the 60 dB
range and 16.7 dB down in the 46 dB range, and 2.0 dB up and 11.9 dB down at
10 kHz, at tt with EN tied to VDD (B). Referred to the input that is a PSRR of
62.9 dB at 100 kHz and 57.7 dB at 10 kHz at tt, and at least 60.6 dB at
100 kHz over the corners (D). Supply ripple therefore reaches OUT nearly at
full size in the 60 dB range, and the supply should be filtered to the level
that the application's noise allows. The row of the project's own that holds
VDD to OUT at -20 dB or less at 100 kHz in the 60 dB range is not met yet.

The capacitor on CAP. The string's ground leg, R_G of 4.7 ohm, must return
to a node at the DC level of M1's source, near VDD/2, whose impedance stays
well under R_G and whose noise stays well under the source's own
0.9 nV/rtHz from 10 kHz up. A DC servo can set that level but cannot be that
node. An amplifier that could would itself need about 0.3 nV/rtHz, which
takes a g_m near 120 mS, about 7.5 mA or 13.5 mW on its own, beyond the
10 mW that the specification allows for the whole IP. Returning R_G to VSS
instead would need an NMOS input device, which the specification does not
allow. The 10 uF capacitor therefore stays on the board.
