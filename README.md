# cosmo-faraday

cosmo-faraday is the current-input front end of an ion-mobility gas detector on IHP SG13G2. It
digitises a Faraday-plate current of +/-3 nA or +/-30 nA full scale, chosen by the range pin, over a
1 kHz band, into 17-bit words at 3.906 kS/s. A transimpedance preamp with a resistive T-network
turns the current into a voltage, a first-order continuous-time delta-sigma loop turns that voltage
into a 1 MHz bitstream, and a sinc2 decimator by 256 turns the bitstream into words. Every block
from the input pin to the bitstream is transistor-level analog on sg13_lv MOS, rhigh and cap_cmim,
with a retiming flip-flop from sg13g2_stdcell. The decimator is synthesised SystemVerilog, placed
and routed by the kit's stock OpenROAD flow. With the az pin high the preamp is auto-zeroed: a
nulling amplifier trims A1 through an auxiliary input pair, in a 64-cycle frame that a sequencer
beside the decimator times, and the input offset falls from hundreds of pA to a few pA.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

```
            vcm                         vdac_lo  vdac_hi
             |                             |        |
 iin ---+--[ preamp ]-- vp --[ integrator ]-- vi --[ comparator ]-- decision --[ DFF ]-- dout --[ sinc2 / 256 ]-- data, valid
        |  A1, T-network, Cf    Rin, Rdac, Roff, Cint, A2   StrongARM, SR latch   sg13g2_dfrbp_1
      10 pF   range pin                     ^                                         | q, q_n
     (bench)                                +------ vd --[ dac ] (two transmission gates)
 [ bias ]  beta multiplier with start-up, vbp to A1 and A2
```

Every analog block is drawn by a short gdstk script in layout/ on the shared primitives of
layout/drawing.py, and plotted by layout/plot_layout.py:

| Block | Drawing | Its own configuration and row |
|---|---|---|
| preamp | A1 in rows with its input pair in common centroid, the T-network and tap divider as one array of 41 equal rhigh strips, Cf with its top plate on iin, the range switch under R3b | signoff/preamp.toml: transimpedance, bandwidth, phase margin, nonlinearity |
| integrator | A2's pair in common centroid and its mirror interdigitated, with dummies; Rin, Rdac, Roff and the tap divider as one array of 60 equal strips; Cint with its bottom plate on vi | signoff/integrator.toml: integrator loop phase margin |
| comparator | pair, latch and reset devices mirror images about one axis, inp and inn routed alike | signoff/comparator.toml: decision right at +1 mV and -1 mV |
| dac | the four switches side by side on one short vd | signoff/dac.toml: on-resistance against Rdac |
| bias | m1 amid the eight m2 units, the resistor as equal unit strips, with dummies | signoff/bias.toml: start-up on ramps of 1 us and 1 ms |
| nulling | the four 4 pF stores as one 2 x 2 array with each differential pair on a diagonal, the nulling amplifier's pairs ABBA with dummies, each store switch and its twin alike | signoff/nulling.toml: net switch charge into sense per az period |

Each configuration checks its block with the kit's KLayout DRC and Magic/netgen LVS and judges its
row on the extracted netlist at every corner. signoff/cosmo_faraday.toml simulates all six
extracted netlists, with their parallel fingers joined by layout/merge_fingers.py
(`make extract`), in every bench, the channel transients included.

![Preamp core layout](doc/plots/preamp_layout.png)
![Integrator layout](doc/plots/integrator_layout.png)
![Comparator layout](doc/plots/comparator_layout.png)
![DAC layout](doc/plots/dac_layout.png)
![Bias layout](doc/plots/bias_layout.png)
![Nulling amplifier layout](doc/plots/nulling_layout.png)

## Results

