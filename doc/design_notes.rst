Design notes
============

Failures met while designing, each with its cause and the fix. Figures are from schematic runs
with ``signoff sim`` unless a line says otherwise.

Preamp op-amp (A1)
------------------

- **Low gain from the NMOS loads.** The first A1 had a plain NMOS mirror and NMOS driver and
  reached only 69 dB at typical. The kit's long NMOS devices have an Early voltage of only
  2 V to 4 V at 1 uA, even at L = 12 um (halo implants), while the PMOS pair reaches about 40 V.
  We cascoded the load mirror, which gave 85 dB at typical and 89 dB at ss, -40 C.
- **Cascode in triode at ff, 105 C.** With the cascode gate set by a third-width NMOS diode, the
  cascode fell into triode at ff, 105 C, where the long NMOS threshold is 0.09 V and the bias
  current doubles, so the gain dropped to 71 dB. The cascode gate is now a replica of the mirror
  device plus the drop of the bias current across 85 kOhm of rhigh, which tracks the mirror's
  Vds. The gain at fast rose to 76 dB (ff, 105 C, 1.32 V, open-loop sweep in a scratch deck).
- **Still short at fast.** The transimpedance window needs 86 dB at fast, and 76 dB leaves the
  3 nA range at -40.33% at fast while the 10 MOhm range is inside (transimpedance bench, unit
  length 82.4 um). A cascode mirror cannot keep both devices saturated at ff, 105 C, because the
  mirror's Vgs is barely more than its own Vdsat there. A folded-cascode first stage feeding a
  PMOS driver is the candidate fix. The row is listed in signoff/pending.

Preamp network
--------------

- **Unit length.** The network uses 18, 3, 2 and 6 parallel units of one rhigh strip (R1, R2,
  R3a, R3b) and a tap divider of 2 over 8 units, which gives exactly a ratio of 10 between the
  ranges. The unit length was first set to 85.4 um from a typical run and then moved to 82.4 um
  from runs at slow and fast, which centres the 10 MOhm range at -3.8% (typical), +39.8% (slow)
  and -39.9% (fast).
- **Loop probe.** A loop-gain probe needs a break that no bench element can make on the input
  node, so A1's inverting input is brought out as its own port (sense). The channel joins it to
  iin at the pin, and closed_loop puts the probe between them, where it drives a gate.

Integrator
----------

- **Built-in offset of A2.** A weak-inversion driver of its own geometry left 1 mV to 8 mV of
  built-in offset, because it ran at a lower Vgs than the mirror. The driver is now eight fingers of
  the mirror device, which leaves 0.05 mV to 0.23 mV.
- **GBW at slow.** With 0.94 pF of compensation A2 reached only 2.3 MHz at slow. 0.6 pF with an
  rhigh zero resistor gives 3.4 MHz, and fast keeps 75 degrees.
- **Probe artefact.** Above 100 MHz the loop probe on vcm picks up coupling through the pair's
  gate capacitance and the reading climbs back above unity, so the sweep stops at 100 MHz.
- **Overload at slow (second plan reading).** With Rin = Rdac the DAC balances only +/-0.30 V at
  vp, less than the +/-0.42 V of full scale at slow. Rin is now 1.7 Rdac.
- **Shift cancellation.** The first integrator cancelled a 0.1547 vcm shift, while the preamp's
  network gives 0.1667 vcm. Roff now returns to the same 0.8 vcm tap ratio as the preamp, with
  18 5/6 strips in series.

Comparator and DAC
------------------

- **Kickback flipped a -1 mV decision.** A 2u/0.26u pair with a strong tail kicked 2 fC to 4 fC
  onto inp, which sees ten times the source impedance of inn. The pair is now 1u/0.26u with a
  starved 0.15u/10u tail, so it integrates for 30 ns to 50 ns and the kick averages out. The bit
  is right down to 0.3 mV at every corner.
- **Wide tail.** A 0.5u/1u tail dumped its channel charge into the tail node at the falling edge.
  A narrow tail sets the small current by W/L instead of by a large gate.
- **DAC high level.** A 4u PMOS gave 1.53 kOhm at typical and would pass 2 kOhm at slow. The
  8u PMOS gives 1.10 kOhm at slow.

Bias
----

- **Supply sensitivity.** Without cascodes the beta multiplier rose 30% per volt of supply and
  reached 2.24 times typical at fast. Cascodes on the core pair cut this to about 7% per volt and
  the spread to 0.515 to 2.03 of typical.
- **Start-up that never shut.** The first sense branch could not overdrive its pull-down, so the
  start-up device kept injecting and the current reached 1.67 uA. The sense device is now a bias
  unit against a 200 um long pull-down of 0.12 uA.
- **Start-up leg current.** That pull-down first drew 0.12 uA at all times, 12% of the bias
  current at typical against the 1% allowed to the start-up leg. The pull-downs are now gated by an
  inverter on ctl, so they switch off once the mirror copy has set ctl high, and only leakage is
  left (0.03% at typical, 0.18% at fast, startup bench).
- **Start-up latch on fast ramps.** Without a capacitor on ctl, a 1 us ramp lifted ctl to 0.74 of
  vdd before the inverter output came up, and the latch never armed. 150 fF of cap_cmim holds ctl
  low during the ramp. On slow ramps at 27 C and above, leakage sets ctl high first and the latch
  stays unarmed, but the core then starts by itself, because the sense device copies the core's
  own current.
- **ngspice.** A ``.param`` named ``ln`` breaks the PSP model expressions, because it collides
  with the ``ln()`` function.

Channel transients
------------------

- **Density error from the integration.** With ngspice's default truncation-error tolerance
  (trtol = 7) the channel at +0.3 of full scale read 1.55% and 2.92% of full scale too many ones
  in two runs that differed only in their start, while the window's residue on Cint was below
  0.2 counts. The charge was lost in the time steps. trtol = 1 in the configuration's [spice]
  options gave 0.22% on the same case, at about 1.7 times the run time.
- **Timestep too small.** Two runs stopped with "timestep too small" on the reference nodes after
  the reset was moved to 0.3 us. The bench references now have decoupling (100 pF on vcm, 10 pF on
  each DAC level), and the trtol = 1 run of the failing case completed.
