Design notes
============

Failures met while designing, each with its cause and the fix. Figures are from schematic runs
with ``signoff sim`` unless a line says otherwise.

Preamp op-amp (A1)
------------------

A1 is a folded-cascode first stage (PMOS pair in weak inversion, long NMOS sinks, NMOS and PMOS
cascodes) driving a PMOS common-source second stage with an NMOS current-source load. It draws
9.7 uA at typical. Its open-loop gain with the Rin load, from scratch sweeps of the output level,
is 103 dB to 105 dB at typical and slow and 97 dB to 100 dB at fast over the used range, and
91.7 dB at 0.10 V and 95.0 dB at vdd - 0.12 V at ss, -40 C, 1.08 V.

- **Low gain from the NMOS loads.** The first A1 had a plain NMOS mirror and NMOS driver and
  reached only 69 dB at typical. The kit's long NMOS devices have an Early voltage of only
  2 V to 4 V at 1 uA, even at L = 12 um (halo implants), while the PMOS pair reaches about 40 V.
  A cascoded NMOS mirror gave 85 dB at typical and 89 dB at ss, -40 C.
- **Cascode in triode at ff, 105 C.** There the long NMOS threshold falls to 0.09 V and the bias
  current doubles, so the diode side of an NMOS cascode mirror has no headroom, and the gain fell
  to 71 dB (76 dB with a replica-plus-rhigh cascode bias). That left the 3 nA range at -40.33% at
  fast (transimpedance bench). The folded cascode removes the diode-side constraint, because
  its mirror is PMOS, and its NMOS fold node sits at an rhigh drop of the bias current (0.30 V
  typical, 0.22 V slow, 0.39 V fast).
- **Driver width effect.** A 32 um driver against a 4 um mirror needed about 80 mV more Vgs
  (narrow-width effect), which left 25 uV to 43 uV of systematic offset. The driver is made of
  copies of the mirror unit. Ten copies left at most 12.6 uV over the used range at fast.
- **Second-stage load in triode at fast.** A 2u/16u load had 0.34 V of Vdsat at ff, 105 C. The
  4u/16u load saturates by 0.3 V.
- **Mirror noise and mismatch.** A weak-inversion 4u/4u PMOS mirror carried 28% of the noise and
  about 0.3 mV of offset. A strong-inversion 2u/6u mirror at 0.35 uA replaced it.
- **Driver gate leakage.** A 208 um2 driver loaded the first stage with about 9 nS at ff, 105 C,
  which halved its output resistance. The mirror unit was kept small for this reason (see below for
  the driver's final 192 um2).
- **Sink mismatch.** 3u/16u sinks contributed about 0.49 mV. 10u/48u sinks at lower density
  bring A1's sigma(Vos) to 0.33 mV (40 mismatch seeds in a scratch deck).
- **Cascodes at the crossing.** At ff, 105 C, 1.08 V the NMOS cascode first had only 0.14 V and
  fell into triode. Wider sinks and a smaller fold drop fixed it.
- **PMOS cascode in triode at ss, 1.08 V, 105 C.** At that crossing the bias current is about twice
  typical, so the driver's Vsg held stage1 at 0.50 V while the fold node sat at 0.37 V, and
  xcascode_p had 0.13 V against a Vdsat of 0.18 V. A1's gain fell to 7,300 (77 dB), and the 3 nA
  range read -40.08% in a schematic run, 0.14% below the same crossing at ff. The driver now has
  sixteen mirror units instead of ten, so it runs below the mirror's current density and lifts
  stage1 by about 60 mV. The gain there is 27,000, the 3 nA range reads -39.96%, and the top side at
  ff, wcs, -40 C stays at +39.76% (schematic transimpedance runs at the crossings and the three
  corners). Lower fold drops or wider NMOS cascodes gained at most 0.06%. The driver's gate area
  grows from 120 um2 to 192 um2, which adds under 0.1 mV of systematic offset.

Preamp network
--------------

- **Unit length.** The network uses 18, 3, 2 and 6 parallel units of one rhigh strip (R1, R2,
  R3a, R3b) and a tap divider of 2 over 8 units, which gives exactly a ratio of 10 between the
  ranges. The unit length was first set to 85.4 um from a typical run, then to 82.4 um from runs
  at slow and fast, and to 82.37 um with the folded A1, which puts the worst edges (+39.79% slow
  and -39.91% fast) at the same margin of 0.146% in ratio (transimpedance bench, schematic).
- **Unit length on the extracted preamp.** Magic extracts all 41 unit strips of the drawn array
  at l = 82.37 um and w = 0.5 um, equal to the schematic. On the extracted preamp
  (``signoff sim`` of transimpedance at slow and fast) 82.365 um, 82.37 um and 82.375 um leave
  0.147%, 0.147% and 0.141% at the worse edge. Equal margins would need 82.3675 um, which is off the
  5 nm grid, so 82.37 um stays.
- **Loop probe.** A loop-gain probe needs a break that no bench element can make on the input
  node, so A1's inverting input is brought out as its own port (sense). The channel joins it to
  iin at the pin, and closed_loop puts the probe between them, where it drives a gate.

Preamp layout
-------------

layout/preamp.py draws the preamp core with gdstk: transistor rows with one Metal2 track per net
and a Metal3 bus line per net, the 41 rhigh strips of the network and tap divider in one array with
a dummy strip at each end, Cf as one cap_cmim with its top plate on iin, and the range switch
under R3b. signoff/preamp.toml passes DRC and LVS on it (66,300 um2, 1.39 pF of extracted wiring
in all, 4.6 fF from iin to vss), and judges transimpedance, bandwidth, phase margin and
nonlinearity on the extracted netlist at every corner, both ranges.

- **Extracted preamp in the channel configuration.** With the preamp's layout key in
  signoff/cosmo_faraday.toml every bench simulated Magic's extracted netlist, but a 10 us channel
  transient took 100 s against 68 s with the schematic (``signoff sim`` at typical, two runs side
  by side). A later pair of scratch runs took the same 10,500 time points and 52,000 iterations
  either way, but 121 s against 79 s, because Magic's netlist holds every finger as its own device
  and the channel then has 199 PSP instances instead of 121. Under the flip-flop's solver options
  (channel transients below) that would have taken CI far past two hours, so the channel
  configuration kept the schematic preamp until the fingers were joined (next item). The
  schematic has no estimated wire loads since the layout exists. The extraction shows 4.6 fF from
  iin to vss and 2.0 fF to vp, below the 20 fF that the schematic used to carry.
- **Fingers joined.** layout/merge_fingers.py (``make extract``) joins the parallel fingers of
  Magic's netlist into one device each, with their junction areas and perimeters summed on the
  nets they touch, which leaves 27 MOS devices in the preamp. With that netlist the same 10 us run
  took 10,544 points and 4% more load time than the schematic (a scratch run beside the CI
  pre-check), and the transimpedance at ss, bcs, 105 C read -39.958% against -39.96% from Magic's
  netlist. The behaviour decks use it, and so does signoff/cosmo_faraday.toml, whose every bench
  with the preamp now simulates it (``make test`` runs ``make extract`` first). The 4% it adds
  to CI is accepted: with the channel transient cost unmet (below), the conversion rows would
  otherwise never be judged on the drawn preamp.
- **Short benches on the extracted preamp.** A scratch copy of the configuration with the layout
  key ran every bench but the modulator at its corners (``signoff sim``, commit 44ffeaa), and every
  row was met: offset -304 pA (3 sigma, 40 samples), noise 2.27 pA (a .noise estimate), supply
  current 21.5 uA, integrator phase margin 74.9 deg, start-up 0.75 us, and the preamp's own rows as
  in signoff/preamp.toml. The conversion rows were not run on the extracted preamp then. The CI
  pre-check of commit 302b9cd ran every row on it: the worst densities read 1.30% of full scale at
  typical (+0.6 of full scale, 3 nA range) against 0.88% on the schematic, and 0.40% at full scale,
  slow. Both include up to about one count of window residue.

- **Dummies in LVS.** The first dummy fingers shared a diffusion with a drain and had their gate on
  a rail, and LVS counted them as devices, because it drops only a device whose three terminals
  share one net. Each dummy is now an island of its own with gate and both ends on vss, vdd or
  tail. Tying the gate to the drain instead would have put about 240 um2 of gate on fold_n.
- **TopMetal1 width.** The iin strap overhung the edge of Cf's top plate by 0.28 um and left a
  sliver narrower than TM1.a allows. Cf is now placed so that the strap lies within the plate.
- **Sink row.** The long sinks in one ABBA row made a strip of 292 um and an area of 88,400 um2.
  Two crossed rows (AB over BA) keep the common centroid in 66,300 um2.
- **Noise bench on the extracted netlist.** The extraction renames the strips, so the noise
  testbench no longer names R1's units. It now writes the summary densities of every device and
  sums the preamp's rhigh units in scripts/measure.py. On the extracted preamp (``signoff sim`` of
  the noise bench at typical, 44 units) they make 48.5% of the output noise.

