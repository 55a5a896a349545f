Channel transient cost
======================

A 300 us channel transient at typical should take at most 60,000 accepted time points, so that CI
fits in 30 minutes on 8 cores. The options that run every channel transient without a solver failure
(first-order gear, reltol 1e-4, trtol 1, 5 ns maximum step) take 36,754 points for 40 us, about
275,000 for 300 us. Ten attempts to cut this failed. The scratch decks and model copies of
these attempts were kept outside the repository and are not committed.

The failure mechanism is in the design notes (channel transients): at the retiming flip-flop's
clock edges the kit's PSP model, which has no Newton limiting, lets iterates reach several volts on
the flip-flop's internal nodes, an occasional iterate gives NaN, and ngspice cannot recover from it.

Attempt 1: looser options on the channel
----------------------------------------

Second-order gear at reltol 1e-4 with a 100 ns maximum step takes about 12,300 points for 100 us
(about 37,000 for 300 us). Of nine 100 us channel runs (typical, slow and fast, 3 nA range, -0.6, 0
and +0.6 of full scale), four stopped with "Timestep too small": all three at slow, each exactly at
a rising clock edge, and one at typical. With a two-inverter buffer on the comparator's outputs five
of nine stopped. On the slow run that stops at 34.5 us, none of these let it finish: trap, first-order
gear, trtol 1 (with first-order or second-order gear), itl4 100, gmin 1e-10, abstol 1e-10, vntol
1e-5, rshunt 1e11 or 1e13, a 20 ns maximum step, 500 Ohm in the clock line, 20 fF on the comparator
tail, and 5 fF of wire load on clk, clk_n, decision, dout and dout_n. A 5 ns maximum step with
second-order gear let it finish (28,256 points for 100 us, over the budget), and so did the options
in use (98,951 points for 100 us).

Attempt 2: options on a reproduction deck
-----------------------------------------

A deck of the flip-flop, its clock inverter and the DAC's gates, with a random decision pattern,
stops in the same way at ss and -40 C. Four patterns of 200 cycles each, at reltol 1e-4:

.. list-table::
   :header-rows: 1

   * - Options
     - Runs that finished
   * - gear 2, 100 ns maximum step
     - 0 of 4
   * - gear 2, 5 ns maximum step
     - 2 of 2
   * - gear 2, 1 ns maximum step
     - 1 of 2
   * - gear 2 with trtol 1, chgtol 1e-17, itl4 200, reltol 1e-5 or newtrunc, 100 ns
     - 0 of 2 or 0 of 4 each
   * - trap, 100 ns or 5 ns maximum step
     - 0 of 2, 1 of 4
   * - first-order gear, 100 ns maximum step
     - 0 of 2
   * - first-order gear, 5 ns maximum step
     - 2 of 4 stopped, the other two were ended unfinished
   * - first-order gear, trtol 1, rshunt 1e13, 5 ns maximum step (the options then in use)
     - 4 of 4
   * - gear 2 with KLU, 100 ns
     - 0 of 4
   * - gear 2, clock edges stepped in 10 or 20 parts, 100 ns or 50 ns
     - 3 of 4, 5 of 8
   * - gear 2, reltol 1e-5, clock edges in 20 parts, 50 ns
     - 8 of 8, at about 340 points a cycle
   * - gear 2, trtol 1, 20 ns, plain clock edges
     - 7 of 8
   * - gear 2, trtol 1, clock edges in 10 parts, 20 ns or 50 ns
     - 8 of 8 each, at about 245 and 220 points a cycle
   * - first-order gear, trtol 1, clock edges in 10 parts, 100 ns
     - 8 of 8, at about 525 points a cycle

The stepped edges are ten series pulse sources of a tenth of the swing, 0.1 ns apart, which give
the same 1 ns ramp with a breakpoint every 0.1 ns. In the slow channel run, second-order gear with
trtol 1, stepped edges and a 50 ns step stopped at 5.55 us, 48 ns after a rising edge, where the
comparator's decision reaches the flip-flop's transparent master. The first-order setting with
stepped edges was not run through the channel before the session's time ran out.

Attempt 3: the netlist around the flip-flop
-------------------------------------------

