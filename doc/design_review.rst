Design review
=============

The plan was reviewed before design started, by reviewers who saw only the
specification and the plan, and later by a second reading of the same
documents. Each line below is a failing case that a reviewer could show, with
its fix and the bench that now covers it. Rows 1 to 9 come from the first
review, rows 10 to 12 from the second. Rows 13 to 16 were found at the review
of the four-corner circuit against a fifth corner (ff, 1.62 V, 105 C), and
rows 17 to 21 at the reading of the changed output stage, rows 22 to 30 at
the reading of the changed stage 1 and rows 31 to 35 at the reading of the
changed gate bias. Each reading saw only the specification
and the changed plan, and worked by hand arithmetic and single-device runs.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A standard ``pfet_01v8`` as M1 needs about 1.07 V of V_SG at 2 mA, so
       with S at VDD/2 its gate would sit below VSS and the gate-bias loop
       would saturate.
     - serious
     - M1 and its replica are ``pfet_01v8_lvt``, L 0.5 um, 16 mm wide, with
       V_SG near 0.40 V at tt. The FVF output reaches down to about 0.1 V.
     - function bench at every corner (prints GB and S)
   * - 2
     - At VDD/2 a range switch has almost no overdrive at ss_cold, so a switch
       sized at tt moves gain46 by 0.4 dB or more and distorts the feedback.
     - serious
     - Low-Vt NMOS (400/0.15) and PMOS (400/0.35) at the S end, bodies on S
       while on, sized at ss_cold for 9 ohm against a 1250 ohm branch.
     - ac and thd benches, gain46 and thd46 at ss_cold
   * - 3
     - The fold stack does not close at ss_cold with a standard-Vt driver and
       D1 near 0.3 V.
     - serious
     - Low-Vt stage-2 driver, D1 between 0.41 V (ss_hot) and 0.63 V
       (ff_cold), set by a follower on S. Every stage-1 device keeps 74 mV or
       more of saturation margin at every corner.
     - function bench prints every stage-1 headroom at every corner
   * - 4
     - Unfiltered bias lines multiply their reference noise into the sink and
       set the noise figure near 8.5 dB.
     - serious
     - Every stage-1 gate line is filtered, the sink line most heavily.
     - noise bench with the whole bias block
   * - 5
     - R_G's straps and the CAP route are invisible to capacitance-only
       extraction and move the gain by 0.4 dB.
     - serious
     - R_G is centred on 0.12 ohm of metal, bond and ESR, which the benches
       carry as explicit resistors. The metal value is an estimate until the
       core is drawn.
     - ac bench (metal estimate), then the extracted core
   * - 6
     - 40 mS from M1 at 2.0 mA is out of reach.
     - moderate
     - I_S is 2.5 mA. M1 gives 42 mS at tt and 37 mS at ss_hot.
     - noise, ac and power benches
   * - 7
     - The input pole (R_s + r_g) times the gate capacitance was missing from
       the phase-margin budget.
     - moderate
     - The loop bench keeps the 50 ohm source and the coupling network on IN.
     - loop bench, pm46 and pm60 at ff_cold
   * - 8
     - A start-up row on every bias current fails while CAP charges for 4 ms.
     - moderate
     - The row takes the bias outputs and GB only, within 500 us.
     - startup bench at every corner
   * - 9
     - A THD run needs 300 us of lead-in, and a large extracted array is slow.
     - moderate
     - Transients start from the operating point, M1 has 992 fingers, benches
       save only what they measure.
     - CI time
   * - 10
     - The off range switch has its body junctions forward-biased in the 60 dB
       range, by up to 0.4 V at full swing and by the whole supply at
       power-up while CAP is at 0 V.
     - serious
     - The switch bodies are on S only while the switch is on. Off, the
       n-well goes to VDD and the p-well to VSS.
     - startup bench in the 60 dB range prints the largest forward bias
   * - 11
     - No row holds the output's DC point under mismatch, though a 2% current
       imbalance moves OUT by 250 mV in the 60 dB range.
     - serious
     - The ac bench prints OUT's offset from S, and a project row holds every
       mismatch sample to 100 mV.
     - ac bench, row out_offset_mismatch
   * - 12
     - The gate-line filter resistors make noise of their own, which a corner
       frequency alone does not bound, and a long filter misses the start-up
       row.
     - serious
     - The filter resistors' noise is in the budget, as sqrt(4kT/R)/(2 pi f C)
       at 100 kHz, so each line is sized by R times C squared under the
       start-up bound on R times C. The NS line has the most capacitance, the
       sink replicas take the unfiltered lines so that only one filter stands
       in the start-up, and the sink is long and wide for low gm and flicker.
     - noise and startup benches at every corner
   * - 13
     - At fast or typical process and 105 C on 1.62 V, D1 falls to 0.24 to
       0.34 V. The folding sink and the top source leave saturation, OUT
       goes to the rail at ff_hot and gain60 reads 6.6 dB.
     - serious
     - The cascode's gate is one NMOS diode above S, body on S in a deep
       n-well, so M1's V_SD is a difference of two NMOS gate voltages and
       stays near 0.3 V. The sink is degenerated and W/L 20, the cascode
       four times wider, and the top source W/L 5 at L 8 um.
     - function bench, row stage1_margin (at least 50 mV on every stage-1
       device) at every corner, and the crossings run
   * - 14
     - THD46 is set by the output stage, not by the fold cascode. The string
       loads OUT with 1 kohm, the class-A driver swings 0.4 mA about 1.8 mA,
       and the loop gain left at 200 kHz cannot hold its square law: -59.9 dB
       at ss_hot and -57.7 dB at ss, 105 C, 1.98 V with res low.
     - serious
     - The sink's gate is driven from X through 30 pF as well as biased from
       N2 through 300 kohm, which doubles stage 2's transconductance at
       100 kHz and cancels part of the second harmonic. The stage stays
       class A and the power is unchanged.
     - thd bench, thd46 at every corner, and the crossings run
   * - 15
     - The THD bench drove a fixed input, so OUT was 0.828 V peak-to-peak at
       ss_hot instead of 0.8 V.
     - moderate
     - Each range's input is set from an ac point of the same run, and the
       bench prints the output level.
     - thd bench, rows thd_level46 and thd_level60 (0.8 V within 1%)
   * - 16
     - The noise figure was read with the source at 317 K, because ngspice
       offsets a resistor's instance temperature by TNOM in ``.noise``. Every
       NF was high by 0.09 in F.
     - moderate
     - The source follows the circuit temperature. Its own input-referred
       share is taken from the per-generator output and replaced by 4kT0Rs at
       290 K.
     - noise bench, row noise_source_share (1 within 0.001) at every corner
   * - 17
     - With EN falling, X jumps to VDD and C_K kicks the sink's gate up by
       0.3 to 0.6 V. The sink then pulls OUT down alone and drains 0.7 mV
       from CAP, which returns as up to 0.2 V at OUT after EN rises.
     - moderate
     - An ENB-driven NMOS pulls the sink's gate to VSS while disabled.
     - enable bench, row enable_cap_hold (at most 0.1 mV) at every corner
   * - 18
     - After a long overload the sink's gate has no DC path but R_K and swings
       about N2 far enough to take the sink's V_DG past 1.95 V, the top of the
       models' stated range.
     - moderate
     - Back-to-back low-Vt diodes from the gate to N2 bound the swing. They
       carry nothing at the 10 mV that the gate moves in normal use.
     - overload bench, row overload_sink_gate (at most 1.95 V) at every
       corner, 46 dB range only
   * - 19
     - The changed stage's first figures left out the ff_hot corner and the
       60 dB range's THD.
     - minor
     - Every row runs at all five corners.
     - whole sign-off run
   * - 20
     - The plan's power table still gives stage 2 1.5 mA and 8.1 mW in all,
       while the circuit draws 9.35 mW at tt.
     - minor
     - The README gives the measured power. The plan is not changed by the
       project.
     - power bench at tt
   * - 21
     - The changed stage's reasoning claimed that most of the second harmonic
       cancels. C_K passes only 0.58 to 0.67 of X's swing to the sink's gate,
       so about a third cancels and the doubled transconductance does the
       rest.
     - minor
     - The design note and the schematic's comment say so, so that nobody
       tunes C_K for a cancellation it cannot reach.
     - thd bench, thd46 at every corner; the model bench's thd46_model_db,
       which takes the sink's drive from the stage-2 block run
   * - 22
     - OUT's offset budget of 100 mV at 3 sigma is missed at every corner:
       the S-source units and their eight replicas give 85 to 123 mV at
       3 sigma before any systematic term.
     - moderate
     - Every unit on the PS line is W 60, L 6, four times the gate at the same
       W/L. Over 30 samples the offset went from -63/+69 mV to -21/+42 mV at
       tt, and to -44/+27 mV at ss_cold.
     - ac bench, row out_offset_mismatch at tt; ``signoff sim`` of the ac
       bench at ss_cold for the other corner
   * - 23
     - The NCL feed, read as cascoded like the S source, has 0.30 V at ss_cold
       where it needs 0.42 V, and gives 1 uA a unit less than its replicas.
     - moderate
     - None needed. The feed in the circuit is four plain S-source units with
       no cascode, and they keep 84 mV of margin at ss_cold. Their current
       against the cascoded replicas is part of the measured offset.
     - function bench, row stage1_margin (the feed is listed)
   * - 24
     - The NS filter resistor alone adds 0.11 to 0.17 to F - 1, above the
       plan's 0.05 for every gate line together.
     - moderate
     - None. A quieter line needs more than 1.3 nF of filter within the
       start-up row. The binding NF holds at every corner (5.72 dB at
       ff_hot), and the 3 dB stretch stays unmet.
     - noise and startup benches at every corner
   * - 25
     - The noise budget was not recomputed for the changed stage.
     - moderate
     - The design notes carry the ``.noise`` breakdown at tt, and the model
       bench now prints it by block at every corner.
     - model bench, figures budget_*_nv and en_sink_nv at every corner, row
       model_nf
   * - 26
     - The fold cascode at L = 3 um puts the fold's -45 degree point at 33 to
       53 MHz, below the plan's rule of eight times the crossover, for 4 to
       6 degrees of margin.
     - moderate
     - None. The loop bench measures the margin with that cascode: pm46 is
       61.4 deg at ff_cold, against 50 deg.
     - loop bench, pm46 and pm60 at every corner
   * - 27
     - D1 follows S with a gain of only 0.83 to 0.85, because the fold
       cascode's body is on VSS, which leaves about -0.1 dB of gain error.
     - minor
     - None. The gain rows hold it (46.12 to 46.24 dB and 59.89 to
       60.08 dB), and the 33rd unit of R_G centres both ranges.
     - ac bench, gain46 and gain60 at every corner and under mismatch
   * - 28
     - With EN rising and CAP charged, the S source turns on before the
       slower NS line, so 2.5 mA flows into CAP for tens of microseconds and
       OUT stays at a rail for about 0.5 ms.
     - minor
     - Not fixed yet. OUT is within 10 mV 568 to 1340 us after EN rises,
       longer than the reading's estimate, for the reason in the design
       notes. Rows of the project's own now hold it to 200 us, and CAP's
       charge over the EN cycle to 0.5 nC, and stand in the pending list.
     - recovery bench, rows recovery46_200u to cap_charge60_10m at every
       corner, and the ds_wakeup bench by ``make datasheet-runs``
   * - 29
     - If the sink reference's cascode had its body in the deep n-well, its
       drain would sit 0.11 to 0.14 V above D1 and leave 5 uA of residue.
     - minor
     - None needed. The reference cascode has its body on VSS, as the fold
       cascode does.
     - function and ac benches (offset)
   * - 30
     - The changed plan's figures were inconsistent: the sink carries
       2.875 mA (100 S units and 50 top units), not 2.7 mA, and D1 at ff_hot
       was 0.44 V only while the gate bias still saturated there.
     - minor
     - The README and the design notes give the figures of the final run.
     - function bench prints D1 and S at every corner
   * - 31
     - At ff, 1.98 V, 105 C, GB must reach 0.83 V but cannot rise above F,
       the shunt's V_GS of 0.77 V. The gate-bias loop has no gain and FVO
       sits 52 mV low.
     - serious
     - The shunt's gate sits 0.22 to 0.31 V below F through a bypassed
       resistor fed from an N2 unit. GB reaches 0.838 V there.
     - fvf bench, rows gatebias_error_high_supply and
       pm_gatebias_high_supply, and the ff_hot_high_supply crossing
   * - 32
     - With IN at 0 V after a supply ramp, GB must source up to 46.5 uA
       through R_B, more than the follower's 40 uA. GB sat 3.2% low at 500 us
       at ff_hot, unseen because the bench took its final value at 1.5 ms.
     - moderate
     - R_B is 40 kohm, and the startup bench takes the final values from the
       operating point at full supply.
     - startup bench at every corner
   * - 33
     - The follower-shunt loop inside the FVF had 30 to 34 degrees at four
       corners, and no port pair opened it.
     - moderate
     - The SGO/SGI pair opens it, and 0.25 pF at F gives 72.7 degrees or
       more.
     - shunt bench, row pm_gatebias_shunt at every corner
   * - 34
     - The diode on the replica's drain does not track D1, so the replica's
       V_SD spans 0.28 to 0.34 V over the corners and moves OUT's DC point by
       up to 20 mV, against the plan's 10 mV for the replica.
     - minor
     - None. It moves S and OUT together by 20 mV at most, inside the room
       that the output swing leaves. No row holds S against VDD/2 directly.
     - function bench, which prints S and OUT at every corner
   * - 35
     - The error amplifier's tail has 0.23 V at ss_cold and carries 95% of
       its current.
     - minor
     - None. The tail sets only the pair's g_m, and FVO is within 0.01 mV of
       VREF there. A pair twice as wide gained 23 mV of V_DS and cost
       4 degrees.
     - fvf bench at ss_cold