The latest clean-clone `.ci/run`, of commit cb3a1df on 2026-12-23 with an empty HOME on an otherwise
idle machine, passed in 7,057 s. All seven configurations ended in SIGNOFF PASS and every planted
fault was caught. The duration is over the 80 minutes asked and the 70 held, and 2.4 minutes under
the 120-minute hard limit (signoff/pending, ci_duration_auto_zero). The channel transients ran 30
minutes or more each against 16 to 18, because every channel bench now carries the parked nulling
cell. In the CI of commit 49fb37c they took the same time points as before the auto-zero mode. The
circuits are those of commit 49fb37c, whose clean-clone CI took 5,677 s and ended in SIGNOFF FAIL,
because the five modulator runs at slow on the 3 nA range found no AC operating point in the model's
preamp deck. Starting values for the parked amplifier in that deck (commit 97ce621) let them
convert, and in the CI of commit cb3a1df they ran in full. That run gave 0.080% at full scale at
slow, and 0.343% as the worst density error over every corner (fast, 30 nA range, +0.6 of full
scale), on the channel with its extracted blocks.

Every transistor figure is simulated on the extracted netlists of all six analog blocks (fingers
joined), except the integrator amplifier's matching, a run of A2 alone on its schematic. The noise
figures are estimates (`.noise`, and for noise_az the nulling amplifier's folded density added). The
SNDR figures come from the model. The figures below are from the clean-clone CI of commit 49fb37c
where it gave them. The rows marked with an asterisk come from the clean-clone CI of commit d63d738
(before the auto-zero mode), because that run gave no value at slow on the 3 nA range.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Transimpedance against nominal, each range | -40% to +40% | -39.91% | fast, 3 nA range | extracted preamp |
| -3 dB bandwidth with the 10 pF source | at least 1 kHz | 1288 Hz | slow, 3 nA range | extracted preamp |
| Preamp loop phase margin | at least 55 deg | 75.9 deg | fast, 30 nA range | extracted preamp |
| DC end-point nonlinearity, 11 inputs | at most 0.5% | 0.0038% | fast, 30 nA range | extracted preamp |
| Input-referred offset, mean and 3 sigma of 40 samples, az = 0 | at most 750 pA | +542.1 pA | 1.08 V, 105 C | extracted blocks |
| Input-referred offset with az = 1, mean and 3 sigma of 40 samples (project row) | at most 100 pA | -54.5 pA | 1.08 V, 105 C | extracted blocks |
| Integrator amplifier offset, sigma of 40 samples (project row) | at most 0.4 mV | 0.308 mV | typical | A2 alone, schematic |
| Input-referred noise, 10 Hz to 1 kHz (.noise estimate) | at most 10 pA (6 pA stretch) | 3.35 pA | typical | extracted preamp and integrator |
| Input-referred noise with az = 1 (estimate, project row) | at most 10 pA | 6.55 pA | typical | extracted blocks, An's schematic |
| Supply current of the converting channel | at most 100 uA | 24.2 uA | typical, 1.2 V | channel, extracted blocks |
| Supply current with az = 1, bias, preamp, nulling and integrator (project row) | at most 100 uA | 24.2 uA | typical, 1.2 V | extracted blocks |
| Switch charge into sense per az period (project row) | -0.3 to +0.3 fC | -0.046 fC | typical | extracted blocks |
| Integrator loop phase margin | at least 55 deg | 72.8 deg (71.3 deg alone) | fast | extracted integrator |
| Reference start-up, ramps of 1 us and 1 ms | at most 100 us | 0.77 us (0.78 us alone) | slow, 1 us ramp | extracted bias |
| Comparator decision at +1 mV and -1 mV (project row) | right | right | every corner | extracted comparator |
| DAC on-resistance against Rdac (project row) | at most 0.1% | 0.041% | fast | extracted DAC |
| SNDR in 1 kHz, -1 dBFS 200 Hz sine, 3 nA range | at least 42 dB | 53.3 dB | slow, 105 C | model |
| SNDR, stretch | at least 50 dB | 54.0 dB | typical | model |
| Decimator bench, failed checks | 0 | 0 | typical | model and RTL in Icarus |
| Decimator outputs unknown after reset | 0 | 0 | typical | RTL in Icarus |
| Auto-zero sequencer bench, failed checks (project row) | 0 | 0 | typical | RTL in Icarus |
| Digital top setup slack, slow and fast, 5% derate | at least 0 | 298.3 ns | slow | routed digital top |
| Digital top hold slack, slow and fast, 5% derate | at least 0 | 0.094 ns | fast | routed digital top |
| Digital top routing violations | 0 | 0 | | routed digital top |
| Digital top core area, stretch (reported) | none | 19,008 um2 | | routed digital top |
| Ones density against vp, 256 cycles, typical | at most 1.5% | 0.13% | 30 nA range, -0.6 of full scale | channel, extracted blocks |
| Ones density against vp, 256 cycles, every corner | at most 3% | no value at slow, 3 nA range (0.28% * in the last passing CI) | slow, 3 nA range | channel, extracted blocks |
| Model density against the transistors', typical | at most 2% | 0.19% | 3 nA range, +0.6 of full scale | model and channel, same window |
| Ones density at full scale, slow | at most 3% | no value (0.080% * in the last passing CI) | 3 nA range | channel, extracted blocks |
| Stray flip-flop transitions, every channel transient | 0 | 0 | the 19 runs that ran | channel, extracted blocks |
| Preamp power-up to 1% of full scale (reported) | none | 819 us | slow, 3 nA range | extracted preamp |
| Preamp overload recovery to 1% of full scale (reported) | none | 699 us | slow, 3 nA range, -4 times full scale | extracted preamp |

A figure marked "alone" comes from the block's own configuration. The drawn blocks measure
66,654 um2 (preamp), 29,368 um2 (nulling amplifier), 26,272 um2 (integrator), 6,109 um2 (bias),
1,022 um2 (comparator) and 144 um2 (DAC).

The six planted faults were caught in that run: one R3b strip drawn to vcm and the nulling
amplifier's twin store of phase N landed on aux_p each fail LVS, a sequencer with no gap after
phase N fails its cocotb bench, the start-up device's gate on vdd fails the start-up row, Rin drawn
as 7 strips instead of 17 fails the SNDR row, and a comb of the decimator that holds the sum before
the frame's last bit fails the decimator bench (figures of the faulted runs: 235.5 us, 17.1 dB and
57 failed checks in the clean-clone CI of commit d63d738).

