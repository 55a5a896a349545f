CI duration with the drawn back end
===================================

A clean-clone ``.ci/run`` on an idle machine must stay under 70 minutes. Before the back end was
drawn it took 3,168 s (commit 25fd99d), with channel transients of 13 to 17 minutes. With all five
blocks drawn and extracted, the first clean-clone run (commit 260c384, 2026-12-22) passed with every
row met but took 4,956 s. Its first wave ran on an otherwise idle machine, and scratch runs on one
to three cores shared most of the rest. Its three waves of eight channel transients took
about 23 minutes each, and each transient took 299,553 to 338,050 time points, against 252,373 to
277,833 before. The extracted comparator is what added them.

Each attempt below was measured on a 20 us channel run at typical, 3 nA range, +0.6 of full scale,
with the other four blocks extracted, under the channel's options (scratch configurations outside
the repository, ``signoff sim`` at typical, one core each while other runs shared the machine). The
schematic comparator, with its 1 fF wire loads, took 21,059 points there, and the extracted
comparator of commit 260c384 took 25,963.

Where the points go
-------------------

Histograms of the accepted time points over 18 clock periods placed the extra 4,600 points in three
places: the first 5 ns after each rising edge (3,909 on the schematic, 4,762 extracted), the
comparator's decision from 5 ns to 100 ns (5,114 against 6,936, the decision moving from about 40 ns
to about 75 ns), and the first 5 ns after each falling edge, where the flip-flop clocks (5,795
against 7,476). The rest of each period is held by the 5 ns maximum step in both.

Three scratch netlists of the extracted comparator narrowed the cause:

- every coupling capacitor moved to ground at both ends: 25,686 points, so coupling is not the cause;
- the wiring of clock_n (about 16 fF) replaced by 1 fF: 23,594 points;
- the wiring of out and out_n (about 20 fF each) replaced by 1 fF: 24,101 points.

Attempt 1: a stronger latch
---------------------------

The latch devices doubled (2u PMOS, 1u NMOS, two fingers each), to regenerate faster against the
12 fF of wiring on set and set_n. The decision took longer, 85 ns against 76 ns at typical, because
the starved tail then charges more capacitance before the latch fires. Not adopted.

Attempt 2: a shorter tail
-------------------------

The tail 5 um long instead of 10 um: the decision took 39 ns at typical and 67 ns at slow, the 1 mV
decisions stayed right at every corner and the kickback fell (0.25 mV against 0.43 mV at typical).
The run took 25,095 points, 3% fewer.

Attempt 3: drivers sized for the wiring
---------------------------------------

The shorter tail, with the clock inverter and both NOR gates of the SR latch at twice their width.
The run took 24,229 points, 7% fewer than the first drawing and 15% more than the schematic. The
comparator bench on the extracted block decided right at every corner in 41 ns at typical, 69 ns at
slow and 34 ns at fast, with 0.20 mV to 0.35 mV of kickback. This is the comparator of commit
374ece7.

Beside the channel transients, the offset bench's 80 DC sweeps took about 29 s each on the extracted
integrator, against about 8 s on the schematic, because each swept 6,001 points. A 20 pA sweep that
brackets the null and a 0.5 pA sweep 40 pA either side of it read the same nulls within 0.015 pA on
eight samples and took about a third of the time.

Best figure
-----------

The clean-clone ``.ci/run`` of commit 374ece7 on 2026-12-23, with an empty HOME and the machine
otherwise idle, passed in 3,622 s, under the 70 minutes. Its channel transients took 247,373 to
312,555 time points, and each modulator run about 16 to 18 minutes with its block decks and model.
The five block configurations took about 3 minutes side by side ahead of the channel's, and the
offset bench's 80 samples about 2 minutes on 8 cores. The time points per transient stay above the
252,373 to 277,833 of the schematic comparator, so the cost of a channel transient stays listed in
signoff/pending (channel_transient_cost). A clean-clone run of commit d63d738, whose offset bench starts its fine
sweep 200 pA below the coarse crossing, passed in 3,552 s the same day, also on an idle machine.
