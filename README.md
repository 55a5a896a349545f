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

RESULTS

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
the typical corner and prints the ones density and the current read back from it. `make test` runs
the measurement tests, then `signoff run signoff/cosmo_faraday.toml`, then prints `signoff/pending`.
`make bench NAME=transimpedance CORNER=slow` runs one bench at one corner. CI runs `.ci/run`, which
builds its own virtual environment and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit per block, and channel.spice that joins them |
| benches | ngspice decks, one per bench of the sign-off configuration |
| scripts | measurement code used as post scripts of the benches, and the run helper |
| signoff | the configuration, the locked limits and the pending list |
| tests | pytest tests of the measurement code, planted faults |
| doc | design review table and design notes |