The densities are counted over the 256 bits between two falling clock edges, where the DAC
switches, and corrected by vi at those edges, so they hold no window residue. The corner crossings
are in doc/corner_crossings.rst. The behaviour runs of the whole channel at slow and fast are in the
design notes (channel behaviour). They ran on commit d8a4d88, with the preamp extracted and the
other blocks as schematics: power-up at slow recovered in 822.2 us, and overload in 591.5 us at
slow and 352.5 us at fast. They were not rerun on the drawn back end.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| iin | in | vcm | Faraday-plate current |
| range | in | 0 or vdd | 0 selects 3 nA full scale (100 MOhm), 1 selects 30 nA (10 MOhm) |
| clk | in | 0 to vdd | 1 MHz clock, the comparator decides on the rising edge |
| rst_n | in | 0 to vdd | reset of the retiming flip-flop and the decimator, active low, asserted asynchronously and released from a register clocked on the rising edge of clk (the decimator has no reset synchroniser) |
| vcm | in | 0.45 V | common-mode reference |
| vdac_lo, vdac_hi | in | 0.15 V, 0.75 V | DAC levels |
| az | in | 0 or vdd | 0 keeps the preamp as signed off, vdd auto-zeroes it; the logic takes it through a two-flop synchroniser |
| phase_z, phase_n | out of the logic, in to the analog | 0 to vdd | auto-zero phases, 31 clk cycles each in a 64-cycle frame with one cycle between, changing on falling clk edges; both low with az = 0 or in reset |
| dout | out | 0 to vdd | bitstream, 1 selects vdac_hi; positive input current gives more ones |
| data[16:0] | out | 0 to vdd | decimated word, unsigned, 65,536 at all ones; the first word after reset reads half |
| valid | out | 0 to vdd | high for one clk cycle every 256, with a new word on data |
| vdd, vss | supply | 1.08 V to 1.32 V | one supply |