Auto-zero mode
--------------

With az = vdd the preamp's offset is nulled without breaking its signal path. A1 carries an
auxiliary PMOS pair on its folding nodes (8u/4u, 0.6 uA tail), whose gm is 0.30 of the main
pair's (the low-frequency gain of the phase N loop in the noise_az bench is 1 / 0.30). The cell
nulling (circuits/nulling.spice) holds the nulling amplifier An, four 4 pF cap_cmim stores, the
phase and park switches and their drivers. An is one cascoded stage: a 4u/1u PMOS pair at
0.25 uA, PMOS cascodes biased from a replica of the pair, and a cascoded NMOS mirror. An
auxiliary pair at half the main pair's gm is its own null input. Its DC gain is 817 at typical,
1,285 at slow and 268 at fast (scratch DC sweeps of the amplifier alone).

- In phase Z the probe sits on vcm and An's output charges Cz on its own inverting auxiliary
  gate, while the matched Cz on the other gate is switched to vcm in step.
- In phase N the probe sits on sense and An's output charges Cn on A1's non-inverting auxiliary
  gate, while the matched Cn on the other gate is switched to vcm.
- With az = 0 park switches hold every store and both of A1's auxiliary gates on vcm, and the
  sequencer keeps both phases low. Every locked row is judged in this state.

Polarity on paper. A1's output is A (v(inp) - v(inn) + Vos + b (v(aux_p) - v(aux_n))) with
b = 0.30, so its closed loop holds e = v(sense) - vcm at Vos + b v(aux_p) (aux_n on vcm). An gives
v(aux_p) = -An e, so e = Vos / (1 + b An), a negative feedback. In phase Z An's output is
An (Vos_n + bn (v(zero_p) - v(zero_n))) with the output on zero_n, so zero_n settles at
An Vos_n / (1 + An bn), and the residue at An's input is Vos_n / (1 + An bn), again negative
feedback. A1 inherits that residue, so An's loop gain in phase Z sets the floor.

Polarity in a transient. benches/offset_az.sp at typical with A1's input started 1 mV off and An's
store 10 mV off (start_error = 1 mV, start_offset = 10 mV, ``signoff sim`` on the extracted blocks)
reads period estimates of -3.53, -2.72, -2.35 and -2.17 pA over periods five to eight, converging
on the -2.0 pA read from a start at the null. A first run with A1's store alone 50 mV off brought
A1's correction from 50 mV to -0.19 mV by the end of the first phase N, against 0.040 mV at the end.

