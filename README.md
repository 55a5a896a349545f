# cosmo-faraday

cosmo-faraday is the current-input front end of an ion-mobility gas detector on IHP SG13G2. It
digitises a Faraday-plate current of +/-3 nA or +/-30 nA full scale, chosen by the range pin, over a
1 kHz band. A transimpedance preamp with a resistive T-network turns the current into a voltage,
and a first-order continuous-time delta-sigma loop turns that voltage into a 1 MHz bitstream. Every
block from the input pin to the bitstream is transistor-level analog on sg13_lv MOS, rhigh and
cap_cmim, with a retiming flip-flop from sg13g2_stdcell.

```
            vcm                         vdac_lo  vdac_hi
             |                             |        |
 iin ---+--[ preamp ]-- vp --[ integrator ]-- vi --[ comparator ]-- decision --[ DFF ]-- dout
        |  A1, T-network, Cf    Rin, Rdac, Roff, Cint, A2   StrongARM, SR latch   sg13g2_dfrbp_1
      10 pF   range pin                     ^                                         | q, q_n
     (bench)                                +------ vd --[ dac ] (two transmission gates)
 [ bias ]  beta multiplier with start-up, vbp to A1 and A2
```

## Results

All figures below come from one `signoff run` of commit 1512acc in a clean clone (`.ci/run`, 76 minutes
on 8 cores). Every block was simulated from its SPICE schematic with estimated wire loads; no
layout is drawn yet, so nothing here is extracted. The noise figure is a `.noise` estimate of the
preamp at its rest point. The verdict was SIGNOFF OPEN: every row that has a bench is met, and the
rows of the model, the decimator and its flow are not built yet (signoff/pending).

| Row | Limit | Worst | Where |
|---|---|---|---|
| Transimpedance against nominal, each range | -40% to +40% | -39.91% | fast, 3 nA range |
| -3 dB bandwidth with the 10 pF source | at least 1 kHz | 1292 Hz | slow, 3 nA range |
| Preamp loop phase margin | at least 55 deg | 79.7 deg | fast, 30 nA range |
| DC end-point nonlinearity, 11 inputs | at most 0.5% | 0.0036% | slow, 3 nA range |
| Input-referred offset, 3 sigma about the mean, 40 samples | +/-750 pA | -359 pA | typical process, 1.08 V, 105 C |
| Input-referred noise, 10 Hz to 1 kHz (.noise estimate) | at most 10 pA (6 pA stretch) | 2.40 pA | typical |
| Supply current of the converting channel | at most 100 uA | 21.8 uA | typical, 1.2 V |
| Integrator loop phase margin | at least 55 deg | 74.9 deg | fast |
| Reference start-up, ramps of 1 us and 1 ms | at most 100 us | 0.75 us | slow, 1 us ramp |
| Ones density against vp, 256 cycles, typical | at most 1.5% | 0.84% | 3 nA range, -0.3 of full scale |
| Ones density against vp, 256 cycles, every corner | at most 3% | 1.36% | fast, 3 nA range, +0.6 of full scale |
| Ones density at full scale, slow (project row) | at most 3% | 1.01% | 3 nA range, -1 of full scale |
| SNDR, model agreement, decimator bench and reset, flow slack and routing | | not built | |

The planted fault (the bias start-up device's gate on vdd) failed the start-up row in the same run,
as it must.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| iin | in | vcm | Faraday-plate current |
| range | in | 0 or vdd | 0 selects 3 nA full scale (100 MOhm), 1 selects 30 nA (10 MOhm) |
| clk | in | 0 to vdd | 1 MHz clock, the comparator decides on the rising edge |
| rst_n | in | 0 to vdd | asynchronous reset of the retiming flip-flop, active low |
| vcm | in | 0.45 V | common-mode reference |
| vdac_lo, vdac_hi | in | 0.15 V, 0.75 V | DAC levels |
| dout | out | 0 to vdd | bitstream, 1 selects vdac_hi; positive input current gives more ones |
| vdd, vss | supply | 1.08 V to 1.32 V | one supply |

The ones density is 0.5 + (vcm + 75 mV - vp) / 1.02 V, where vp rests 75 mV above vcm at zero input
and falls by the input current times the transimpedance.

## Running it

The project needs these tools, all present on the chip machines: ngspice (45 or later), the IHP
SG13G2 kit under `$PDK_ROOT`, GNU make, Python 3.11 or later, and `signoff`, the sign-off command
that judges every row of the specification. Only a run that ends in `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Two commands set up and run a fresh machine from a clone:

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt && make run PYTHON=.venv/bin/python IIN=1 RANGE=3
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt && PATH=$PWD/.venv/bin:$PATH make test
```

`make run` converts a DC input of `IIN` nA on the `RANGE` nA range with the transistor channel at
the typical corner and prints the ones density and the current read back from it (1 nA on the
3 nA range read back as 0.9961 nA in a run of commit 1512acc, schematic). One such run takes about
20 minutes, because the channel transients use first-order integration (doc/design_notes.rst). `make test` runs
the measurement tests, then `signoff run signoff/cosmo_faraday.toml`, then prints `signoff/pending`.
`make bench NAME=transimpedance CORNER=slow` runs one bench at one corner. CI runs `.ci/run`, which
builds its own virtual environment, runs `make test`, fails on any test failure and on any verdict
but SIGNOFF PASS or SIGNOFF OPEN, and prints its own duration.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit per block, and channel.spice that joins them |
| benches | ngspice decks, one per bench of the sign-off configuration |
| scripts | measurement code used as post scripts of the benches, and the run helper |
| signoff | the configuration, the locked limits and the pending list |
| tests | pytest tests of the measurement code, planted faults |
| doc | design review table and design notes |
