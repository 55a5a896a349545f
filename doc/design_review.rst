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
       (40 Ohm at slow). A1 reaches 86 dB at slow but only 76 dB at fast, so the 3 nA range ends
       0.33% outside the window at fast (design notes). Still open.
     - transimpedance row, both ranges, every corner (open at fast, 3 nA)
   * - D2
     - A whole-channel gain row would sit on the same edges as D1.
     - high
     - No such row. The channel is judged against the density that vp calls for.
     - conversion and conversion_typical rows, both ranges
   * - D3
     - At slow, full scale needs vp from 0.03 V to 0.87 V around vcm at 1.08 V.
     - high
     - R3a returns to a tap at 0.8 vcm, which lifts vp by 75 mV in both ranges, and Roff removes it
       at the summing node. A1 keeps 70.6 dB at 0.10 V and 79.5 dB at 0.96 V (ss, -40 C, 1.08 V).
     - transfer row at slow, both ranges; offset and conversion rows
   * - D4
     - The offset budget at 27 C understated Z at 105 C.
     - medium
     - Pair and mirror sized for sigma(Vos1) near 0.3 mV, sigma(Vos2) 1.1 mV.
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
     - vi is preset to vcm, and the count starts 20 cycles later at a rising crossing of vi
       through vcm.
     - conversion rows; tests of the density window
   * - D7
     - At fast the second pole of A1 can fall to twice the crossover.
     - medium
     - Both op-amps keep the second pole far from the crossover; A1 keeps 73 degrees in the
       10 MOhm range at fast.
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