Reading of the held-line bias plan
----------------------------------

The changed plan of the bias lines (held lines, bypassed filters, stage 1
switched from the held lines, VREF filtered) was read before the design by a
reviewer who saw only the specification and the plan, with single-device
runs. The plan's own review of the next phase (its rows 10 to 14) is listed
with the same columns as rows 41 to 45, and the reading of the core's drawing
for the resistor heads and the gate feed as rows 46 to 49.

.. list-table::
   :header-rows: 1
   :widths: 4 46 10 24 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - PMOS isolation switches on PS and PT and an NMOS one on NS cannot both
       conduct at ss_cold and hold at ff_hot (a 1 um standard PMOS lets PS
       drift 0.175 V over 10 ms at ff_hot; a low-Vt one wide enough to settle
       leaks 6 uA).
     - serious
     - Low-Vt NMOS switches, each with its gate at VSS and both ends above it
       while off; NSR is no longer clamped, so the NS switches see a negative
       V_GS too; the line-side bypass switch is 2 um and open while EN is low.
     - recovery rows at every corner (10 ms low)
   * - 37
     - The 9.6 Mohm PT resistor's poly-to-substrate capacitance couples VDD
       into PT: about -21.6 dB at OUT at tt from this path alone.
     - moderate
     - Tried (resistor bodies at VDD): the path is real but it partly cancels
       the output stage's own path, and removing it made the total worse
       (-13.0 against -15.2 dB at tt). Left as drawn for now.
     - psrr_supply60, unmet (design notes, supply rejection)
   * - 38
     - The S source's g_m explains only 5.8 of the 23 uA/V of supply ripple
       traced at 100 kHz, so another unfiltered path remains.
     - moderate
     - Traced with lines tied ideally to their rails: VREF through GB and R_B,
       the sink switch's gate at VDD, and the output stage's own path
       (-10.8 dB at ss_hot with every line ideal).
     - psrr_supply60, unmet (design notes, supply rejection)
   * - 39
     - The 500 um sink switch measures 2.3 to 4.2 ohm, a 7 to 12 mV drop from
       the sink's margin, and moves I_sink by about 3 uA at ss_hot.
     - minor
     - Kept at 500 um: the drop is inside stage1_margin (smallest margin
       81 mV) and the offset rows hold.
     - stage1_margin, out_offset_mismatch
   * - 40
     - A hold budget of 0.5 pA per 100 pF cannot be met by any switch and is
       tighter than the rows need.
     - minor
     - The hold is judged by the rows: OUT within 10 mV 200 us after 10 ms
       low and CAP's departure under 0.5 nC.
     - recovery rows at every corner
   * - 41
     - The 32 dB gain computed as 1 + 1000/26 misses its window: six units
       give 31.4 dB, seven 32.7 dB.
     - serious
     - The leg is six units in parallel with three in series.
     - open until the 32 dB range lands (gain32)
   * - 42
     - Filters near 100 Hz with anti-parallel diodes across the resistor miss
       the start-up row by 9 to 12 times.
     - serious
     - Each filter resistor is bypassed by switches from a timer, and the
       filter capacitors keep their charge while EN is low.
     - startup at every corner, recovery rows
   * - 43
     - A noise figure of 7 dB at 10 kHz cannot be reached: M1's flicker and
       the sink leave 7.1 dB at tt with silent bias lines.
     - serious
     - The band's rows are at most 10 dB at 10 kHz and 7 dB at 500 kHz, with
       the bias lines' share at 10 kHz at most 1.5.
     - nf10k, nf500k, bias_share10k at every corner
   * - 44
     - A 100 us wake-up fails in the 60 dB range: a CAP change returns at OUT
       times 999 and decays with 48.5 us.
     - serious
     - Wake-up within 200 us, CAP's charge under 0.5 nC, S source and sink
       switched together from held lines.
     - recovery rows at every corner, enable_cap_hold
   * - 45
     - The 32 dB range's series switches are large and missing from the gain
       budget (-0.15 dB in the other ranges at ss).
     - moderate
     - Switch size, gain term and area in the budgets.
     - open until the 32 dB range lands (gain46, gain60 with the switches)
   * - 46
     - The kit's res_generic_po has no head term and Magic extracts only w and
       l, so each unit's heads (41.5 ohm at tt, 54.5 ohm at ss, 29.3 ohm at ff,
       against a 157.6 ohm body) were in no run. R_G is 6.0 ohm, not 4.8.
     - moderate
     - Every unit carries r from the drawn contacts and the kit's corner
       parameters, in the schematic and in the extraction that both
       configurations simulate; layout/heads.py checks it against the GDS.
     - nf, gain46, gain60; ratio60 and ratio46
   * - 47
     - IN entered at one corner of the gate lines, adding about 0.83 ohm at tt
       that the gate_resistance row did not count.
     - minor
     - IN is fed from a metal 5 pad at the array's middle; layout/m1_metal.py
       solves the feed (0.085 to 0.165 ohm), which rg includes.
     - gate_resistance; tests/test_m1_metal.py
   * - 48
     - M1's source metal (0.16 ohm at tt as drawn) adds noise as a gate
       resistor would, and no bench carried it.
     - minor
     - The S bus is 6 um tall (0.10 to 0.15 ohm), carried as rsmetal at the
       gate rather than in the ground leg, where it would move the gain by
       about 0.2 dB.
     - nf
   * - 49
     - The R_F and R_B link tracks and the S trunk's single via 4 cut put about
       84 ohm in series with R_F and 50 ohm with R_B, unseen by extraction;
       gain46 reaches about 46.49 dB at tt.
     - serious
     - Carry the link metal, widen or stack the links, and recentre the gain.
     - ratio46, gain46 and gain46_mismatch once carried
   * - 50
     - 60 dB wake-up exceeds 200 us after 10 ms low with fast NMOS, slow PMOS
       at 105 C; the 1.95 V sink bound fails at 60 dB and 1.98 V crossings,
       which no bench runs.
     - moderate
     - Narrowed claims.
     - documents