With second-order gear and a 100 ns maximum step on the same deck: the kit's flip-flop and
inverter from their extracted layouts finished 2 of 4 runs, and 0 of 4 with 3 fF on each output
wire; an ideal 1 ns clock in place of the inverter, 2 of 4; 50 fF on the flip-flop's clock, 3 of 4;
sg13g2_dfrbp_2, or sg13g2_dfrbpq_1 with an inverter for q_n, 0 of 2; inverter buffers between the
flip-flop and the DAC, 0 of 2. A kit latch (sg13g2_dllr_1) in place of the flip-flop finished 4 of 4
on the deck but stopped at 1.5 us in the slow channel run. In scratch copies of the model cards,
switching off the gate current (swigate 0) in the flip-flop's devices alone, or the full junction
geometry (swjuncap 1) in every device, made every run finish (2 of 2 each). The project cannot do
that with the kit's models.

Attempt 4: cheaper options over many channel runs
--------------------------------------------------

Three cheaper settings were run through 100 us channel transients at slow, fast and typical, both
ranges, at -0.6, 0 and +0.6 of full scale, with KLU and the schematic preamp of commit 1f26c88. The
cost column is a 10 us run at typical, +0.3 of full scale, 3 nA range, with five or six runs side
by side.

.. list-table::
   :header-rows: 1

   * - Options, 5 ns maximum step
     - Points for 10 us
     - Time for 10 us
     - Runs that stopped
   * - first-order gear, reltol 1e-4, trtol 1, rshunt 1e13 (then in use)
     - 10,426
     - 100 s (alone)
     - none of the 25 channel runs in the CI of the last landing
   * - second-order gear, reltol 1e-4
     - 2,849
     - 19 s
     - 3 of 15
   * - second-order gear, reltol 1e-4, trtol 1
     - 3,985
     - 31 s
     - 3 of 11
   * - first-order gear, reltol 1e-3, trtol 1
     - 4,437
     - 36 s
     - 2 of 18

The options then in use, without rshunt, ran all 18 runs of the same set to their end, at the same
cost, so rshunt was dropped.

Seven of the eight stops fell 24 ns to 31 ns (typical, fast) or 50 ns to 52 ns (slow) after a
rising clock edge, that is at the comparator's decision, and one at the release of rst_n. On the
fast 30 nA run at -0.6 of full scale, which stops at 5.53 us, the scratch build of the kit's PSP 103
with a print of every ``|Vds|`` above 1.3 V showed the order of the blow-up within the failing step:
iterates of about 2 V on the SR latch's output devices first, then on the flip-flop's input gate
(the D and reset NAND), then 3.7 V in its master, then 1,360 V on the stacked node between the two
PMOS devices of the slave's feedback gate, and then NaN. No NaN came out of the model at a sane
bias. The decision is a regeneration that starts in the middle of a slow ramp, because the starved
comparator integrates for tens of ns, and it reaches the flip-flop while the master is transparent.
Nothing bounds an iterate on the way, because the kit's PSP has no limiting.

Attempt 5: a comparator that decides at once
--------------------------------------------

To test where the decision stops come from, a scratch copy of the channel gave the comparator a
strong 1u/0.5u tail in place of the starved 0.15u/10u one, so that it decides within a few ns of
the rising edge, inside the short steps that follow the clock's breakpoint. The same 18 runs of
100 us (commit 1f26c88 netlist otherwise) gave:

.. list-table::
   :header-rows: 1

   * - Options
     - Points for 100 us
     - Runs that stopped
   * - second-order gear, reltol 1e-4, 5 ns maximum step
     - about 28,700
     - none of 18
   * - second-order gear, reltol 1e-4, 100 ns maximum step
     - about 11,400
     - 7 of 18, each exactly at a rising clock edge

With the starved tail the first setting stopped in 3 of 15 runs. The fast decision removes the
stops at the decision, and a 5 ns step still covers the flip-flop at the clock edges. That setting
takes about 3.5 times fewer points than the options in use (about 79,000 for a 275 us run), and a
100 us run took about 170 s with eight side by side, which would bring CI near 30 minutes. It was
not adopted, because a strong tail is what let kickback flip a 1 mV decision (design notes,
comparator and DAC), and neither the comparator bench nor the conversion rows were run with it. A
comparator that integrates on the starved pair and then regenerates on a current of its own is
the next design step.

Attempt 6: comparators that decide sooner, over more runs
---------------------------------------------------------