Channel record. ``make channel-az`` on commit 49fb37c (2026-12-23, typical, the six extracted
blocks, 708 us each, the last 256 cycles from 451 us read, the window corrected by vi) converted
zero input to +1.32 pA with az = 1 (density 0.500125, the sequencer's RTL in ngspice by d_cosim,
the phases through sg13g2_buf_1) and +2.90 pA with az = 0 (density 0.500273), at 24.36 uA of supply
current either way, since the nulling amplifier stays biased with az = 0. The typical corner has no
mismatch, so A1's offset is small there and both readings are near zero; the benefit of the null is
in the 40-sample rows (offset against offset_az). vp carries the az pedestal, about -0.2 mV from the
start of phase N to its middle, repeating every 64 us. The run with az = 1 took 24 minutes, the one
with az = 0 about 80 minutes beside a clean-clone CI.

Failures met:

- **A1's gate current.** A1's 40u/4u input pair drew 45 pA at 27 C and 63 pA at 105 C from sense
  (bench of the preamp with a source between sense and iin, schematic). The null cannot remove an
  input current, and 63 pA alone is most of the 100 pA of offset_az. The gate current is set by
  the gate area (about 0.3 pA per um2 at 27 C in place), so the pair is now 16u/2u, which draws
  9.4 pA at 105 C. With az = 0 the offset grows from -242.7 pA (clean-clone CI of commit d63d738) to -569 pA (3 sigma about the mean
  at 105 C, 40 samples, extracted preamp) against the 750 pA limit, and the noise estimate from
  2.27 pA to 3.45 pA (schematic), against 10 pA.
- **An's gain.** A five-transistor An had a gain of 37, so the offset it had nulled at one output
  level in phase Z moved by the 4.8 mV difference of its levels over 37 in phase N, and A1 kept
  80 uV. A two-stage An with a 4 pF Miller capacitor had the gain, but its output node carried the
  capacitor from one phase into the next: each phase N began with a 1 mV step on Cn, 284 uV at
  A1's input and 4 mV on vp for 6 us, about 4 pA. The single cascoded stage has a small output node,
  and each store is its load.
- **Cascode headroom.** With the pair's replica 0.2 V of rhigh below its source, An's cascodes had
  66 mV at an output on vcm and the gain was 72. At 0.08 V the cascodes keep 0.17 V and the pair
  0.15 V.
- **NMOS mirror.** With the PMOS side cascoded the gain stayed at 76, because the kit's 16 um NMOS
  mirror has an Early voltage of about 4 V (the halo implants, as in A1). A cascoded mirror with a
  wide-swing bias on 0.12 V of rhigh gives the 817.
- **Probe floating in the gaps.** At first the probe returned to vcm with phase Z, so it floated
  through the 1 us gap after N, took up the switches' charge and drove An's output 28 mV away
  before phase N connected it to Cn. The probe now returns to vcm whenever phase N is low.
- **Leakage into sense.** With transmission gates and half-size dummies the probe switches left
  1.37 fC per period in sense at 105 C and 4.6 fC at fast (switch_charge bench): the PMOS halves
  leak from their n-wells into sense, and an inverted dummy or a wider NMOS gate tunnels into it.
  Minimum NMOS switches without dummies leave 0.02 fC at 105 C and 0.12 fC at fast. Their channel
  charge goes in at one edge and comes back at the other.
