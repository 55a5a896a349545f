cosmo-faraday datasheet
=======================

cosmo-faraday is the current-input front end of an ion-mobility gas detector on IHP SG13G2. It
converts a Faraday-plate current of +/-3 nA or +/-30 nA full scale, chosen by the range pin, over a
1 kHz band into 17-bit words at 3.906 kS/s. A transimpedance preamp with a resistive T-network
turns the current into a voltage (vp), a first-order continuous-time delta-sigma loop turns vp into
a 1 MHz bitstream, and a sinc2 decimator by 256 turns the bitstream into words.

The analog channel, from iin to dout, is transistor-level on sg13_lv MOS, rhigh and cap_cmim, with a
retiming flip-flop from sg13g2_stdcell. Every analog block is drawn and extracted. The decimator is
synthesised RTL (rtl/sinc2_decimator.sv), placed and routed by the kit's stock OpenROAD flow.

Block diagram
-------------

::

              vcm                        vdac_lo  vdac_hi
               |                            |        |
   iin ---+--[ preamp ]-- vp --[ integrator ]-- vi --[ comparator ]--[ DFF ]-- dout --[ sinc2 / 256 ]-- data, valid
          |  A1, T-network, Cf   Rin, Rdac, Roff,     StrongARM,      sg13g2_   |
        sensor  range pin        Cint, A2             SR latch        dfrbp_1   |
                                   ^                                            |
                                   +------ vd --[ dac ]-------------------------+
   [ bias ]  beta multiplier with start-up, vbp to A1 and A2
   [ nulling ]  auto-zero amplifier on A1's auxiliary pair, phases from the sequencer beside the decimator

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - iin
     - in
     - vcm
     - Faraday-plate current, positive into the pin
   * - range
     - in
     - 0 or vdd
     - 0 selects 3 nA full scale (100 MOhm nominal), vdd selects 30 nA (10 MOhm)
   * - clk
     - in
     - 0 to vdd
     - 1 MHz clock. The comparator decides on the rising edge, the decimator counts on it
   * - rst_n
     - in
     - 0 to vdd
     - Reset of the retiming flip-flop and the decimator, active low. It is asserted
       asynchronously. Its release must come from a register clocked on the rising edge of clk,
       because the decimator has no reset synchroniser
   * - vcm
     - in
     - 0.45 V
     - Common-mode reference
   * - vdac_lo, vdac_hi
     - in
     - 0.15 V, 0.75 V
     - DAC levels
   * - az
     - in
     - 0 or vdd
     - vdd selects the auto-zero mode of the preamp (below). It may change at any time; the logic
       synchronises it to clk
   * - dout
     - out
     - 0 to vdd
     - Bitstream, 1 selects vdac_hi. Positive input current gives more ones
   * - data[16:0]
     - out
     - 0 to vdd
     - Decimated word, unsigned, 65,536 at all ones
   * - valid
     - out
     - 0 to vdd
     - High for one clk cycle every 256 cycles, with a new word on data
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V
     - One supply

Operation
---------

The ones density of dout is 0.5 + (vcm + 75 mV - vp) / 1.02 V. At zero input vp rests 75 mV above
vcm, and an input current I moves it by -Z I, so the density is 0.5 + Z I / 1.02 V. A word reads
the density times 65,536, so the input current is

   I = (data / 65,536 - 0.5) x 1.02 V / Z.

Z is the untrimmed transimpedance, which lies within +/-40% of nominal over process, supply and
temperature. The system must calibrate the gain with a known current, and the offset with the
input open, because both are untrimmed.

The decimator forms two running sums of the bits and two combs at the word rate, all modulo 2^17.
Each word is the triangle-weighted sum of the last 512 bits, which sets a sinc2 response with
nulls at multiples of 3.906 kHz. The first word after reset holds only the last 256 bits with
rising weights, so it reads half the true value (32,896 at all ones). Words from the second on are
exact, and a system must discard the first.

Electrical characteristics
--------------------------

.. include:: characteristics.rst

Every bench simulates the extracted netlists of the six analog blocks (Magic, with their parallel
fingers joined), as the Source column says. The integrator amplifier's offset sigma is a run of A2
alone on its schematic, and the comparator and DAC rows come from their own configurations
(signoff/comparator.toml, signoff/dac.toml) beside the channel's. The SNDR comes from the real-number model of the modulator, whose parameters are measured by block decks at
the same corner and whose noise is sized from a .noise estimate of the preamp. The noise figure is
itself a .noise estimate, because ngspice has no periodic noise analysis and its devices are silent
in transient. The decimator's figures come from the routed layout of the flow, timed at the slow
and fast Liberty corners with a 5% derate. The corners are typical (tt, 1.2 V, 27 C), slow (ss,
1.08 V, -40 C, and 105 C for the SNDR) and fast (ff, 1.32 V, 105 C).

Typical curves
--------------

Every plot below is generated by scripts/datasheet_plots.py (``make datasheet``) from the benches'
own output, and names its source. The preamp, recovery and SNDR curves come from ``signoff sim``
runs of those benches at each corner, made by ``make datasheet`` on 2026-12-23 on the tree of
commit 374ece7 with every block extracted. The channel densities come from the modulator bench's
runs in the clean-clone CI of commit 374ece7 on 2026-12-23, which also made the table above but
for the four rows that its lead paragraph names.

.. figure:: plots/preamp_transfer.png

   Preamp DC transfer on the 3 nA range and end-point nonlinearity on both ranges.

.. figure:: plots/transimpedance_corners.png

   DC transimpedance at each corner against nominal.

.. figure:: plots/loop_gain.png

   Loop gain of the preamp with the 10 pF sensor, both ranges.