Attempt 5 left open whether a comparator that decides soon after the edge lets a cheaper setting run
every channel transient. Three comparators were tried in scratch copies of the channel with the
netlist of commit c46fa69 (A1 with sixteen driver units, every block a schematic), over the same 18
runs of 100 us, with second-order gear at reltol 1e-4 and KLU. The comparator columns come from the
comparator bench under the options in use (first-order gear, trtol 1).

.. list-table::
   :header-rows: 1

   * - Comparator
     - Decision after the edge
     - Maximum step
     - Runs that stopped
   * - Two stages: the starved pair integrates, a latch on its own 0.3u/1u tail regenerates
     - 23 ns to 30 ns
     - 5 ns
     - 4 of 18, 16 ns to 20 ns after a rising edge, at the decision
   * - One stage, 0.5u/0.5u tail
     - 2.6 ns to 5.3 ns
     - 5 ns
     - 2 of 18, at slow, 3.5 ns and 4.5 ns after a rising edge
   * - One stage, 0.5u/0.5u tail
     - 2.6 ns to 5.3 ns
     - 20 ns
     - 6 of 18, each exactly at a rising clock edge
   * - One stage, 1u/0.5u tail (attempt 5)
     - 1.0 ns to 4.5 ns
     - 5 ns
     - 1 of 18, at slow, 3.4 ns after a rising edge
   * - One stage, 1u/0.5u tail (attempt 5)
     - 1.0 ns to 4.5 ns
     - 10 ns
     - none of 18, at about 19,200 points for 100 us

The last setting would take about 53,000 points for a 275 us run, inside the 60,000 aimed at. A
scratch copy of the whole sign-off configuration with that comparator and setting was started. Of
the ten channel transients it had started, the typical 3 nA run at +0.6 of full scale stopped at
102.0 us, at a falling clock edge, where the flip-flop takes the bit, and the copy was stopped
there.

The comparator bench also showed what the strong tails cost. With the 1u/0.5u tail under
second-order gear, the -1 mV decision came out wrong at typical and at ff, 1.08 V and 105 C. Under
the options in use it was right at +/-1 mV and +/-0.3 mV at typical, slow and fast, but wrong at
-0.3 mV at ff, 1.08 V and 105 C, and at 0.1 mV at five of six corners. The starved comparator is
right at 0.1 mV at typical, slow and ff, 1.08 V, 105 C. The two-stage comparator was right at
+/-1 mV at the three corners and at +/-0.3 mV at typical, with 0.4 mV to 0.8 mV of kickback and
0.6 uA to 1.0 uA of supply.

A sooner decision cuts the number of stops but removes none of them. A stop falls wherever a sharp
transition on the way to or through the flip-flop meets a step that has grown since the last
breakpoint, and over tens of thousands of clock edges some step always does. The comparator stays
as it is.

Attempt 7: a cheap first pass with a tight fallback
---------------------------------------------------

The plan allowed a cheap first pass, with the tight options rerun only where ngspice stops, if both
settings agree within 0.1% of full scale on runs that both finish. Both settings were run on the
new modulator deck (258.5 us, window of 256 cycles from the second falling edge, extracted preamp
with joined fingers) at four points: typical 3 nA +0.6, typical 30 nA -0.3, slow 3 nA -0.6 and
fast 30 nA +0.6 of full scale, four to ten runs side by side on 8 cores. Densities are corrected by
vi at the falling edges with a step of 0.15 V. A stray transition is a change of dout that does not
follow a falling clock edge within 100 ns.

.. list-table::
   :header-rows: 1

   * - Options (reltol 1e-4)
     - Points
     - CPU time
     - Result
   * - first-order gear, trtol 1, 5 ns, cshunt 1e-15 (tight)
     - 253,113 to 274,789
     - 1,275 s to 1,390 s
     - 4 of 4 finished, no stray transition, density error 0.09% to 0.80%
   * - second-order gear, 100 ns, cshunt 1e-15 (cheap)
     - 30,648 to 31,439
     - 160 s to 173 s
     - slow stopped at 165.6 us; the other three finished with 9 to 19 stray transitions and
       density errors of 2.2% to 8.0%
   * - second-order gear, 100 ns, no cshunt
     - 31,827
     - 190 s
     - typical 3 nA finished with 5 stray transitions, 0.86%
   * - second-order gear, 5 ns, no cshunt
     - 74,430
     - 271 s
     - typical 3 nA finished with 5 stray transitions, 3.0%
   * - second-order gear, trtol 1, 5 ns or 20 ns
     - 
     - 
     - typical 3 nA stopped at both steps

