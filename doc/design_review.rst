Design review
=============

The plan was reviewed before design started, by reviewers who saw only the
specification and the plan, and later by a second reading of the same
documents. Each line below is a failing case that a reviewer could show, with
its fix and the bench that now covers it. Rows 1 to 9 come from the first
review, rows 10 to 12 from the second.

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