- **Droop.** Both stores of a pair drift by about 0.26 mV over a hold phase at 105 C (the switches'
  and the auxiliary gates' leakage), common to both gates. At the start of phase N the matched gate
  returns to vcm while An takes up the other, so A1 sees a step of about 75 uV, corrected within
  about 5 us. The offset bench reads it in the mean over whole periods.
- **Offset bench servo.** A proportional servo had to close below the preamp's 2 kHz pole, and its
  period estimates still spread by up to 5 pA after ten periods. The servo now has an 80 us lead
  that cancels the pole and closes near 5 kHz.
- **Offset bench preset.** With only vi preset, A2 left the operating point for a rail in some
  samples, the servo then drove iin to -2.9 nA and the preamp to its rail, and 23 of 80 samples had
  not settled within 1 pA after eight periods (one spread by 855 pA). The summing node vx is now
  preset too, as in the modulator bench.
- **Settling from A1's raw offset.** Started with its stores on vcm, the first phase N nulled A1's
  raw offset, about 0.5 mV at 3 sigma, which is 10 mV on vp, and vp then settled with the network's
  80 us. Ten periods left the period estimates spreading by up to 2.2 pA, and the reading needs
  about twelve to fall below 0.3 pA. A bench source now holds A1's input error at zero in the
  operating point and lets go after 1 ns, so the correction starts at its null, and eight periods
  suffice. The settling from an offset start is the polarity check's run. With 1 mS the operating
  point failed in 2 of 22 samples and fell back to ngspice's transient start, which left A1 at its
  rail. 10 uS and a nodeset on the store converge in every sample.
- **Settling check.** The reading fails unless the four period estimates agree within 3 pA. A run
  that has settled still scatters by up to 2.2 pA from period to period (sample 20 at 105 C: 7.41,
  5.19, 6.31 and 6.22 pA, with every store and vp periodic), from the solver's steps through the
  phase edges, and 1 pA failed it. The unsettled runs above drifted by 5 pA to 855 pA.
- **Solver time.** The offset bench took 110 s a run on the extracted preamp and integrator with
  the default sparse solver, and 35 s with either block as a schematic, for the same 31,000
  iterations. KLU takes about 22 s.
- **XSPICE and gear order 1.** With maxord=1 and any XSPICE bridge in the circuit, ngspice-45 writes
  past a heap block as the transient starts (valgrind), and a run aborted with a corrupted heap near
  169 us. The decks with d_cosim set maxord=2.
- **d_cosim and a DC sweep.** A d_cosim instance serves one analysis: after the channel deck's DC
  sweep Icarus reported "This VVP simulation has already run and can not be reused", and the phases
  never moved in the transient that followed. The channel deck now runs the transient alone.
- **A store line beside a phase line.** In the first drawn cell the zero_p bus line ran beside
  phase_z_n, 3.1 fF against 0.13 fF for zero_n, and the offset with az = 1 read +80.5 pA against
  -2.0 pA on the schematic cell (typical, offset_az deck). The phase lines now run on the inner side
  of the bus, every store line lies between quiet lines, and zero_n and zero_p see the same coupling
  to every phase line within 1 aF. aux_n still has 1.8 fF to az_n, which does not switch while
  az = 1.
- **pSD spacing.** PMOS segments drawn 0.5 um apart left 0.14 um between their pSD implants
  (0.31 um needed). They are now 0.3 um apart, so their implants merge.
- **Two wells in one row.** The preamp's input and auxiliary pairs share one row and its tracks in
  two n-wells 2.44 um apart (1.8 um needed between wells of different nets). The second well's tap
  sits one track pitch higher, because its track ran into the first tap on its way to the bus.
- **Operating point of the model's preamp deck at slow.** In the clean-clone CI of commit 49fb37c
  the model's block deck benches/model_preamp.sp found no AC operating point at slow on the 3 nA
  range (gmin stepping, source stepping and the transient fallback failed, with singular-matrix
  warnings in the integrator's strips), so the five modulator runs there stopped before their
  transient. The same deck passed on the 30 nA range and at the other corners, and before the
  nulling cell was in place. A rerun of the block decks with that run's header and netlist failed
  the same way after 7.5 minutes. An's output and probe are held only by high-gain devices while
  az = 0, so the deck now gives them starting values (.nodeset at vcm). With that deck the block
  decks of all five points converged in about 83 s each with the CI's headers and netlists, and the
  typical parameters came out equal to the CI's (z_ohm 96.104 MOhm, vp_rest 0.524332 V, pole
  2,064.45 Hz). ``signoff sim`` of the modulator bench at those five points (commit 97ce621, six
  extracted blocks, five runs side by side on an otherwise idle machine, about 22 minutes each) then
  read density errors of 0.080% (-1 of full scale), 0.0033%, 0.0027%, 0.010% and 0.012% (+1), and no
  stray transition. No clean-clone CI has run on the fix. A park switch from An's output to vcm would remove the floating node in
  every az = 0 bench, and is not drawn.
- **Cost of the parked cell.** In the same CI the channel transients took the same time points as
  before (301,725 at typical, 3 nA, -0.3 of full scale, against 301,731) but about 30 minutes each
  against 16.6, and the CI 5,677 s. Every channel bench now carries the nulling cell's 55 MOS
  devices and A1's auxiliary pair, about 60% more MOS evaluations at every point, though the cell
  is static with az = 0 (signoff/pending, ci_duration_auto_zero).
- **AC sources in one deck.** The noise_az deck first ran every AC source at once. The channel's
  1 A input swung its vp by 1e8 V and moved vcm through its 100 Ohm source, which put 11,000 on the
  referral copy's output. Each source now has no AC level in the netlist and is turned on alone,
  and the referral copy has its own bias and vcm.

Back-end layout
---------------

The integrator, comparator, DAC and bias are drawn like the preamp, each by a short gdstk script in
layout/ on the primitives of layout/drawing.py, and each has its own configuration of kind analog
(signoff/integrator.toml, comparator.toml, dac.toml and bias.toml) with DRC, LVS and one row on
the extracted block. signoff/cosmo_faraday.toml simulates all five extracted blocks with their
fingers joined, so no block keeps an estimated wire load. Only the wires between blocks, which
channel.spice joins directly, are not modelled.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Extracted wiring
     - Drawing
   * - integrator
     - 26,272 um2
     - 848 fF
     - A2's pair ABBA four times with dummies in its own n-well, the mirror ABBA with dummies,
       the 60 strips of Rin, Rdac, Roff and the tap divider in one array with a dummy at each end,
       Cint with its bottom plate on vi
   * - comparator
     - 1,022 um2
     - 91 fF
     - pair, latch and reset devices mirror images about one axis, the tail and clock inverter
       on the axis, the SR latch below as two mirrored NOR gates
   * - dac
     - 144 um2
     - 15 fF
     - the four switches in one row of 1 um fingers sharing vd
   * - bias
     - 6,109 um2
     - 205 fF
     - m1 in the middle of the eight m2 units with dummies, the resistor as four unit strips
       with dummies, the keep capacitor with its top plate on ctl

Areas and wiring are from each block's configuration in the clean-clone CI of commit 374ece7.

Integrator
----------

- **Built-in offset of A2.** A weak-inversion driver of its own geometry left 1 mV to 8 mV of
  built-in offset, because it ran at a lower Vgs than the mirror. The driver then became eight
  fingers of the mirror device, which left 0.05 mV to 0.23 mV (see the resize below for today's
  driver).
- **A2 resized for matching.** A fixed-seed run of A2 alone as a follower (benches/amplifier_offset.sp,
  40 samples at typical) gave sigma(Vos2) = 1.63 mV with the 20u/2u pair and the 4u/3u NMOS
  mirror. A 40u/4u pair alone brought it only to 1.54 mV, and with the mirror made very large the
  40u/4u pair left 0.26 mV, so the mirror held most of it. The pair is now 80u/4u (eight 10 um
  fingers a side) and the mirror 3u/24u, which runs it in strong inversion at a low gm. The same run
  gives sigma(Vos2) = 0.322 mV, and the integrator_amplifier_matching row of
  signoff/cosmo_faraday.toml read 0.308 mV in the clean-clone CI of commit 374ece7 (0.333 mV from
  ``signoff sim`` of the same bench, whose samples are other draws). The offset row on the extracted
  preamp with the schematic integrator read 285 pA (3 sigma at 105 C, 1.08 V), against 380 pA
  before.
- **Driver of the resized A2.** Eight units of the new 3u/24u mirror as the driver put 576 um2 of
  gate on stage1 and lowered the driver's gm, so the second pole fell under the crossover: the
  integrator loop read -4 degrees at typical and -16 degrees at fast. A Miller capacitor of
  2.4 pF with a longer zero resistor brought fast back only to 51 degrees, at a third of the
  crossover. The driver is now one 6u/6u
  device, eight times the mirror's W/L, which leaves 0.03 mV to 0.11 mV of built-in offset over the
  corners, and the zero resistor grew from 4 um to 24 um of rhigh (about 65 kOhm). The loop then
  crossed at 2.8 MHz to 4.0 MHz with 74.8 degrees at fast on the schematic.
- **Extracted integrator.** vx carries 94 fF of wiring and vi 77 fF on the extracted integrator,
  against the 20 fF each that the schematic used to carry. The loop keeps 71.3 degrees at fast on
  it (signoff/integrator.toml), against 74.8 degrees on the schematic. The offset row on the
  extracted preamp and integrator read -242.0 pA (3 sigma at 105 C, 1.08 V) in the clean-clone CI of
  commit 374ece7.
- **Offset sweep.** Each of the offset bench's 80 DC sweeps of 6,001 points took about 29 s on one
  core with the extracted integrator, against about 8 s with the schematic. The bench now brackets
  the null with a 20 pA sweep and reads it with a 0.5 pA sweep. Started 40 pA below the coarse
  crossing, the fine sweep of one sample (-40 C) found its operating point only through ngspice's
  transient fallback, so it now starts 200 pA below, and no sample needed the fallback in a
  ``signoff sim`` of all 80. Against the old single sweep, 77 of 80 nulls agree within 0.02 pA and
  three move by 12.2 pA, in either direction. In the one we reran, the bias's start-up latch sat in
  its running state on both sweeps, so the cause lies elsewhere and was not traced. It moves the
  3 sigma figure by under 2 pA.
- **GBW at slow.** Before the resize, with 0.94 pF of compensation, A2 reached only 2.3 MHz at
  slow. 0.6 pF with an rhigh zero resistor gave 3.4 MHz, and fast kept 75 degrees. After the resize
  the loop crosses at 2.5 MHz at slow on the extracted integrator, because vx carries the larger
  pair's gates.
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
- **Comparator DRC.** The first drawing broke pSD.b (0.04 um between the SR latch's pSD and the
  clock inverter's), pSD.i (0.285 um of pSD around the narrow tail's gate) and M2.d (an M2 stub of
  0.12 um2 under a single via). The latch PMOS moved out to 0.31 um, the tail's pSD grew to 0.30 um,
  and every M2 wire is now at least 0.5 um long.
- **Comparator symmetry.** 0.2 fF more on set moved the trip point by about +0.8 mV, and 0.2 fF on
  side_p by about -1.3 mV (scratch runs). The first drawing left set and set_n 0.07 fF apart,
  because clock_n ran on one side only and the lanes that cross the axis were ordered one way.
  Shared nets now span both sides, the crossing order reads the same from either side with the
  pair names swapped, and mirror columns have equal length. Extracted, set and set_n differ by
  0.002 fF, and side_p and side_n, inp and inn match exactly.
- **Comparator wire load.** The lanes and columns add 11.6 fF to each of set and set_n, against the
  1 fF estimated, about 16 fF to clock_n and 20 fF to each of out and out_n. The first drawing
  therefore decided 1.8 to 1.9 times later than the schematic (76 ns at typical, 122 ns at slow,
  65 ns at fast, comparator bench), and each channel transient took 20% to 30% more time points
  (doc/attempts/drawn_back_end_ci_cost.rst). An empty column between the two columns of each latch
  node cut the coupling from set to set_n from 4.0 fF to 1.4 fF. The tail is now 5 um long instead of
  10 um, and the clock inverter and the NOR gates are twice their first width. The extracted
  comparator then decides in 41 ns at typical, 69 ns at slow and 34 ns at fast, right at +/-1 mV at
  every corner, with 0.20 mV to 0.35 mV of kickback. A stronger latch alone decided later (85 ns),
  because the starved tail then charges more capacitance. A more compact floorplan would remove
  most of the wiring and was not drawn.
- **DAC fingers.** Drawn as 1 um fingers, the low gate read 469 Ohm at slow on the extracted
  netlist against 399 Ohm on the schematic's single 3 um device, because the model sees narrow
  fingers. The schematic now gives ng, and the two agree within 0.01%. The worst share of Rdac is
  at fast (0.041%), not at slow, because Rdac falls further than the gates' resistance there, so
  the row of signoff/dac.toml holds at every corner.
- **Negation in .meas.** ``lo_drop / -lo_current`` failed in ngspice ("wrongly determined
  negation") and voided the DAC figure, so the deck writes ``(0 - lo_current)``.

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
- **Resistor as unit strips.** The 1u x 42.5u strip is now four 0.5u strips of 4.765 um in series,
  at the width of the channel's other strips, with a dummy at each end. The unit keeps 63.0 kOhm
  and 1.0009 uA at typical (1.0011 uA before). The heads are a larger share of a short strip, so
  the current spreads slightly less over corners (0.517 uA to 2.013 uA, against 0.515 uA to
  2.028 uA).
- **Mirror fingers.** Splitting m4 into two 2 um fingers moved its Vgs by 3.5 mV, about 10% of
  every op-amp current copied from vbp, so the cascodes and the mirror stay single fingers, matched
  by facing pairs between dummies.
- **Start-up leak on the extracted bias.** benches/startup.sp probed the start-up devices by name,
  which an extracted netlist renumbers. The deck now copies the three start-up PMOS, holds their
  terminals at the voltages of their own nets with followers that load nothing, and reads the
  copies' currents. On the schematic the copies agreed with the devices' own currents within 5%
  at every corner.
- **Narrow pull-downs.** drawing.mos cannot contact a 0.15 um device, so layout/bias.py widens the
  contact heads as the kit's own transistor cell does. Magic extracts w=0.15u.
- **TopMetal1 width.** The keep capacitor's top plate sat 0.5 um to the side of its riser and left
  a step narrower than TM1.a allows. The plate now covers the riser.
- **Planted start-up fault on the drawn block.** With the start-up gate on vdd, the drawn block
  still starts at slow, 236 us after a 1 us ramp, because the ramp couples through the wiring
  capacitance. The schematic does not start within the run. The fault's patch changes the layout,
  the schematic and the bench's copy alike, and bias_startup still fails.
- **One mismatch draw for m2.** layout/merge_fingers.py joins the eight m2 units into one device,
  so a mismatch sample of the channel draws m2 once, not eight times. signoff/bias.toml simulates
  Magic's netlist with the units apart.

Corner crossings
----------------

``make crossings`` ran each block's shortest testbenches at five crossings (doc/corner_crossings.rst).
The last run, on the circuits of commit 374ece7 with all five blocks extracted, ended in SIGNOFF
PASS. Every block works at every crossing, and every figure meets its limit.

- **Transimpedance at ss with bcs passives, hot.** The first run read -40.07% on the 3 nA range at
  ss MOS, bcs rhigh, 1.08 V and 105 C, 0.14% below the same crossing at ff, while the 30 nA range
  differed by only 0.01%. A range switch of twice the width (a scratch schematic run) gained only
  0.02%. The cause was A1's PMOS cascode in triode there (see the A1 notes). With the wider driver
  the crossing reads -39.96%.

Channel behaviour
-----------------

benches/powerup.sp, benches/range_change.sp and benches/overload.sp take the channel through a supply
ramp with rst_n held for four edges, a range change while converting 0.9 nA, and 12 nA for 50 us on
the 3 nA range, each followed by +0.9 nA. scripts/recovery.py reads the time from the end of the
event to the end of the first 256-cycle window whose density lies within 3% of full scale of the
density that the deck's own DC transfer calls for at the applied input.

- **Recovery read against vp.** The first reading judged each window against the density that its
  own mean vp called for. That only showed that the modulator followed vp, and it passed windows
  in which vp still sat on a rail (power-up at typical read 352 us, and 260 us at slow). The
  reading now uses the settled vp, from the DC sweep at the applied input.
- **Runs at slow and fast.** ``make behaviour`` ran all six (commit 44ffeaa, schematic preamp, with
  rshunt 1e13 still in the options, decks of 560 us, 290 us and 360 us). Each ran to its end with
  no solver failure. Read with the settled vp:

  .. list-table::
     :header-rows: 1

     * - Event
       - slow
       - fast
     * - Power-up
       - no right window by 560 us (closest -30.4%)
       - 469.2 us
     * - Range change, 3 nA to 30 nA
       - 256.2 us
       - 256.2 us
     * - Overload, four times full scale
       - no right window by 360 us (closest +35.2%)
       - no right window by 360 us (closest +14.6%)

- **Slow settling after power-up and overload.** At slow, vp held the upper rail until about 200 us
  after power-up, and left the lower rail about 45 us after the overload. From there it settled
  with a time constant of about 120 us, which is the preamp's 1.29 kHz bandwidth at slow. At fast
  vp came within 1% of full scale of its settled level about 250 us after the overload, and the
  deck ended before a whole window after that. These are the channel's own recovery times, not
  faults, but the decks were too short to show them. Power-up now runs 1,000 us and overload
  850 us.
- **Longer runs at slow and fast.** ``make behaviour-run`` ran power-up at slow and overload at
  slow and fast side by side, one run folder each, on the circuits and decks of commit d8a4d88
  (extracted preamp with joined fingers, the tight options) on 2026-12-22. Each ran to its end
  with no solver failure, and each reached a right window:

  .. list-table::
     :header-rows: 1

     * - Run
       - Recovery
       - First right window
       - Its density against the settled one
       - Points, wall time
     * - Power-up, slow
       - 822.2 us after rst_n's release at 14.3 us
       - 580.5 us to 836.5 us
       - -2.66% of full scale
       - 934,254, 121 min
     * - Overload, slow
       - 591.5 us after the overload's end at 55.0 us
       - 390.5 us to 646.5 us
       - +2.10% of full scale
       - 807,509, 107 min
     * - Overload, fast
       - 352.5 us after the overload's end at 55.0 us
       - 151.5 us to 407.5 us
       - +2.20% of full scale
       - 918,000, 90 min

  Three to eleven processes shared the 8 cores during these runs (a clean-clone CI ran beside
  them from 16:34 to 17:42, the last 39 to 68 minutes of each). The power-up at fast (469.2 us) and the range changes (256.2 us) are
  those of the first runs above, made on the schematic preamp of commit 44ffeaa; they were not
  rerun. The preamp_recovery bench's times (827 us to power up at slow, 3 nA range) are read
  on vp alone to 1% of full scale, and these at the end of a 256-cycle window to 3%, so the two
  are not the same measure.

Channel transients
------------------

- **Timestep too small at the flip-flop.** With looser options than those in use, the channel
  transients stopped with "Timestep too small" at a step near 1e-19 s, at slow mostly exactly at a
  rising clock edge. It is not the comparator. A deck of the retiming flip-flop, its clock inverter
  and the DAC's gates alone stops in the same way at ss and -40 C, also with D held at 0, and the
  channel runs when the flip-flop is held in reset or replaced by inverters. With ``set ngdebug``
  ngspice reports "non-convergence, node ... is nan". A scratch build of the kit's PSP 103 source
  with a print of ``|Vds|`` showed Newton iterates of 2 V to 18 V on the flip-flop's devices at the
  clock edges, where its internal nodes (under 1 fF, some bootstrapped 0.22 V above vdd or 0.36 V
  below ground between edges) switch in tens of ps. The kit's PSP has no iteration limiting, unlike
  ngspice's own MOS models, so an occasional iterate gives NaN, and ngspice starts every retry of a
  shorter step from that iterate, so the run ends whatever the step. In scratch copies of the model
  cards, the gate current off (swigate 0) in the flip-flop alone, or swjuncap 1 everywhere, removed
  the failure.
- **Where the blow-up starts in the channel.** In 100 us channel runs with cheaper options, seven
  of eight stops fell at the comparator's decision, 24 ns to 52 ns after a rising edge, not at a
  clock edge. The debug build showed the order within the failing step: about 2 V iterates on the
  SR latch's outputs, then on the flip-flop's D gate and its master, then 1,360 V on the stacked node
  of the slave's feedback gate. The starved comparator regenerates in the middle of a slow ramp,
  while the master is transparent, and nothing bounds an iterate on the way through the flip-flop.
  Of the cheaper settings, none ran every run (doc/attempts/channel_transient_cost.rst, attempt 4).
  With a strong comparator tail in a scratch copy, second-order gear with a 5 ns step ran all 18
  runs at 3.5 times fewer points (attempt 5).
- **Sooner decisions do not remove the stops.** A two-stage comparator (the starved pair
  integrates, a latch on its own tail regenerates sharply 23 ns to 30 ns after the edge) and
  strong single-stage tails (decisions 1 ns to 5 ns after the edge) were run over the same 18
  channel runs with second-order gear (attempt 6, schematics throughout). Each cut the number of
  stops, from 4 of 18 to 1 of 18 at a 5 ns step, and the strongest ran 18 of 18 at a 10 ns step,
  but a copy of the sign-off configuration with it then stopped in one of the ten channel runs it
  had started, at the flip-flop's clock edge. The strong tails also move the comparator's
  threshold by up to about 1 mV through kickback, which puts wrong bits into the comparator bench
  at -1 mV under second-order gear. The comparator keeps its starved tail.
- **Wrong bits from runs that finished.** Second-order gear with a 100 ns or a 5 ns maximum step,
  with or without cshunt 1e-15, finished three of four full channel runs, but dout changed 27 ns
  to 46 ns after a rising edge 5 to 19 times in each, at the comparator's decision, while the
  flip-flop's slave should hold. The tight runs at the same points had none. The Newton excursions
  that end other runs in NaN here settle the slave latch in its other state, and the run goes on
  with a wrong bit. Those runs read 2% to 8% of full scale off the tight ones (attempt 7). A
  finished run is therefore not a right one, and no cheap first pass was adopted. The modulator
  bench now counts these stray transitions in every run, and the retiming rows hold them at zero.
- **A time grid and slower edges do not remove the stops.** A PWL source on its own node, loaded
  by 1 kOhm and connected to nothing of the IP, gave ngspice a breakpoint every 5 ns, 2 ns or 1 ns
  from each rising clock edge to 100 ns after it and around each falling edge, with second-order
  gear and a 100 ns step elsewhere (attempt 8). The 5 ns grid took a sixth of the tight options'
  CPU time and gave the same bits at five of six reference points (two bits swapped at the sixth),
  but 7 of 18 runs stopped, and the finer grids stopped as often at two to three times the cost.
  Every stop fell 24 ns to 66 ns after a rising edge, at the decision, with steps under the grid's
  spacing. Slower edges between the SR latch and the flip-flop (100 kOhm and 50 fF in front of D,
  or 10 fF on each latch output, attempt 9) moved the stops but removed none. With the flip-flop
  clocked on the rising edge, so that its master is opaque while the comparator decides, a run
  still stopped at the decision (attempt 10), so the transparent master is not the cause, and the
  loop keeps its half-period delay. A rerun of one stop with ``set ngdebug`` reported NaN at every
  node in the failing step and a singular matrix at the internal node of an Rdac strip (r3_cmc).
- **Options kept.** No change to the circuit that the specification allows removed the failure
  (doc/attempts/channel_transient_cost.rst lists the runs of ten attempts). The configuration
  keeps first-order gear with reltol 1e-4 and trtol 1, and the channel decks a 5 ns maximum step,
  which keeps each step through the flip-flop's edges short. This costs about 1,000 time points
  per clock cycle (270,882 to 275,579 points a run in the CI of commit 8e8a363). The channel transients stop at 258.5 us, half a period after the window's last
  falling edge.
- **rshunt dropped.** rshunt 1e13 adds 0.1 pS to every node, far below the 0.2 uS that 1 fF gives
  at a 5 ns step, so it should not matter in a transient. Without it, 18 scratch channel runs of
  100 us (slow, fast and typical, both ranges, -0.6, 0 and +0.6 of full scale, commit 1f26c88
  netlist) all ran to their end, so the option is gone from every configuration. The 25 channel
  transients of the CI pre-check of commit 11b5a56 also ran without it. The crossing table and the
  behaviour runs above were made with it.
- **Density error in input current.** The modulator bench converted its density error to % of
  full scale with the nominal transimpedance, which reads 1.67 times too small at fast, where Z is
  0.6 of nominal. A two-point DC sweep of the same deck at half of full scale now measures the
  transimpedance of the corner ahead of the transient, and scripts/measure.py converts with it.
- **Density against charge.** The 256-cycle density of one run at +0.3 of full scale first read
  1.55% of full scale above what vp called for. Corrected by the charge left on Cint at the window
  ends, the same runs read within 0.24% of full scale at -0.6 to +0.3 of full scale, so the
  reading is dominated by the window's residue, which is bounded by the integrator's limit cycle
  (about 0.8 of a count, 1.1% of full scale with Rin = 1.7 Rdac).
- **Reference decoupling.** The bench references have 100 pF on vcm and 10 pF on each DAC level,
  as a board or a reference buffer would give them.

- **Supply bench length.** The supply bench's 60 us channel transient took 5 min 23 s on one core,
  the longest run of the CI queue's short phase, and the worker that takes it starts its three long
  runs that much later. Averages of the supply current over 20 us windows from 3 us to 60 us agreed
  within 0.06% at every corner (scratch run of the working tree, extra measurements in the 60 us
  deck), so the deck now stops at 25 us and averages from 5 us. It takes 2 min 17 s, and read
  21.45 uA at typical, as before.

Model
-----

model/modulator.sv steps the channel at every clock edge: the preamp's one-pole response towards
its measured rest level minus Z times the input (clipped at A1's limits), the integrator's three
currents reduced to one offset at vp (the vp at which the net current is zero with vd at vcm), A2's
leak and limits, the comparator's offset, and the DAC half a period after the decision. One seeded
Gaussian sample per clock carries the preamp's input noise, sized from its .noise estimate over
10 Hz to 1 kHz. The modulator and sndr benches measure every parameter with three short decks
(benches/model_*.sp) at their corner, in about a minute, and the model itself takes seconds.

- **Auto-zero rest level.** With az = 1 the model's preamp rests at vp_null + Z I_az, where I_az
  is the offset that the offset_az deck reads at the model's corner (scripts/model_az_bench.py,
  ``make model-az``). At typical (commit 49fb37c) I_az read -2.01 pA, which lifts the rest level
  from 0.52433 V to 0.52452 V, and the model converts zero input to +7.83 pA with az = 0 and
  +5.85 pA with az = 1, 3.8 pA from -I_az. The offset deck balances the integrator with the DAC
  input on vcm and no comparator, while the model converts through its comparator and DAC, so the
  two need not agree; the cause of the 3.8 pA was not traced.
- **Agreement.** In the CI of commit 8e8a363 the model's density lay 0.004% to 0.13% of full scale
  from the transistors' at the ten typical points, and within 0.07% at slow and 0.20% at fast,
  where the figure is printed but not judged.
- **Density of a channel run against its residue.** The density error is now read over the 256 bits
  between falling edges, corrected by vi at those edges with the step T (vd_high - vd_low) /
  (Rdac Cint) of the block decks. The four tight runs of attempt 7 read 0.09% to 0.80% of full scale,
  where the raw count between rising edges had read up to 1.30% in the last landing's CI.
- **SNDR.** In the same CI the sndr bench read 55.8 dB at slow, 105 C and 56.3 dB at typical
  (model, 2^18 cycles, noise from a .noise estimate). The preamp's noise sets the floor. The planted
  fault with Rin drawn as 7 strips read 17.1 dB.
- **Header of the sndr bench.** The sndr rows carry no range, so the corner's header set no
  full_scale_na and the block decks refused it. The bench now adds the 3 nA range to its copy of the
  header.

Decimator and flow
------------------

rtl/sinc2_decimator.sv holds two running sums of bit_in, a frame counter and two combs at the word
rate, all 17 bits wide and modulo 2^17. The combs take the second sum including the frame's last
bit, so the first word after reset reads 32,896 at all ones and every later word 65,536. The word
is valid from the second on, and the datasheet says so. The decimator has no reset synchroniser of
its own, so rst_n must be released from a register on clk, and flow/constraint.sdc times it that
way.

- **Input check against the model.** The cocotb bench (tests/decimator, scripts/decimator_bench.py)
  compares every word exactly with a Python sinc2 of the same bits, and from the second word on
  with the triangle-weighted sum of the density that the model's noise-free transfer calls for.
  The bound is 739 counts at typical: 512 for the loop (vi spans at most two integrator steps at
  the DAC edges, and the triangle turns a span into 256 times it), 130 for A2's leak and 97 for six
  sigma of the model's noise. The worst distance seen was 56 counts. A factor of 2, a swapped sign
  or a one-frame slip are thousands of counts off.
- **Planted comb slip.** tests/faults/decimator_comb_holds_old_sum.patch makes the second comb hold
  the sum before the frame's last bit. Every word from the second on then exceeds the sinc2 by the
  ones of the previous frame. The exact check finds 57 failures. The input check alone does not,
  because the error (up to 211 counts in that run) lies inside its bound.
- **Core size.** A 100 um core would have been 149% full with 10,743 um2 of cells, so the core is
  140 um in a 180 um die, with the power ring in the 20 um between.
- **Routing time.** On the platform's own tracks global routing alone took 3 minutes. Tracks at
  0.48 um by 0.42 um on Metal1 to Metal5 (flow/tracks.tcl) and a layer adjustment of 0.3 brought it
  to 30 s. The whole flow takes about 3 minutes on one core, and pin access (about 25 s in global
  and again in detailed routing) sets most of the rest.
- **Cell area.** ABC's area script cut the synthesised cell area from 12,682 um2 to 10,070 um2.
  Timing at 1 MHz does not need the delay script.
- **Hold.** The removal path of rst_n and the hold paths to data and valid have zero minimum delay
  in the constraints, and the flow buffers them. The worst hold slack is 0.12 ns at the fast corner,
  on the frame counter's own bit.
- **Parasitics.** The flow writes one SPEF, at its typical extraction, and both corners are timed
  on it (flow/timing.tcl, one Liberty corner loaded at a time, 5% derate). Slack at maximum RC at
  slow and minimum RC at fast is not computed. With 490 ns of setup slack only hold could be
  affected, and this has not been checked.
- **Fill cells.** This version of the flow places fill cells after detailed routing, not before
  it. They hold no decap cells, and the route stays clean.
- **Layout picture in a fresh clone.** ``make datasheet`` stopped in a fresh clone, because
  KLayout cannot write build/plots/preamp_layout.png into a folder that does not exist, and only
  the earlier working tree had that folder. layout/plot_layout.py now creates the folder of its
  picture.

Preamp recovery
---------------

benches/preamp_recovery.sp ramps the supply, vcm and the range pin together over 10 us, so the
transient starts from the operating point at vdd = 0 with the sensor and every node at 0 V, and no
initial condition or switch is needed. The input then steps to four times full scale for 200 us
and back. scripts/measure.py reads each time to vp staying within 1% of full scale of its final
reading (the mean of the last 100 us before the next event), and fails a run whose reading still
moves or lies away from the deck's own DC solution.

- **Direction of the overload.** A negative overload rails vp high and is the slower one at slow
  (702 us against 662 us on the 3 nA range, clean-clone CI of commit 4ccb1f4), so the overload row
  runs both signs.
- **Singular matrix at the DC sweep.** The first operating point of the sweep warns of a singular
  matrix at two inner nodes of R1's strip chain in the extracted preamp. Dynamic gmin stepping
  resolves it, the sweep is smooth, and the transient shows no such warning.
- **vbp load.** The preamp's vbp carries only its own load here, not the integrator's and the
  comparator's. That moves the bias start-up by a few microseconds, which is small against the 40 us
  to 830 us measured.