Every stray transition fell 27 ns to 46 ns after a rising edge, at the comparator's decision, while
the flip-flop's slave should hold. The same Newton excursions that end other runs in NaN here end
in a converged but wrong state of the slave latch, and the run goes on with a wrong bit. So a run
that finishes under a cheaper setting is not a valid solution, and the settings disagree by 2% to
8% of full scale where 0.1% was asked. The first pass was not adopted. The runs of earlier attempts
were judged by their stops alone, so their finished runs may hold such bits too.

Two things were kept. Each channel transient now ends half a period after its window, at 258.5 us
instead of 275 us (6% fewer points). The modulator bench prints stray_transitions for every run, and the
project's rows hold it at zero, so a wrong solution can no longer pass as a figure.

Attempt 8: a time grid placed by the bench
------------------------------------------

The reference set is six channel transients under the tight options, on the deck of commit
393c526 (258.5 us, extracted preamp with joined fingers): typical 3 nA +0.6, typical 30 nA -0.3,
slow 3 nA -0.6, fast 30 nA +0.6, slow 30 nA +0.6 and fast 3 nA -0.6 of full scale. They ran six side
by side, with up to two short runs beside them on the 8 cores, and took 252,373 to 277,833 points
and 785 s to 874 s of CPU time each, with no stray transition. Their dout bits, read a quarter
period after each falling edge, were kept in the run folder as the reference.

The candidate adds to a scratch copy of the deck a PWL source on its own node with a 1 kOhm load,
connected to nothing of the IP, whose corners give ngspice a breakpoint every s ns from each rising
clock edge to 100 ns after it (the comparator bench's decisions come 36 ns to 65 ns after the edge
at 1 mV) and from 1 ns before to 6 ns after each falling edge. The options are second-order gear,
reltol 1e-4 and a 100 ns maximum step. After a breakpoint ngspice starts with a tenth of the
spacing and doubles, so a grid of s ns gives about four points per corner. Each candidate ran the
six points and, where it was worth it, the other CI points, five to eight runs side by side. Short runs end a few microseconds after the
time at which an earlier candidate stopped at the same point. The cheaper runs ran 0.1 us longer
than the reference. Bits that differ are counted over the bits
that both runs reached.

.. list-table::
   :header-rows: 1

   * - Setting
     - Points, CPU time (finished runs)
     - Runs that stopped
     - Six points: stray transitions, bits that differ
   * - grid 5 ns
     - 50,234 to 52,419, 133 s to 146 s
     - 7 of 18, all among the 12 CI points outside the six
     - none stopped; no stray transition; 0 bits differ at five points, 2 (bits 232 and 234, same
       corrected density) at typical 3 nA +0.6
   * - grid 2 ns
     - 86,736 to 87,240, 206 s to 223 s
     - 5 of 9
     - typical 3 nA +0.6 stopped at 253.5 us; 0 bits differ at slow 3 nA -0.6 and up to the stop
   * - grid 1 ns
     - 146,610 to 147,345, 354 s to 378 s
     - 2 of 6
     - typical 3 nA +0.6 and slow 3 nA -0.6 stopped; 0 bits differ at the three other points
       that finished, 8 at slow 30 nA +0.6
   * - grid 1 ns from 15 ns to 80 ns only
     - 
     - none of 2 short runs
     - not run
   * - grid 5 ns, second-order gear with trtol 1
     - 
     - 1 of 2 short runs
     - not run
   * - grid 5 ns, first-order gear without trtol 1
     - 103,717 to 104,542, 368 s to 373 s
     - 1 of 5, two of them short runs
     - slow 3 nA -0.6 stopped at 80.6 us; 0 bits differ at the two typical points

Every stop fell 24 ns to 66 ns after a rising clock edge, at the comparator's decision, where the
breakpoints held the step under s ns. The 5 ns grid took a sixth of the reference's CPU time and
gave the same bits at five of the six points, but it stopped in 7 of 18 runs, so it was not
adopted, and neither was any other row of the table. A rerun of one stop (typical 30 nA +0.6,
13.54 us, 5 ns grid) with ``set ngdebug`` reported NaN at every node of the channel in the failing
step and a singular matrix at the internal node of one Rdac strip (r3_cmc), so the NaN reaches the
resistors' models as well as the MOS models within one step.

