Design review
=============

The plan was reviewed before design work by reading and calculation, and the cases below were
found. A later reading of the plan added R1, the review of the first landing added L1 to L5, the
review of the plan's layout part added M1 to M5, the review of the layout landing added N1 to
N7, and the review of the plan's drawn back end and auto-zero mode added P1 to P5. Each row names the run or test that covers it; a row whose run does not pass yet says so and
is listed in signoff/pending.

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
     - A1's pair, sinks and mirror give sigma(Vos1) = 0.33 mV (scratch mismatch runs). A2, resized
       for matching (P1), gives 0.33 mV. With Rin = 1.7 Rdac, A2's offset reaches vp 3.5 times, not
       2 times.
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
     - vi and the summing node are preset to vcm. The count runs over the 256 bits between the
       second falling edge and the 258th, corrected by vi at those edges (N4), so the start state
       no longer enters the density.
     - conversion rows; tests of the density window
   * - D7
     - At fast the second pole of A1 can fall to twice the crossover.
     - medium
     - A1's second pole is 9.6 to 17.5 times its loop crossover and its driver's gm tracks the pair;
       it keeps 79.7 degrees in the 10 MOhm range at fast. The resized A2 keeps 72.8 degrees at
       fast on the extracted integrator.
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
       transimpedance measured in the same deck (L5).
     - tests/test_measure.py, density error in % of full scale
   * - R1
     - With Rin = Rdac the DAC balances only +/-0.30 V at vp, so above 2.1 nA at the slow corner
       the loop overloads and the top 29% of the range is lost.
     - high
     - Rin = 1.7 Rdac, so the DAC balances +/-0.51 V at vp. Roff and the density formula follow.
     - conversion rows; project row conversion_full_scale at slow, +/-1 of full scale
   * - L1
     - A 40 us channel transient took 36,754 time points, about 300 inside each 1 ns clock edge,
       and CI took 76 minutes against the 30 it aims at.
     - high
     - Not fixed. The tight options are what keeps the flip-flop's Newton iterates finite (L2).
       No cheaper setting ran every reproduction or channel run, and the runs that second-order
       gear finished held wrong bits (N7). A bench-placed time grid took a sixth of the CPU time
       but stopped in 7 of 18 runs, and slower edges or retiming on the rising edge removed no
       stop, so the row is listed in signoff/pending after ten recorded attempts. rshunt was
       dropped.
     - .ci/run duration line; doc/attempts/channel_transient_cost.rst
   * - L2
     - With looser options, channel transients stop with "Timestep too small" at a clock edge or
       at the comparator's decision.
     - high
     - Cause found in the retiming flip-flop. The kit's PSP model has no Newton limiting. At the
       flip-flop's clock edges, and in the channel mostly at the comparator's decision while the
       master is transparent, its iterates grow through its gates to over 1,000 V on a
       lightly loaded internal node, and ngspice cannot recover from the NaN that follows. No
       circuit change inside the specification removed it, and comparators that decide sooner
       only cut the number of stops, so the options stay (design notes, channel transients).
       Breakpoints every 1 ns to 5 ns through the decision, slower edges into the flip-flop, and
       a flip-flop clocked on the rising edge (master opaque at the decision) still stopped there.
     - every channel transient of the sign-off at every corner; reproduction runs in the design
       notes
   * - L3
     - No bench shows power-up, a range change while converting, or overload.
     - medium
     - Behaviour decks of the channel are built, with make targets outside CI. All six runs at
       slow and fast ran to their end without a solver failure. The range change recovered at both
       corners and power-up at fast, but power-up at slow and overload at both corners had not
       settled when their decks ended, because vp settles with a 120 us time constant after a
       rail. On the longer decks, power-up at slow recovered in 822.2 us and overload in 591.5 us
       at slow and 352.5 us at fast (extracted preamp, commit d8a4d88). The preamp
       alone is taken through power-up and an overload of either sign at every corner in CI, and
       its times are on the datasheet.
     - make behaviour and make behaviour-run (design notes, channel behaviour);
       tests/test_recovery.py; preamp_power_up
       and preamp_overload_recovery rows (stretch, printed); tests/test_measure.py
   * - L4
     - The transimpedance window is 0.146% wide in ratio at each end, so any difference between
       Magic's extracted rhigh length and the schematic's moves Z out of it.
     - medium
     - The extracted strips equal the drawn and schematic length (82.37 um). The unit length was
       checked on extracted runs at slow and fast, both ranges, and kept.
     - transimpedance row of signoff/preamp.toml on the extracted preamp, both ranges, every
       corner
   * - L5
     - Density errors converted with the nominal Z read 1.67 times too small at fast.
     - medium
     - The modulator deck measures Z of its own corner with a two-point DC sweep ahead of the
       transient, and the density error is converted with it.
     - conversion rows; tests/test_measure.py (measured transimpedance, swapped sign, missing sweep)
   * - M2
     - In a flat extracted preamp a probe at A1's output has no place to break the loop.
     - high
     - The probe stays at A1's inverting input. The drawn cell keeps sense and iin as two labelled
       ports, joined only in channel.spice.
     - bandwidth and phase_margin rows of signoff/preamp.toml on the extracted preamp, both
       ranges, every corner
   * - M3
     - Trimming R1 to centre Z moves the two ranges apart inside a 0.29% window.
     - high
     - Z is centred with the common unit length, and whole-unit counts fix the ratio of 10.
     - transimpedance row of signoff/preamp.toml on the extracted preamp, both ranges
   * - M1
     - Model agreement sits at the count resolution, and a raw 256-cycle count carries up to one
       count of window residue on each side.
     - high
     - Both sides count the same window and correct the count by vi at its ends (N4). The model's
       density is converted with the transimpedance measured in the same run.
     - model_agreement row; tests/test_measure.py (known densities, residue)
   * - M4
     - A model that puts A2's offset in the Rin current alone leaves most of it unmodelled.
     - medium
     - The integrator deck measures the vp at which the integrator's net current is zero with vd at
       vcm, so A2's offset, Roff and the tap enter the model as one offset at vp.
     - model_agreement row; tests/test_model.py (analytic balance)
   * - M5
     - The first decimator word after reset holds half the filter's memory (32,896 at all ones), so
       an input check on every word fails on correct RTL.
     - low
     - The cocotb bench checks every word exactly against a reference sinc2 of the same bits, and
       checks against the model's input from the second word on. The datasheet tells the system to
       discard the first word.
     - decimator_bench row; tests/test_decimator_bench.py (32,896, then 65,536 at all ones)
   * - N1
     - CI took up to 94% of its 120-minute limit, and a clean clone on another machine of the same
       kind took 8,667 s.
     - high
     - The model runs inside the modulator bench on its own runs, so model agreement adds no
       transient. Each channel transient ends half a period after its window (258.5 us). No cheaper
       setting gives right results (N7), so the per-run cost fell only 6%. CI took 5,460 s on a
       clean clone of commit 8e8a363, and 6,747 s for commit 4ccb1f4 with the decimator and flow
       benches, on a day when each channel transient took 35 to 38 minutes. The last landing took
       7,121 s. A clean clone of commit d8a4d88 took 4,095 s on 2026-12-22, with three behaviour
       runs beside it, and one of commit 25fd99d 3,168 s with the machine otherwise idle. Attempts 8 to 10 found no cheaper setting that ran every run. With
       all five blocks drawn and extracted, the comparator's wiring first took CI to 4,956 s
       (commit 260c384); sized for its wiring, the comparator brought it to 3,622 s (commit
       374ece7, machine otherwise idle). It stays listed in signoff/pending.
     - .ci/run duration line; doc/attempts/channel_transient_cost.rst, attempts 7 to 10;
       doc/attempts/drawn_back_end_ci_cost.rst
   * - N2
     - With the long rows first in the lock, the project's two full-scale runs start a partial
       fourth wave.
     - high
     - The lock now puts the short rows first. The model's block decks take about a minute a run and
       run at every corner.
     - .ci/run duration line
   * - N3
     - A failure in the model's part of a modulator run voids its conversion figures after a whole
       transient.
     - high
     - The command runs the block decks first, then the channel transient, then the model, and
       exits non-zero on any failed simulation.
     - modulator bench
   * - N4
     - A count between rising edges, corrected by vi at those edges, leaves half a bit at each end.
     - medium
     - The transistors' and the model's counts run between falling edges, where the DAC switches,
       with vi read at the same edges.
     - tests/test_measure.py (half-bit case at rising edges); conversion and model_agreement rows
   * - N5
     - A model that adds an input offset to the measured rest level counts A1's offset twice.
     - medium
     - The model takes the rest level and Z from the DC sweep and adds no input offset.
     - tests/test_model.py (rest level at zero input); model_agreement row
   * - N6
     - Waiting for vi's first crossing and 20 cycles needs more cycles than the run holds.
     - medium
     - The count starts at a fixed falling edge after the preset, and a window that would end
       after the record fails the run.
     - tests/test_measure.py (short record); modulator bench
   * - N7
     - With looser options a held-out channel run stopped at a clock edge, and cshunt removed only
       some stops.
     - medium
     - The channel decks keep the tight options. The runs that second-order gear finished held
       wrong flip-flop bits at the comparator's decision and disagreed with the tight runs by 2% to
       8% of full scale, so no cheap first pass was adopted. Every run prints its stray
       transitions, which the retiming rows hold at zero.
     - retiming rows; doc/attempts/channel_transient_cost.rst, attempt 7
   * - P1
     - Resizing only A2's input pair cannot bring sigma(Vos2) to 0.4 mV, because the 4u/3u NMOS
       load mirror holds most of it.
     - high
     - Pair and mirror resized together: an 80u/4u pair and a 3u/24u mirror give sigma(Vos2) =
       0.308 mV (40 fixed-seed samples of A2 alone at typical, clean-clone CI of commit 374ece7),
       against 1.63 mV before. The offset row reads -242.0 pA, against 380 pA before. Eight
       mirror units as the driver pulled the integrator loop's margin below zero, so the driver is
       one 6u/6u device at eight times the mirror's W/L, with 0.03 mV to 0.11 mV of built-in offset
       (design notes, integrator).
     - integrator_amplifier_matching row (project); offset row at 1.08 V, -40 and 105 C;
       integrator_phase_margin row at fast, in signoff/integrator.toml and signoff/cosmo_faraday.toml
   * - P2
     - The auto-zero offset budget left out the switch charge into sense, An's residual offset,
       A2's built-in offset and droop.
     - high
     - Both stores are differential: each 4 pF cap_cmim has a matched twin on the other gate of its
       pair, with a matched switch switched in step, and the store switches are transmission gates
       with half-size dummies. The probe switches that reach sense are single minimum NMOS devices
       without dummies, because the PMOS halves and the dummies leaked 1.37 fC per period into
       sense at 105 C; they leave at most 0.12 fC (fast). A1's input pair is 16u/2u, so its gate
       current at 105 C is 9.4 pA instead of 63 pA, which the budget had also left out. An is one
       cascoded stage with a DC gain of 268 to 1,285, so its own residue is a few uV
       (design notes, auto-zero mode).
     - offset_az row, 40 samples at 1.08 V, -40 C and 105 C; switch_charge row at every corner, in
       signoff/cosmo_faraday.toml and on the drawn cell alone in signoff/nulling.toml
   * - P3
     - A channel transient with az = 1 in CI would start a fourth wave of 13 to 38 minutes, and a
       conversion row against vp passes whether or not the null works.
     - high
     - No channel transient is added to CI. The channel with az = 1 (sequencer RTL in ngspice by
       d_cosim) and with az = 0 runs outside CI (``make channel-az``, 708 us each), and the design
       notes record its converted zero, the density at zero input against mid-scale (+1.32 pA with
       az = 1, +2.90 pA with az = 0 at typical). The clean-clone CI of commit 49fb37c still took
       5,677 s, because the parked nulling cell in every channel bench raised the cost of each time
       point; that is listed as unmet (signoff/pending, ci_duration_auto_zero).
     - make channel-az record in the design notes; .ci/run duration line
   * - P4
     - A reading of offset_az at one instant misses the hold-phase pedestal and A2's share.
     - medium-high
     - The offset is the input current at which the integrator's mean current over whole az periods
       is zero: Cint times the change of vi across each of the last four of eight periods, with a
       bench servo on iin that keeps vi in range. The reading fails unless the four period estimates
       agree within 3 pA (scripts/autozero.py). 40 samples at 1.08 V read -54.5 pA to +41.7 pA
       (mean and 3 sigma) at 105 C and -36.5 pA to +31.1 pA at -40 C, against -569 pA with az = 0
       (``signoff sim`` of the row on the six extracted blocks, 2026-12-23).
     - offset_az row; tests/test_autozero.py (a known pedestal that a one-instant reading gets
       wrong, a moving servo, a garbled or short record)
   * - P5
     - A .noise run with phase N frozen misses the folding of An's sampled noise.
     - medium
     - noise_az is a stated estimate: the channel from .noise with An detached, plus An's white
       density times the sum over both phases of 2 f_n / f_az, with each phase's noise bandwidth
       f_n from an AC run of its loop, plus An's flicker weighted by (2 sin(pi f T))^2 with T the az
       period. The fold factor is 27.7 (128 kHz and 88 kHz loops) and the estimate 6.55 pA.
     - noise_az row; tests/test_autozero.py (a first-order loop's noise bandwidth, a known fold
       factor, the flicker weight, a band not covered)