.. figure:: plots/noise_density.png

   Input-referred noise density of the preamp and integrator input (.noise estimate).

.. figure:: plots/model_spectrum.png

   Spectrum of the model's bitstream for a -1 dBFS 200 Hz input at typical.

.. figure:: plots/densities.png

   Ones density of the transistor channel and of the model against the input, with their errors.

Power-up and overload
---------------------

At power-up the 10 pF sensor starts at 0 V and charges to vcm through the network while A1's
output sits at a rail, and the closed-loop pole then settles. An overload beyond full scale rails
vp in the same way. Both times are measured on the preamp and its bias alone (preamp_recovery
bench, no clock), from the supply reaching 90% of vdd, or from the end of an overload of four times
full scale held 200 us, to vp staying within 1% of full scale of its final reading. The 3 nA range
at slow is the longest case, because its closed-loop pole is the lowest (1.29 kHz): 827 us to power
up, and 702 us to recover from a negative overload, which rails vp high. The table above gives
every figure, and the plot shows the runs with a positive overload.

.. figure:: plots/recovery.png

   Preamp power-up and overload recovery at each corner, both ranges.

The whole channel was also taken through power-up, a range change and an overload at slow and
fast (design notes, channel behaviour). Each time runs to the end of the first 256-cycle window
whose density lies within 3% of full scale of the settled one, with +0.9 nA at the input. On
the extracted preamp with the other blocks as schematics, before the back end was drawn and A2
resized (``make behaviour-run``, commit d8a4d88, 2026-12-22), power-up at slow took
822.2 us from the release of rst_n, and an overload of four times full scale held 50 us took
591.5 us at slow and 352.5 us at fast from its end. On the schematic preamp (commit 44ffeaa), a
range change from 3 nA to 30 nA took 256.2 us at both corners, and power-up at fast 469.2 us.
These runs were not repeated on the drawn back end.

Auto-zero mode
--------------

With az = vdd the preamp's offset is nulled while its signal path stays in place. A nulling
amplifier (cell nulling) trims A1 through an auxiliary input pair on A1's folding nodes. In phase Z
it nulls its own offset on a 4 pF store, in phase N it senses A1's inputs and charges a 4 pF store
on A1's auxiliary pair. Each store has a matched twin on the other gate of its pair, switched in
step, so that switch charge and leakage are common to both gates. With az = 0 park switches hold
every store on vcm and the channel is the one that the locked rows judge.

The sequencer in the digital top counts a 64-cycle frame of clk, phase Z for 31 cycles and phase N
for 31, with one cycle between them, and changes each phase on a falling clk edge, away from the
comparator's decision. The frame repeats at 15.625 kHz, the fourth null of the sinc2 response, so
the residue of the phase changes falls in a null of the decimator. az passes a two-flop
synchroniser, and the first frame after it rises starts with phase Z.

.. list-table::
   :header-rows: 1

   * - Signal
     - From
     - Function
   * - az
     - pin
     - 0 keeps the preamp as signed off, vdd selects the auto-zero mode
   * - phase_z
     - logic, through sg13g2_buf_1
     - High for 31 cycles of each frame: the nulling amplifier nulls itself
   * - phase_n
     - logic, through sg13g2_buf_1
     - High for 31 cycles of each frame: the nulling amplifier trims A1

The auto-zero figures are project rows in the characteristics above. The offset row reads the
input current at which the integrator's mean current over whole az periods is zero, with a bench
servo keeping vi in range. The noise row is an estimate: A1 and the rest from a .noise run with the
nulling amplifier detached, plus the nulling amplifier's white density folded by the sampling of
both phases and its flicker weighted by (2 sin(pi f T))^2 with T the az period.

A channel transient at typical (``make channel-az`` on commit 49fb37c, the six extracted blocks,
the sequencer's RTL in ngspice) converts zero input to +1.32 pA with az = vdd and to +2.90 pA with
az = 0, read over 256 cycles after 451 us. The typical corner carries no mismatch, so both are
small; the offset rows above hold the mismatch. The whole channel draws the same supply current
in either mode, because the nulling amplifier stays biased with az = 0.

Decimator
---------

.. list-table::
   :header-rows: 1

   * - Register
     - Width
     - Function
   * - first_sum
     - 17
     - Running sum of bit_in
   * - second_sum
     - 17
     - Running sum of first_sum
   * - second_sum_held
     - 17
     - second_sum at the last word
   * - first_difference
     - 17
     - First comb output at the last word
   * - data
     - 17
     - Second comb output, the word
   * - phase
     - 8
     - Position in the 256-cycle frame

bit_in is launched by the retiming flip-flop on the falling edge of clk and sampled on the rising
edge, so it has half a period. data and valid change on the rising edge that follows the 256th bit
of a frame. In the clean-clone CI of commit 374ece7 on 2026-12-23 the routed decimator held 806 standard cells
(94 flip-flops) with 10,743 um2 of cell area, besides fill, in a core of 19,008 um2. Its timing is
in the table above.

.. figure:: plots/decimator_layout.png

   The routed decimator, 140 um core in a 180 um die with its power ring.

Layout
------

Each analog block is a cell of its own, drawn by its script in layout/.

.. figure:: plots/preamp_layout.png

   The drawn preamp core.

.. figure:: plots/integrator_layout.png

   The drawn integrator: A2, the resistor array and Cint.

.. figure:: plots/comparator_layout.png

   The drawn comparator, mirror-symmetric about its vertical axis.

.. figure:: plots/dac_layout.png

   The drawn DAC.

.. figure:: plots/bias_layout.png

   The drawn bias.

.. figure:: plots/nulling_layout.png

   The drawn nulling amplifier: its four stores as one 2 x 2 array, each pair on a diagonal.