Attempt 9: slower edges at the decision
---------------------------------------

The failure mechanism points at the sharp regeneration of the SR latch and its drive into the
flip-flop. Three scratch netlists slowed those edges, each with the 5 ns grid of attempt 8 and its
options. The added parts were ideal in the scratch deck.

.. list-table::
   :header-rows: 1

   * - Change
     - Runs that stopped
     - Six points: stray transitions, bits that differ
   * - 100 kOhm and 50 fF between the SR latch's output and the flip-flop's D
     - 2 of 5 (fast 30 nA +0.6, slow 30 nA +0.6)
     - 1 stray transition at typical 30 nA -0.3; 2 bits at typical 3 nA +0.6
   * - 10 fF on each SR latch output
     - 2 of 8 (fast 3 nA -0.6 at 7.5 us, slow 30 nA +0.6 at 72.6 us); with a 1 ns grid, or a 1 ns
       grid from 15 ns to 80 ns only, 1 of 5 short runs each
     - no stray transition; 2 bits at typical 3 nA +0.6
   * - 10 fF on each node of the regenerative latch (set, set_n)
     - 1 of 2 short runs, 83 ns after the edge
     - not run

Each slower edge moved the stops but removed none, so no change was made to the comparator.

Attempt 10: retiming on the rising edge
---------------------------------------

Retiming on the rising edge would keep D still while the flip-flop's master is transparent. It
also moves the DAC's update half a period later, which the architecture rules out for this loop,
whose poles would move from ``|z| = 0.71`` to the unit circle. Its numerical effect was tested first,
because without one the design change has no reason. A scratch netlist clocked the flip-flop from
clk itself, with the 5 ns grid and its options, on the five short runs that had stopped before. The
typical 30 nA +0.6 run stopped at 2.53 us, 32 ns after a rising edge, at the comparator's decision,
while the master was opaque. So the transparent master is not what lets the step fail, and the
design change, with its proof on the model and the integrator bench, was not made.

Best figure
-----------

252,373 to 277,833 points and 785 s to 874 s of CPU time for a 258.5 us channel transient under the
tight options (the reference set of attempt 8, six runs side by side). Similar runs had taken
1,275 s to 1,390 s in attempt 7, four side by side; the difference was not traced. No setting at
a quarter of the CPU time or less ran every run: the cheapest, the 5 ns grid of attempt 8, took a
sixth, but stopped in 7 of 18 runs. The clean-clone CI of commit d8a4d88 on 2026-12-22, with the
tight options, took 4,095 s, its channel transients 15 to 22 minutes each, while three behaviour
runs of the channel shared the 8 cores for 39, 59 and all 68 of its minutes. A clean-clone CI of commit 25fd99d (documents
only since) on the same day, with the machine otherwise idle, took 3,168 s, its channel transients
13 to 17 minutes each. The 45 minutes asked of CI was not reached, and the item stays listed in
signoff/pending. The earlier figures follow.

About 260,000 points and 1,300 s to 1,400 s of CPU time for a 258.5 us channel transient under the
tight options (attempt 7, four runs side by side). A 275 us run under the same options was not
rerun beside them; scaled by length it would take about 1,450 s, so each run now costs about 94%
of the old one, against the half that was asked. In the clean-clone CI of commit 8e8a363, with
the machine otherwise idle, each wave of eight channel transients took 25 to 28 minutes and the
whole run 5,460 s, just over the 90 minutes that the project holds CI to. The last landing had
taken 6,689 s. The item stays listed in signoff/pending.

The clean-clone CI of commit 4ccb1f4 added the decimator and flow benches (about 1 and 3 minutes
on one worker, ahead of the channel transients) and the preamp recovery runs, and cut the supply
bench from 60 us to 25 us (5 min 23 s to 2 min 17 s). On the same machine, otherwise idle, each
channel transient then took 35 to 38 minutes in a full wave, against 25 to 28 minutes for the same
decks in the CI of commit 8e8a363, and the whole run took 6,747 s. The worker that ran the flow
started its first channel transient about 3 minutes after the first ones, so the flow sets the
start of the last wave's last run.