The ones density is 0.5 + (vcm + 75 mV - vp) / 1.02 V, where vp rests 75 mV above vcm at zero input
and falls by the input current times the transimpedance.

## Running it

The project needs these tools, all present on the chip machines: ngspice (45 or later), the IHP
SG13G2 kit under `$PDK_ROOT`, Icarus Verilog (13 or later, for the model and the decimator's
benches), OpenROAD with Yosys and the OpenROAD flow scripts under `$FLOW_HOME` (for the decimator's
flow), GNU make, Python 3.11 or later with the packages of requirements.txt (cocotb among them),
and `signoff`, the sign-off command that judges every row of the specification. Only a run whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`.

Two commands set up and run a fresh machine from a clone:

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt && PATH=$PWD/.venv/bin:$PATH make run IIN=1 RANGE=3
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt && PATH=$PWD/.venv/bin:$PATH make test
```

`make run` draws and extracts the analog blocks and converts a DC input of `IIN` nA on the `RANGE` nA range with the
transistor channel at the typical corner, and prints the ones density, the model's density over
the same window and the current read back from it. One such run takes about half an hour, because
the channel transients need tight solver options around the retiming flip-flop
(doc/design_notes.rst, channel transients).
`make test` runs the measurement tests, draws and extracts the six analog blocks (`make extract`),
runs `signoff run` on the six block configurations side by side, one core each, then on
signoff/cosmo_faraday.toml, and prints `signoff/pending`.
`make bench NAME=transimpedance CORNER=slow` runs one bench at one corner. `make decimator` runs the
decimator's cocotb bench and reset test, and `make flow` its OpenROAD flow (about 3 minutes).
`make datasheet RUN_NAME=...` reruns the preamp, recovery and sndr benches at each corner and
writes the datasheet's plots and characteristics table from them and from the whole signoff run in
build/signoff/cosmo_faraday and the comparator and DAC runs beside it (it needs matplotlib,
requirements-doc.txt). `make crossings` runs each
block's shortest benches at the corner crossings outside CI and writes doc/corner_crossings.rst, and
`make behaviour` runs the power-up, range-change and overload decks of the channel at slow and fast
outside CI, and `make behaviour-run NAME=overload CORNER=fast` one of them in its own folder, so
that several can run side by side. Both simulate the six extracted blocks. `make channel-az`
runs the whole channel at zero input with az = 1, the sequencer's RTL inside ngspice by d_cosim,
and with az = 0, 708 us each side by side (about 40 minutes), and reads the converted zero of each;
`make model-az` reads the model's converted zero with az = 0 and az = 1 at typical. CI runs
`.ci/run`, which builds its own virtual environment, runs `make test`, fails on any test failure
and on any verdict but SIGNOFF PASS or SIGNOFF OPEN, and prints its own duration.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit per block, and channel.spice that joins them |
| rtl | the digital top (frontend_logic): the sinc2 decimator and the auto-zero sequencer |
| model | the real-number SystemVerilog model of the channel and its Icarus testbench |
| layout | one gdstk script per analog block on the shared primitives of drawing.py, the layout plot script, and the script that joins the fingers of the extracted netlists |
| flow | the OpenROAD flow script of the digital top, its configuration, constraints and sign-off timing script |
| benches | ngspice decks, one per bench of the sign-off configuration |
| scripts | the modulator, sndr and decimator command benches, the model's block-deck runner, measurement code used by the benches, the flow's report reader, the datasheet generators and the run helper |
| signoff | the configurations (channel and each drawn block), the locked limits and the pending list |
| crossings, behaviour | configurations run outside CI by make targets |
| tests | pytest tests of the measurement code, the decimator's cocotb bench and reset testbench (tests/decimator), test inputs (cases), planted faults |
| doc | datasheet with its plots and generated characteristics table, design review table, design notes, corner crossings, attempts on unmet items |
