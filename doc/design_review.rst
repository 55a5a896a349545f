Design review
=============

The plan was reviewed before design work by reading and calculation, and the cases below were
found. A later reading of the plan added R1. Each row names the run or test that covers it; a row
whose run does not pass yet says so and is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - rhigh spreads 0.625 to 1.454 of typical over the corners, so the typical transimpedance must
       sit at 0.9600 to 0.9626 of nominal, and any loss larger at fast than at slow breaks the
       +/-40% window.
     - high
     - All legs from one rhigh unit strip, k set by the unit length, R3b switched by a 200 um NMOS
       (40 Ohm at slow). A1 has a folded-cascode first stage and keeps 97 dB at fast, so it costs
       0.05% there. The worst edges sit 0.146% inside the window in ratio.
     - transimpedance row, both ranges, every corner
   * - D2
     - A whole-channel gain row would sit on the same edges as D1.
     - high
     - No such row. The channel is judged against the density that vp calls for.
     - conversion and conversion_typical rows, both ranges
   * - D3
     - At slow, full scale needs vp from 0.03 V to 0.87 V around vcm at 1.08 V.
     - high
     - R3a returns to a tap at 0.8 vcm, which lifts vp by 75 mV in both ranges, and Roff removes it
       at the summing node. A1 keeps 91.7 dB at 0.10 V and 95.0 dB at 0.96 V (ss, -40 C, 1.08 V, scratch sweep).
     - transfer row at slow, both ranges; offset and conversion rows
   * - D4
     - The offset budget at 27 C understated Z at 105 C.
     - medium
     - A1's pair, sinks and mirror give sigma(Vos1) = 0.33 mV, A2 gives 1.1 mV (scratch mismatch
       runs). With Rin = 1.7 Rdac, A2's offset reaches vp 3.5 times, not 2 times.
     - offset row, 40 samples at -40 C and 105 C
   * - D5
     - With Cint open at DC, A2's operating point is railed and its margin means nothing.
     - high
     - The bench holds A2 in its converting range with a DC-only servo and voids the run when vi
       leaves 0.15 to 0.75 V. The margin is read at the worst falling unity crossing.
     - integrator_phase_margin row, every corner; test of the margin measurement
   * - D6
     - Started from the operating point, vi returns from a rail inside the counted window.
     - high
     - vi and the summing node are preset to vcm, and the count starts at the first rising
       crossing of vi through vcm after 5 us.
     - conversion rows; tests of the density window
   * - D7
     - At fast the second pole of A1 can fall to twice the crossover.
     - medium
     - A1's second pole is 9.6 to 17.5 times its loop crossover and its driver's gm tracks the pair;
       it keeps 79.7 degrees in the 10 MOhm range at fast. A2 keeps 74.9 degrees at fast.
     - phase_margin and integrator_phase_margin rows at fast
   * - D8
     - CI time of the channel transients and mismatch runs.
     - medium
     - The planted circuit fault aims at the short startup bench. .ci/run prints its duration.
     - .ci/run duration line
   * - D9
     - "Of full scale" was ambiguous for density figures.
     - low
     - Full scale is the input current. The density error is converted to input current with the
       nominal transimpedance.
     - tests/test_measure.py, density error in % of full scale
   * - R1
     - With Rin = Rdac the DAC balances only +/-0.30 V at vp, so above 2.1 nA at the slow corner
       the loop overloads and the top 29% of the range is lost.
     - high
     - Rin = 1.7 Rdac, so the DAC balances +/-0.51 V at vp. Roff and the density formula follow.
     - conversion rows; a full-scale conversion at slow is listed as a pending row
