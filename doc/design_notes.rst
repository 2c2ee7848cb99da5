Design notes
============

Failures met while the blocks were designed and drawn, each with its cause and
the fix. Figures are from the schematic at the corner named, unless a note says
that they come from the extracted core.

Amplifier core
--------------

- **Core bias starved through its enable switch.** The first cut passed
  iref_core to the mirror through an NMOS switch whose gate sat at vdd and
  whose source sat near 0.76 V, so it carried only 38 uA of the 50 uA. The
  enable now parks the mirror and sink gates at vss with small pull-downs,
  and the reference feeds the bias nodes directly.
- **Gain of 10.9 dB with M1 at 320 um.** Cgs near 0.57 pF held the L-match
  step-up near 1.3, and the F_p minimum sat on its bound Cb = Cgs. M1 at
  160 um (Cgs 0.33 pF) lets the search place Cb above Cgs with a 0.1 pF gate
  MIM and raised the gain to 18 dB at tt.
- **Follower lost 3.7 dB.** A 0.5 pF Cc against the follower input and a
  0.26 um sink with high output conductance. Cc is now 0.94 pF and the sink
  is 0.5 um long, for a loss near 2.9 dB.
- **M1 at 4.0 mA with equal fingers.** Mb as one 1.6 um finger of M1 at 50 uA
  gave about 4.0 mA and cost 1.2 dB of gain at tt, because Mb runs with its vds
  equal to its vgs (0.64 V) while M1 sees 0.29 V. The earlier 1:100 ratio had
  reached 5 mA only through the unequal finger widths. The core reference is
  now 60 uA, which gives 4.86 mA at tt and lifts the cascode gate 0.34 V above
  the mirror gate. M1 now runs 114, 90, 91 and 118 mV above its saturation
  voltage at tt, ss_hot, ss_cold and ff_cold, against 53 mV at tt and 36 mV at
  ss_cold before.
- **M2 at 43 mV above saturation at ff, 85 C, 1.08 V with bcs passives.** M1
  draws 5.8 mA there, so the drain sits at 0.62 V while M1 and M2 each need
  0.245 V of saturation voltage, and 0.13 V is left for both margins. A shorter
  Rc cannot shift the margin to M2, because a lower cascode gate gives the core
  mirror more room and the current rises. RL at 78 ohm (l = 5.7 um) raises the
  drain by 20 mV and gives M2 62 mV, for 0.13 dB of gain and 0.1 dB of
  flatness at tt.
- **Core mirror out of saturation at 1.08 V.** xp_core in the reference drove
  the cascode gate through Rc, which sat at 0.95 to 1.0 V, so at 1.08 V the
  mirror ran 17 to 77 mV below its saturation voltage (46.8 uA instead of
  about 55 uA at ss_hot). The core current fell at ss_hot (3.76 mA) where
  constant gm would raise it. The cascode gate was moved onto xrcas from
  vdd, pulled down by xmcs, a two-finger copy of M1's mirror (since replaced
  by a replica, see the next notes), and the core mirror feeds Mb alone. Its margin is now 0.21 V at ss_hot, and the core
  current rises hot as intended (4.15 mA at ss_hot, 6.28 mA at ff, 85 C,
  1.08 V). The headroom bench holds every conducting PMOS output mirror of
  the reference at 50 mV or more (row mirror_margin).
- **M2 at 6 mV above saturation at ff, 85 C, 1.08 V with the full current.**
  With the mirror out of the way M1 drew 6.74 mA there, and M1 at L = 0.13 um
  gains about 6 % of current for each 0.1 V of its drain, so every millivolt
  given to d1 came back as I*RL. The stack was re-budgeted (below) and paid
  for with RL (78 to 69 ohm), a wider M2 and the tt current held at 4.9 mA.
- **M1 at 41 mV in the seeds at ss, 85 C, 1.08 V with bcs passives.** The
  cascode gate hung from vdd through xrcas, so it followed the supply and not
  M1's saturation voltage. The bcs rppd raises the core current to 5.1 mA and
  M1's saturation voltage by 14 mV against ss_hot, while the gate stayed put,
  and M1 kept 69 mV on the nominal die. At ff, 85 C, 1.32 V the same gate rose
  with the supply and left M2 84 mV (54 mV least of 20 seeds). The gate is now
  taken from a replica of the stack (Drain stack at 1.08 V), and both
  crossings are corners of the schematic configuration, with the seed row
  run at all three crossings at 85 C with bcs passives.
- **Test-mode error of 0.21 dB at tt after the re-bias.** The tester's
  constants (A, the resistance at tt, the slope and the mode offset) were
  taken from the first schematic and the procedure keeps them. With La at
  3.9 nH and the lower gain, the estimate reads 0.11 to 0.21 dB low at the
  corners and 0.10 to 0.28 dB off in the 20 seeds, against 1.5 dB. The
  constants were not taken again, so the error figures show the whole drift
  of the design from the die the constants came from.
- **Gain sigma of 0.50 dB at tt.** Two parts set it in about equal shares:
  the one-finger Mb against M1 (6 mV of offset, about 6 % of core current)
  and the reference pair (7 % of reference current). Mb is now six fingers of
  M1 and the pair eight and 512 fingers (K = 64), which raises v(vr) and
  quarters the diode's offset. The 20-seed run at tt on the schematic now
  gives 0.21 dB (16.67 to 17.50 dB), and 0.14 dB at ss_hot. A four-finger
  Mb gave about 0.24 dB and eight about 0.20 dB; six keeps the core mirror's
  current, 330 uA, within the power row.

Drain stack at 1.08 V
---------------------

The stack from vdd to vss is Lpk's resistance, RL, M2 and M1. The cascode
gate is set by a replica of the lower half of the stack. xm2r, a diode of six
1.6 um fingers, sits on xm1r, one finger of M1, and xrcas feeds the pair from
vdd. xm1r's gate is tied to casg through xrr, so that xmoff_r can park it
when the core is off. xm1r runs in triode under a gate one Vgs above its
drain, so v(r1) grows with the replica current and with the on-resistance of
the kit's NMOS, and casg sits about one Vgs of M2 above it (xm2r runs at
about twice M2's current density). M1 keeps 87 to 105 mV at the three corners
at 1.08 V and 85 C and 130 mV at ss_cold, and M2 takes the rest.

A PMOS leg of the reference cannot feed the replica. casg sits 0.13 to 0.19 V
under vdd at 1.08 V, while the reference's output mirrors need 0.14 to 0.21 V
of saturation voltage. The rppd feed costs supply tracking, because its
current rises about 57 % from 1.08 to 1.32 V and the replica's drop grows with
it.

The budget below is for the nominal die on the schematic, from the headroom
bench and a probe deck at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_hot_low (ff, 85 C, 1.08 V, bcs)
     - ss_bcs_hot (ss, 85 C, 1.08 V, bcs)
     - ff_hot_high (ff, 85 C, 1.32 V, bcs)
   * - M1 current
     - 4.16 mA
     - 6.29 mA
     - 5.18 mA
     - 6.91 mA
   * - I*RL (pk to d2)
     - 0.31 V
     - 0.39 V
     - 0.32 V
     - 0.43 V
   * - Drain d2
     - 0.74 V
     - 0.65 V
     - 0.73 V
     - 0.85 V
   * - Cascode gate casg
     - 0.93 V
     - 0.90 V
     - 0.94 V
     - 1.03 V
   * - Cascode source d1
     - 0.32 V
     - 0.35 V
     - 0.32 V
     - 0.47 V
   * - Saturation voltage of M1 and M2
     - 0.22 and 0.18 V
     - 0.25 and 0.21 V
     - 0.23 and 0.19 V
     - 0.25 and 0.21 V
   * - Margin of M1 and M2
     - 0.10 and 0.24 V
     - 0.10 and 0.10 V
     - 0.09 and 0.23 V
     - 0.22 and 0.17 V

The margins of the replica and of the gate hung from vdd through xrcas and
pulled down by a two-finger copy of Mb are compared below. Each pair is the
nominal die and the least of 20 seeds, in mV, from
``signoff sim signoff/witness-pulse-schematic.toml headroom --samples 20`` on
both schematics at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - M1, gate from vdd
     - M1, replica
     - M2, gate from vdd
     - M2, replica
   * - tt
     - 220, 189
     - 172, 149
     - 232, 202
     - 293, 259
   * - ss_hot
     - 101, 72
     - 105, 82
     - 250, 226
     - 245, 216
   * - ss_cold
     - 153, 123
     - 130, 109
     - 360, 335
     - 388, 358
   * - ff_cold
     - 347, 314
     - 239, 216
     - 208, 174
     - 344, 306
   * - ff_hot_low
     - 96, 67
     - 98, 75
     - 100, 75
     - 98, 68
   * - ss_bcs_hot
     - 69, 41
     - 87, 64
     - 250, 229
     - 226, 199
   * - ff_hot_high
     - 284, 253
     - 217, 194
     - 84, 54
     - 173, 139

- At ff, 85 C with bcs passives, M2 kept 100, 91 and 84 mV at 1.08, 1.2 and
  1.32 V with the gate from vdd, and keeps 98, 133 and 173 mV with the
  replica. M1 still gains 120 mV over the same step (98 to 217 mV), because
  the replica current follows the supply.
- Over the 20 seeds the sigma of M1's margin fell from 15 to 8 mV at
  ss_bcs_hot, and that of M2's rose from 10 to 13 mV at ff_hot_low.
- The reference's mirror margins do not change, because the replica draws
  nothing from the reference (170 mV least, at ss_bcs_hot).
- With core_en low, xmoff_r pulls xm1r's gate to vss and the replica stops.
  Only xrr's current remains, and the supply current with the core off is
  0.47 mA at tt against 0.43 mA with the gate from vdd (probe deck,
  schematic). Without the park the replica drew 0.17 to 0.40 mA through
  xrcas with the core off (0.71 mA in all at tt). No row bounds it.
- With RL at 78 ohm and M2 at M1's width, ff_hot_low left 0.09 V for both
  margins together (0.03 and 0.06 V). M2 at twice M1's width takes 35 mV off
  its saturation voltage and 55 mV off its Vgs, and RL at 69 ohm takes
  0.05 V off I*RL, which gave 0.2 V for both.
- The drain swings about 0.2 V peak at the 1 dB point, so the cascode leaves
  its margin at large signal first. The input P1dB at tt moved from -17.6 to
  -16.1 dBm on the schematic when RL was cut.

The replica costs a little on the extracted core, because M1's drain sits
48 mV lower at tt and M1 loses 0.14 mA through DIBL (4.87 to 4.73 mA on the
schematic). The figures come from ``signoff sim signoff/witness-pulse.toml``
and from the core's own configuration, on the merged extraction of each
drawing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench and corner
     - Gate from vdd
     - Replica
   * - Gain at 4 GHz
     - ac, tt
     - 16.34 dB
     - 16.22 dB
   * - Gain at 4 GHz
     - ac, ss_hot
     - 14.91 dB
     - 14.96 dB
   * - Gain at 4 GHz
     - ac, ss_cold
     - 14.78 dB
     - 14.70 dB
   * - Gain at 4 GHz
     - ac, ff_cold
     - 17.40 dB
     - 17.21 dB
   * - Least gain at 4 GHz of 20 seeds
     - ac, ss_cold
     - 14.15 dB
     - 13.95 dB
   * - Flatness
     - ac, tt
     - 2.33 dB
     - 2.33 dB
   * - Flatness
     - ac, ss_hot
     - 2.16 dB
     - 2.19 dB
   * - Flatness
     - ac, ff_cold
     - 2.53 dB
     - 2.50 dB
   * - F_p
     - noise, tt
     - 2.06 dB
     - 2.10 dB
   * - F_p
     - noise, ss_hot
     - 2.70 dB
     - 2.69 dB
   * - F_p
     - noise, ss_cold
     - 2.13 dB
     - 2.16 dB
   * - F_p
     - noise, ff_cold
     - 1.63 dB
     - 1.68 dB
   * - Input P1dB at 4 GHz
     - compression, tt
     - -16.19 dBm
     - -16.13 dBm
   * - Input P1dB at 4 GHz
     - compression, ss_cold
     - -17.28 dBm
     - -17.50 dBm
   * - Model F_p less transistor F_p
     - model, tt
     - 0.004 dB
     - 0.017 dB
   * - Model F_p less transistor F_p
     - model, ss_cold
     - 0.010 dB
     - 0.018 dB
   * - Supply power
     - power, tt
     - 10.24 mW
     - 10.25 mW
   * - Core gain, gate to output
     - core_gain, tt
     - 8.55 dB
     - 8.31 dB
   * - Core gain, gate to output
     - core_gain, ss_cold
     - 6.73 dB
     - 6.58 dB

xm1r is drawn as the last finger of M1's middle row, level with the middle
pair of Mb, so it shares M1's source strip, finger width and surroundings.
Its gate and drain leave the row on Metal1 under the drain collector. xm2r
sits between dummies on the vss strap right of the array, where the cascode
sink was. The replica current crosses about 7 ohm of wiring from xm2r to
xm1r, which lifts casg by about 2 mV at tt in the drawn core. The
capacitance-only extraction that the benches simulate does not carry it.

The stability factor stays at 1.15 or more and the model's F_p within
0.028 dB of the transistors' at the four corners (stability and model
benches on the extracted core). At tt and ss_cold the pulse gain is 16.19
and 14.57 dB and the test-mode error 0.20 and 0.12 dB on the nominal die.
The test-mode bench was not run at ss_hot or ff_cold or over its seeds, the
pulse bench not at ss_hot or ff_cold, and the start-up bench only at
ss_cold, where it passes and still fails with its planted fault.

- **Stability factor 0.94 at ff, -20 C, 1.32 V with wcs passives.** The
  crossings run (``make crossings``, extracted core) found mu at 0.937 near
  335 MHz, where it had been 1.18 before the replica. xrr (27 kohm) and the
  few fF on xm1r's gate put a second pole into the replica's loop near the
  pole of casg, so the loop rang, and the extracted wiring of casg_r to r1,
  iref_core and g fed it to the input, which is nearly lossless there. With
  those couplings taken out of the netlist the notch went away, and with a
  few fF more on casg_r mu went negative. xcr, an nmos used as a gate
  capacitor of about 90 fF on casg_r, moves xrr's pole far under casg's. The
  least mu from 200 to 500 MHz is now 2.7 at the five crossings (a sweep of
  1501 points, outside the project). The stability bench now sweeps 200
  points a decade. At 40 points a decade it reads mu only every 6 % of
  frequency, and a notch this narrow can fall between its points.

The full run of the repaired design (replica with its gate capacitor, La
3.6 nH and the re-sized attenuator, ``make signoff``) ran every bench at
every corner. The gain sigma over 20 seeds is 0.22 dB at tt (``signoff sim
... ac --corner tt``), 0.17 dB at ss_hot and 0.33 dB at ss_cold, and the
least gain of the seeds is 13.98 dB at ss_cold against the 12 dB of the gain
row. Before the replica it was 0.20 dB at tt and 0.31 dB at ss_cold. A run
without the gate capacitor, whose seeds drew other values because the core
had one device less, gave 0.26 and 0.38 dB. The sigma of 20 samples lies
within about 30 % of the true one, so these runs show no change of the
spread.

Reference
---------

- **Outputs moved 11 % over the supply range.** DIBL of the kit's NMOS in
  moderate inversion, at any length. The degenerated device of the beta
  multiplier is now cascoded, its gate lifted about 85 mV by a second rppd.
- **Poor temperature tracking with an L = 1 um pair.** Its temperature
  behaviour differs from the 0.13 um input device, and the current rose 45
  to 50 % hot at 1.08 V. The pair now has the input device's length and about
  its current density.
- **11 % reference mismatch at K = 8.** Small diode area and a low v(vr).
  K = 32 brought it to 6.5 % (one sigma, 40 seeds at tt). The amplifier's
  gain moves with it, but the test-mode error compares the estimate with the
  AC gain of the same sample.
- **Core current dipped 15 to 27 % when det_en rose.** The detector mirrors'
  gate charge landed on the shared gate line. The detector mirrors now keep
  the main W/L at a third of the length, and the dip is 6 to 15 % for at most
  0.15 us, inside the controller's wait.

Envelope detector
-----------------

- **Settling of 118 ns.** A 150 fF filter capacitor behind 16 kohm loaded the
  drain. The filter is now 83 kohm and 38 fF, with 150 fF at the drain.
- **4.5 mV at V1 at ss_hot.** Heat flattens the curvature that sets the
  conversion gain. A lower inversion level and 294 fF coupling, which passes
  93 % of the tone to the gate, gave 6.6 mV.
- **20 mV offset error 100 ns after turn-on.** A 40 kohm gate feed. It is
  now 10 kohm, 80 times the gate node's reactance at 4 GHz.
- **Turn-on of 118 ns at ss_cold.** A 384 fF coupling capacitor behind the
  feed resistance. Back to 294 fF.
- **Drain at 0.22 V at ff, 85 C, 1.08 V with bcs passives.** A 0.66 V load
  drop at 13 uA. The drop is now 0.62 V.
- **Readings 0.5 to 2.8 % low.** Tone transients with a 25 ps step limit.
  The test-mode bench limited the step to 10 ps, and later ran the tones
  with the trapezoidal rule at 2 ps and now at 3 ps (see the test-error
  model and the test-mode bench below).

Attenuator and test mode
------------------------

- **det_out saw 1.4 times det_ref's amplitude.** The first cut had A = 0.36,
  a loss of 14.9 dB in the gain's convention against an 18 dB gain. The arms
  are now 185 and 62 ohm with 15 and 5 ohm switches, for A = 0.251 and a
  Thevenin resistance of 49.9 ohm at tt.
- **Estimate 0.44 dB high at tt.** In normal mode the switched-off attenuator
  loads rf_in and costs 0.35 dB of gain, while in test mode the same branch
  is part of the source. The procedure now adds a constant mode offset of
  -0.345 dB, the small-signal estimate less the AC gain at tt.
- **det_out stepped 1.9 mV at V1 at ss_hot.** The attenuator was sized for
  the 18 dB gain of the first schematic, and the extracted gain is 16.3 dB at
  tt and 14.9 dB at ss_hot, where heat also flattens the detector law. The
  steps at V1 were 3.8, 1.9, 3.3 and 6.6 mV at tt, ss_hot, ss_cold and
  ff_cold. Raising A alone to 0.42 gave det_out 4.5 mV at ss_hot and took
  det_ref down to 3.7 mV, because the lower arm resistance loads test_in. A
  is now 0.40 (arms of 125 and 83 ohm with 9.6 and 6.3 ohm switches, still
  50 ohm Thevenin) and V1 is 30 mV, about -37 dBm at the amplifier input.
  det_out steps 12.6, 6.5, 11.1 and 21.1 mV and det_ref 7.1, 5.8, 10.0 and
  8.2 mV at the four corners (``signoff sim ... testmode``, extracted core),
  and the row det_out_step holds det_out at 5 mV or more.
- **Estimate 0.09 to 0.25 dB low at every corner.** The constants were those
  of the first schematic. They are now written to
  ``witness_pulse/tester_constants.txt`` by ``make tester-constants``, which
  runs the small-signal decks of the test-error model on the design at tt.
  The tester and the test-error model read that file, and the test-mode
  bench no longer sets them. With fresh constants the error is 0.003 dB at
  tt and at most 0.13 dB at the corners, and the row test_error_tt (at most
  0.05 dB) fails when the design moves and the constants are not taken again.
- **Detectors 0.77 mV from settled at test_ready.** The controller raised
  test_ready one cycle after att_en, while the switch charge on test_in and
  rf_in took about 0.1 us to die away. It now waits 16 cycles after att_en
  and 64 cycles after det_en, counted at 50 MHz.

Drawn core
----------

- **Far gate bars missed their contacts.** The contacts sat 0.17 to 0.33 um
  past the active edge while the Metal1 bar sat at 0.22 to 0.48 um, which gave
  133 each of Cnt.h, M1.c and M1.c1. Both bars now take their offsets from one
  place, measured from the active edge.
- **LU.b.** Parts of the cascode and the sink were more than 20 um from a
  substrate tie. The rule applies to each part of the N+ active, while the
  kit's deck flags a device only when no part of it is within 20 um, so it
  passed the top middle of the 33 um cascode, 20.1 um from the tie at its
  right end and 20.6 um from the source collector's. The cascode has a tie at
  each end, which leaves no part of it more than about 18 um from one; the
  sink has ties beside it on its source buses, and a ptap1 row runs under the
  whole vss strap.
- **pk shorted to vdd.** The vdd strap was placed from the follower's height
  and overlapped the top head of RL. The strap now sits 0.5 um above the pk
  bar, and the follower stack is built down from it.
- **pSD.b, EXTB.c and Cnt.b near the mirror.** A tie ran into the EXTBlock of
  Rc, and two abutting ptap1 cells came too close once the mirror row was
  wider. The tie now ends at the mirror row, and the two ties are 0.4 um apart
  and joined on Metal1.
- **M2.d and V3.c1.** The via stacks on the resistor heads had 0.12 um2 of
  Metal2, and the Via3 of the iref_core stub ran past its Metal3. The stacks
  now grow 0.35 um away from the body and the via is aligned.
- **Source and drain strips coupled.** With Via1 and Metal2 along every whole
  finger, d1 to d2 was 44.6 fF and out to vdd 44.8 fF. The strips now take
  Via1 and Metal2 only at the end toward their own bus, which gives 18.0 and
  18.2 fF. Dropping the gate bar on the drain side of M2, the follower and the
  sink took sfg from 27.6 to 23.1 fF and raised the extracted gain at tt by
  0.09 dB.
- **Gate landings of 1.5 ohm.** The first Metal1 to Metal3 landings of g had
  six vias each. They now span the gap between the source buses with 42 vias
  per level.
- **Extracted benches ten times slower.** Magic gives a device per gate
  finger, 234 in all against 10 in the schematic. The pulse bench took 175 s
  at ss_cold against 17 s on the schematic, and one test-mode run had not
  ended after 19 minutes. The benches of the amplifier now simulate Magic's
  extraction with the parallel fingers merged (``layout/merge_fingers.py``),
  which signoff holds to the schematic and to Magic's capacitance in the
  core's own configuration. Pulse then takes 20 s and one test-mode run 125 s
  at ss_cold.
- **Merged core with 1.6 dB too much gain.** The first merge folded the
  fingers into ng, and the gain at tt read 18.54 dB against 16.92 dB for the
  fingers. The kit's model divides the outer fringe capacitance by ng, so M1
  as one device of 100 fingers had 69 fF of drain capacitance against 102 fF
  for its 100 fingers. The merge now keeps the finger as drawn and sets m to
  the finger count, which gives exactly the fingers' figures.
- **Model error of 0.47 dB at ss_hot after extraction.** The model took the
  whole gate capacitance less Cm as the channel's Cgs, so the 45 fF of the
  drawn gate strap made induced gate noise. The model now reads the wiring
  capacitance on g from the extracted netlist and leaves it out of the
  induced noise, while it still bounds Cb from below. The error is 0.32 dB at
  tt and 0.37 dB at ss_hot.
- **Match after extraction.** The gate strap and the per-finger fringe
  capacitance raised Cb from 0.42 to 0.47 pF at tt, and the input resonance
  moved down. The model bench put the drawn match 0.022, 0.032, 0.025 and
  0.025 dB above the F_p minimum at tt, ss_hot, ss_cold and ff_cold (extracted
  core, clean-clone CI run), below the 0.05 dB at which La and Cm would be
  re-centred, so both stay as they were.
- **det_out below 5 mV at V1.** The attenuator was sized for the 18 dB
  schematic gain, and the extracted gain at tt is 16.9 dB, so det_out reads
  4.5 mV at V1 against 5.5 mV on det_ref and falls between the V1/2 and V1
  readings. The estimate still holds (0.01 dB at tt, 0.09 dB at ff_cold and
  0.06 dB worst of 20 seeds on the extracted core), so the attenuator and the
  tester constants were kept from the schematic.
- **Gate resistance.** Neither the extraction nor the schematic carries M1's
  distributed gate resistance. Silicided gate poly of 7 ohm per square over
  fingers of 12.3 squares, contacted at both ends, gives 7.2 ohm a finger,
  and with the contacts about 17 ohm, so 0.17 ohm for the 100 fingers. The
  Metal1 bars, the vias of the landings and the Metal3 strap add about
  0.6 ohm, for about 0.8 ohm in all (1.2 ohm with the high-end metal and via
  resistance). A series resistor of 0.8 ohm at M1's gate raised F_p by
  0.043 dB at tt and 0.045 dB at ss_hot on the schematic, and 1.2 ohm by
  0.065 and 0.067 dB.
- **Shared source resistance of about 1.1 ohm.** M1's 5 mA returned to vss
  through 1 um Metal2 buses and a 25 um Metal2 spine past the bias caps, and
  its sources sat 5.6 mV above the vss port at tt. The same GDS extracted with
  wiring resistance (sweeps/rc.toml) gave F_p 2.31 and 3.11 dB and gain 16.50
  and 14.95 dB at tt and ss_hot, against 2.04, 2.77, 16.92 and 15.41 dB with
  capacitance only. M1 now sits on the vss strap with the cascode and RL
  stacked above it. Its source buses run on Metal2 to Metal4 into a 4 um
  collector on Metal2 to Metal5 and into a Metal4 and Metal5 strap down the
  middle of the array, and the bottom row's sources land on the strap.
- **Capacitance added by the first redraw.** Buses and collectors on Metal2
  to Metal4, Via1 along the whole source strips and a 23 um link from xcc to
  the follower raised d1 from 55 to 78 fF, sfg from 23 to 29 fF and g from 45
  to 52 fF, and the capacitance-only gain fell 0.25 dB at tt. Removing one
  net's wiring capacitance at a time in the extracted netlist showed the cost
  per fF: about 0.01 dB on sfg and g and 0.005 dB on d1. The drain buses are
  now Metal2 and Metal3, xcasc moved above RL so that the follower sits against
  xcc, and the source strips take Via1 over their own half only.
- **Strips and contacts set a floor.** A 1.6 um strip has four contacts of
  17 ohm and at most four Via1 of 9 ohm in Magic's typical values, about 8 ohm
  in all, shared by two fingers. With the wiring fixed, shorting the vss
  network still moved F_p by 0.04 dB at ss_hot, nearly all of it in the
  strips. Via1 along the whole source strip bought 0.004 dB for 6 fF on d1, so
  M1's strips take three Via1 on the source side and one on the drain side.
- **Resistance in series with xcm.** A pad of 18 cuts a level and three
  TopVia1 put about 3 ohm in series with xcm, which at 4 GHz acts as a loss
  across g. The pad now has about 50 cuts a level and 12 TopVia1.
- **iref_core wiring moved the gain.** With 0.5 um Metal1 lines out of the
  array and a 0.6 um Metal3 route to xcb, shorting iref_core's wiring moved the
  gain by 0.02 dB at ss_hot, because xmcs, the cascode sink of that
  drawing, copied iref_core into casg. The
  riser and the route are now 0.8 and 1.2 um wide on two metals, and the effect
  is below 0.001 dB.
- **Core starved while the reference lagged.** The core with xmb as six
  fingers needs about 330 uA on iref_core, and the reference delivered 60 uA
  until xp_core was widened to 65 fingers, so the first extractions of the
  new drawing ran M1 near 1 mA. The table in doc/rc.rst was made again once
  the reference delivered 325 uA.
- **F_p gap to the resistance extraction at ss_hot.** The goal is 0.1 dB.
  Three drawings were measured with ``make rc`` or its configuration: the
  first core (+0.27 dB at tt, +0.34 dB at ss_hot), the core redrawn for its
  currents with the old match (+0.10 and +0.12 dB, reference scaled in a copy
  outside the project), and the same drawing with La at 3.9 nH and Cm of
  4 um (+0.095 and +0.118 dB, doc/rc.rst). The rest sits in M1's own fingers:
  its gate contacts and bars (0.037 dB at ss_hot) and its source strips
  (0.036 dB), whose contacts a 1.6 um finger cannot widen, then d1
  (0.012 dB) and the follower's source and gate bar (0.019 dB together).
  Via1 along the whole source strip bought 0.004 dB for 6 fF on d1. The gap
  stays listed in signoff/pending with its best figure, and the gain goal
  (0.2 dB) is met at both corners.

- **The header's n-well tie broke NBL.a.** A 1 um ntap1 beside xmhf's wide
  n-well failed the buried-layer width rule, because the deck derives a buried
  layer from any wide n-well and the tap's own touched it at a corner. An
  ntap1 now runs along the whole row under the vdd bus.
- **Logic cells overlapped.** The NAND's second input pin lay past the edge
  that its cell reported, so two pins overlapped (flagged as Via1 width). The
  cell now reports its true right edge.
- **Vias on the small fingers.** 0.5 um fingers with Via1 over half the
  finger gave Metal1 area and via enclosure errors. The logic row takes Via1
  along the whole finger.
- **No room for 4 um hold switches.** Only 1.4 um is free between the hold
  switches and the d1 bus, so xmsg_n and xmsg_p are four 1 um fingers each,
  and xmrs moved 3.06 um right. The gr landing pieces first ran the whole
  finger, 0.20 um under the iref_core comb (M2.b), and are 0.1 um shorter at
  each end.
- **sfg carried 41 fF of wiring, 14 fF more than before the mode.** act and
  act_b ran on Metal4 under xcc's bottom plate to the sink switch, and the
  clamp sat at the far end of the logic row. On the schematic 14 fF on sfg
  costs 0.21 dB of gain. act and act_b now come down right of xcc, the clamp
  stands on xcc's top edge, and sfg has 28.3 fF. The gain rose 0.19 dB at tt
  and at ss_cold. Moving the hold lines next to casg's line first added 4.5 fF
  to casg and broke M4.e, so xcc moved 1 um right to make room on its left.

- **The bulk terminals lost their ties in the extraction with resistance.**
  With the hold switches widened, ``make rc`` chains the bulk terminals of
  M2's fingers to one end, where the drawing before gave about 6 ohm each:
  the far finger sits 338 ohm from the vss port and 20 of M1's fingers
  54 ohm, by the resistance network of that extraction. Tied straight to vss in a copy of
  its tt ac deck (not kept) they give back 0.14 dB of the 0.36 dB of gain
  that the resistance costs at tt. The source and drain paths are as before. The
  drawing just before that change showed none of it (0.21 dB in all), and
  removing the logic row's n-well tie or the top ptap changed nothing. The
  cause in Magic's substrate model was not found, and the own target stays in
  signoff/pending with these figures.

Supply
------

RL and the follower's gate bias both hang from vdd, so out follows the supply
at every frequency up to the band. The bench supply gives the transfer from
the vdd pin to out in normal mode (50 ohm on rf_in, 150 fF on out, vdd through
0.2 ohm), and the flat density on vdd that raises F_p by 0.1 dB once it is
referred to the input through that transfer and the signal gain. The figures
below are from ``make supply`` (``signoff sim`` of the bench at the four
corners) on the extracted core of the repaired design, with the replica bias
and La of 3.6 nH:

========  ======  =======  ========  ======  ======  =========  ================
Corner    1 MHz   10 MHz   100 MHz   1 GHz   4 GHz   Worst in   Density for
          (dB)    (dB)     (dB)      (dB)    (dB)    band (dB)  0.1 dB (nV/rtHz)
========  ======  =======  ========  ======  ======  =========  ================
tt        -1.14   -2.54    -3.65     -2.97   -4.75   -3.10      0.93
ss_hot    -1.29   -2.83    -3.88     -2.91   -5.04   -3.39      0.89
ss_cold   -1.35   -2.53    -3.59     -2.95   -4.87   -3.33      0.79
ff_cold   -1.01   -2.31    -3.41     -3.04   -4.49   -2.84      0.96
========  ======  =======  ========  ======  ======  =========  ================

As a check of the referral, a noise run of a copy of the tt deck (not kept)
put the tt density of 0.941 nV/rtHz on the supply source, as a controlled
source driven by the thermal noise of a 1 kohm resistor. F_p rose from 2.056
to 2.155 dB, by 0.099 dB against the 0.1 dB that the bench solves for.

To find the nodes that carry the supply, we ran a copy of the tt deck on the
design before the replica bias and at La of 3.9 nH (not kept, and not run
again since) with vsup quiet and a 0 V source carrying the AC drive in series with
one group of vdd connections at a time. The contributions below, in volts at
out per volt on vdd, add up (as phasors) to the bench's transfer within
0.02 dB at every frequency:

==========================================  =====  ======  =======  =====  =====
Path from vdd                               1 MHz  10 MHz  100 MHz  1 GHz  4 GHz
==========================================  =====  ======  =======  =====  =====
Lpk and RL to M2's drain, through Cc        0.23   0.70    0.69     0.67   0.62
Follower gate bias (40 kohm rhigh)          0.80   0.25    0.025    0.003  0.001
Follower drain                              0.06   0.12    0.11     0.12   0.18
Cascode gate bias (1.2 kohm rppd)           0.04   0.16    0.13     0.02   0.02
beta_ref (core and sink currents)           0.02   0.03    0.02     0.04   0.05
Extracted wiring from out to vdd (20 fF)    0.000  0.000   0.000    0.003  0.014
==========================================  =====  ======  =======  =====  =====

- Below the corner of the follower's bias resistor with Cc (about 4 MHz) the
  follower's gate sits on vdd, so out moves with vdd less only the follower's
  own loss.
- Above it, Cc ties the follower's gate to M2's drain. The cascode leaves that
  drain at high impedance, so it follows pk, which Lpk holds to vdd. This
  path sets the transfer in the band.
- The follower's drain adds 0.18 at 4 GHz through the device's output
  conductance and gate-drain capacitance. The cascode gate adds up to 0.16
  below about 200 MHz, where its 0.6 pF MIM takes over from the 1.2 kohm.
- The split at ss_hot gives the same order (0.60 for pk and 0.18 for the
  follower drain at 4 GHz).

The schematic core (the same command with ``--schematic``) gives -2.87 dB at
4 GHz against -4.79 dB extracted at tt (design before the replica), so only
the extracted figures are quoted. Against that design the transfer moved by
0.7 dB at 10 MHz, where the replica's 0.8 kohm feed from vdd took the place
of the 1.2 kohm cascode-gate resistor, and by at most 0.2 dB at the other
points of the table. Nothing in the core was changed
for supply rejection. The datasheet states the transfer and the allowed
density, because the decoupling and the package are outside the design.

Benches and tools
-----------------

- **make rc stopped on the pending list.** signoff reads signoff/pending in
  every configuration it runs, and a key that begins with the name of that
  configuration (rc:fp_ss_hot for sweeps/rc.toml) must name one of its
  checks, so the run ended in SIGNOFF ERROR. The key is now
  wiring_resistance:fp_ss_hot.
- **Source resistor at the wrong temperature.** In ngspice 45 a resistor's
  ``temp`` sets its noise temperature as an offset from 300.15 K, whatever
  the circuit temperature, so ``temp=16.85`` gave 317 K. The noise bench
  uses ``temp=-10.15``, which gave 290.0 K in runs at -20, 27 and 85 C.
- **rppd and rhigh noise.** Checked before relying on it: a 10 square rppd
  gave 6.61 nV/rtHz and a 10 square rhigh 15.7 nV/rtHz in .noise at 27 C,
  the thermal noise of their simulated resistance.
- **Controller stuck with vector ports.** The Icarus shim of d_cosim mapped
  a four-bit port in another order than the bench assumed, so the clock
  never reached the controller. The shell module now has scalar ports.
- **Controller counted twice as fast.** A clock edge that passes through the
  adc_bridge's unknown band gives Icarus two rising edges (0 to x, then x
  to 1). The bridge now has one threshold at vdd/2.
- **Bench loops that did nothing.** In ngspice's control language ``<`` and
  ``>`` redirect, and vectors made by ``let`` stay in the plot of the last
  analysis. Loops now compare with ``le`` and ``gt``, and the test-mode bench
  moves between modes with ``alterparam``.
- **Compression bench voided on an extracted core.** It read the sink's vdss
  by device probe, which fails once signoff renumbers the extracted devices.
  It now reads net voltages only, and the headroom bench of the schematic
  configuration prints the cascode margins and the sink headroom.
- **Dead reference read as settled.** The start-up bench measured settling
  against the run's own final value, so a reference left near 6 nA by a
  missing kick device (ss_cold) settled on its dead value and failed only
  because the trace still drifted (18.2 us). A final current below half its
  25 uA design value now counts as the whole run after the ramp (20 us).
- **Pulse bench of 218 s a corner.** The transient ran with a 10 ps step
  limit over 5.2 us. With a 1 ns limit, truncation-error control still takes
  steps under 5 ps across the pulse window (9,400 points in its 45 ns at
  ss_cold on the schematic), the gain moved by 0.01 dB, and the run takes 17 s.
- **Noise model lost its circuit after a netlist change.** The model found La,
  Lpk, Cdc and Cm by matching netlist lines and kept its own copy of the top
  level's loads. Upper-case instance names stopped every model run, and with
  the gate wire load removed the model still held Cb at 0.419 pF while the
  circuit had 0.404 pF. La, Lpk and the DC block are now ``.param`` values of
  the top level that the model reads through ngspice, the core view simulates
  the top level itself with its input network left out, and Cm is read from
  the schematic of lna_core by device probe (LVS holds the drawn MIM to it).
- **Top-level netlist without its parameter.** xschem writes no parameters
  on the .subckt line of the sheet it netlists, and it puts that sheet's code
  blocks after every instance, which lost input_network=1 and moved the .if
  away from Cdc and La. witness_pulse is now netlisted as a subcircuit of
  circuits/witness_pulse_netlist.sch, whose header block also holds the global
  .param lines and the coil model include.
- **Netlist cut short with exit status 0.** Started from the repository's
  root, xschem did not find witness_pulse.sym, wrote the header alone and
  exited 0. A missing block symbol leaves only an "IS MISSING" comment in
  place of its instance. ``make netlist`` runs xschem in circuits/ and deletes
  the netlist unless it holds .subckt witness_pulse and no such comment.
- **Supply bench lost its signal gain.** The first supply deck named the
  plot of its signal run ac1, but the noise analysis before it had taken
  that name, and the run stopped on a missing vector. The deck now keeps the
  name of each plot in a variable ($curplot) right after the analysis and
  reads the vectors back through it.
- **Test mode with the antenna attached.** A 50 ohm antenna on rf_in, which
  the plan estimated by hand to cost 2.6 dB of the estimate, read 3.25 dB low
  at tt and 3.60 dB low at ss_hot (bench testmode_antenna, extracted core).
  It shares the attenuator's output with the core's input. The tester
  procedure holds only with rf_in open, and the datasheet says so. The
  figure is kept as the stretch row test_error_antenna.

Test-error model
----------------

- **Block readings 1 % low and bent.** Gear at 10 ps damps the 4 GHz tone,
  and a 5 mV threshold step bends the rectifier's reading by about 14 %
  against its slope. The detector deck uses the trapezoidal rule and steps
  the threshold both ways.
- **det_out 0.4 % high in a 60 ns whole-circuit run.** The amplifier's
  start-up transient kicks det_out's gate and decays with about 8 ns. The
  detector deck drives det_out with a clean tone at the buffer's output
  resistance and DC level. In the whole circuit such a drive reads within
  0.02 % of det_ref.
- **Test-mode bench 0.03 to 0.06 dB above the model.** The bench's gear at
  10 ps read det_ref 0.95 % low at tt, and the nominal signed error was
  -0.008 dB at tt against the model's -0.049 dB. The tone transients now use
  the trapezoidal rule at 2 ps, which gave -0.050 dB at tt on the extracted
  core, and each test-mode run took about 200 s instead of 130 s.

Test-mode bench
---------------

- **Test-mode runs of 200 s.** Every run made five transients of 170 ns at
  a 2 ps step, each from the operating point, and one of them with the tone
  off, where nothing moves. The bench now reads the offsets in a tone-off
  run at a 1 ns step and steps the tone through its four levels in one
  680 ns transient at an even 3 ps step. The levels come from four SIN
  sources in series behind the tester's 50 ohm, each starting 170 ns after
  the one before, so every level is held 150 ns and read over 20 ns as in
  the datasheet. A run took 195 to 202 s before and 119 to 149 s after
  (``signoff sim``, two runs in parallel on this machine, extracted core),
  and side by side at tt 216 s against 125 s.
- **Trapezoidal error at a longer step.** The error grows with the square
  of the step. In the single transient at tt, 3, 4 and 5 ps moved the
  estimate by 0.0006, 0.0014 and 0.0024 dB from 2 ps, and a run took 112,
  85 and 71 s. With the antenna at ff_cold, where det_out reads least, 3 and
  4 ps moved it by 0.0034 and 0.0083 dB (the same deck at each step, run in
  ngspice on the extracted core). 4 ps was not taken, because it leaves
  little of the 0.01 dB to a later change of the circuits.
- **Uneven steps at reltol 1e-5.** At 4 ps, truncation-error control cut
  some steps (173,933 points in place of 170,000), and the estimate moved
  0.0019 dB from 2 ps at tt, against 0.0014 dB with reltol 1e-4 and even
  steps. At 3 ps both gave the same readings within 0.1 uV. The tone levels
  now run at reltol 1e-4.
- **Readings rounded to 1 uV.** The bench wrote its readings with echo,
  which keeps six digits, so a detector reading was rounded to 1 uV and the
  estimate by up to 0.001 dB (0.0006 dB at tt). print keeps the seven digits
  of the measure.
- **Waits kept at 150 ns.** A shorter wait in the bench would hold only
  while the detectors settle as fast as they do now, and the datasheet gives
  150 ns. A fine step across the reading windows alone was not used either,
  because ngspice keeps one step limit through a transient.

The signed_error_db figures before and after, from ``signoff sim`` on the
extracted core (error_db is their magnitude and moves by the same amount):

================  ==========  ===========  ==========  ===========
Bench             Corner      Before (dB)  After (dB)  Change (dB)
================  ==========  ===========  ==========  ===========
testmode          tt          -0.04966     -0.04907    +0.0006
testmode          ss_hot      +0.00889     +0.00743    -0.0015
testmode          ss_cold     -0.01376     -0.01538    -0.0016
testmode          ff_cold     +0.02821     +0.02893    +0.0007
testmode          tt, seed 1  -0.08100     -0.08067    +0.0003
testmode          tt, seed 2  -0.05652     -0.05571    +0.0008
testmode          tt, seed 3  -0.04523     -0.04600    -0.0008
testmode          tt, seed 4  -0.04093     -0.04134    -0.0004
testmode_antenna  tt          -3.25270     -3.25037    +0.0023
testmode_antenna  ss_hot      -3.59609     -3.59396    +0.0021
testmode_antenna  ss_cold     -3.44575     -3.44614    -0.0004
testmode_antenna  ff_cold     -2.91912     -2.91580    +0.0033
================  ==========  ===========  ==========  ===========

Noise model
-----------

Figures in this section are for the extracted core. The model errors, gaps
and M1's values come from the model bench run alone at each corner with
``signoff sim signoff/witness-pulse.toml model``, and the figures of the
first device cut and of the extracted M1 from trial runs of the model at tt.
M1's values are taken at 4 GHz, with gamma and delta against gm.

- **Model 0.25 to 0.37 dB above the transistors.** The model took the
  long-channel delta/gamma = 2 and c = 0.395, treated the whole drain-side
  noise at the gate (load, cascode and follower included) as M1's channel
  noise, and put induced gate noise on 328 fF at tt, which counted the
  overlap and Miller capacitance as channel. That is 30 times the gate noise
  M1 makes. The model bench now copies M1 from the lna_core schematic, biases
  it at the gate and drain voltages of the amplifier's operating point and
  runs it as a two-port (``benches/m1_noise.sp``). The model takes M1's drain
  noise, gate noise and their complex correlation at 20 points from 3.1 to
  5 GHz, interpolated linearly, and the intrinsic Cgs alone. At tt M1 has a
  gamma of 0.84, a delta of 2.45 (delta/gamma 2.92), c = 0.380 - 0.011j and
  an intrinsic Cgs of 61.8 fF, against 69.3 fF intrinsic and 138 fF of
  overlap on its whole gate. It makes 0.57 of the 0.71 nV/rtHz at the gate,
  and the rest stays uncorrelated. The error is now 0.046, 0.057, 0.046 and
  0.051 dB at tt, ss_hot, ss_cold and ff_cold.
- **Error rising with frequency in the first device cut.** With M1's drain
  noise referred through the whole gate admittance, the model read 0.15 dB
  above the transistors at tt, from 0.06 dB low at 3.1 GHz to 0.49 dB high at
  5 GHz. By the noise bench's per-device contributions, the model gave M1
  twice its share of the noise factor at 5 GHz. The Miller part (124 fF and
  0.88 mS at tt) is M1's own drain voltage fed back, and M1's drain noise
  drives that voltage as well, so the part drops out of M1's term. The core view now measures the
  gate admittance once more with M1's drain held by 1 uF, and M1's term uses
  it. Taking out the Miller capacitance without its loss still left 0.08 dB.
- **Schematic and extracted M1 differ in the kit's charge model.** Magic's
  extraction writes pre_layout=0 on every device, which shortens the kit's
  charge length and overlap. The extracted M1 at tt has an intrinsic Cgs of
  40.3 fF and 3.5e-25 A^2/Hz of gate noise at 4 GHz, against 61.8 fF and
  4.6e-25 A^2/Hz for the schematic copy. The model F_p moved by 0.002 dB
  between the two, so the copy keeps the schematic's device.
- **Match 0.08 dB above the new minimum at tt.** With M1's own gate noise the
  F_p minimum moved to a larger La and a smaller Cb, and the drawn match
  (La of 3.0 nH) sits above it as follows:

  ========  ========  ============  ============  =============
  Corner    Gap (dB)  Best La (nH)  Best Cb (pF)  Drawn Cb (pF)
  ========  ========  ============  ============  =============
  tt        0.077     3.88          0.393         0.471
  ss_hot    0.194     4.39          0.345         0.445
  ss_cold   0.137     4.24          0.356         0.458
  ff_cold   0.039     3.64          0.420         0.485
  ========  ========  ============  ============  =============

  A noise bench at tt on a copy of the extracted netlist with la = 3.88 nH
  and the gate MIM at 3.5 by 3.5 um gave an F_p of 1.980 dB against 2.040 dB
  as drawn, so the transistors confirm most of the gap. The best Cb at tt
  asked for about 19 fF of Cm in place of 97 fF. With the new bias and the
  redrawn core, La is now 3.9 nH and Cm 4 by 4 um, and the model bench of the
  full sign-off run puts the design 0.013, 0.019, 0.019 and 0.022 dB above
  the minimum at tt, ss_hot, ss_cold and ff_cold, with the best Cb on its
  bound (Cb = Cgs with the gate wiring). The extracted F_p fell 0.07 dB at
  ss_hot, and the flatness at ff_cold rose from 1.74 to 2.53 dB (limit
  3 dB), because the input resonance moved down.
- **Model agreement by construction.** The core view took the whole top
  level's input noise at 4 GHz from a .noise run and gave the model all of it
  but M1's part as the load, cascode and follower term. At band centre the
  model then carried the circuit's own drain-side noise, and its 0.004 to
  0.010 dB agreement could not show an error in the gate-noise part or a
  circuit change that moves the noise at 4 GHz. The model now reads no noise
  of the top level. Each part of that term comes from a block run at the
  corner, at the voltages the core view reads from the amplifier's operating
  point (table below), and the top level's .noise is only the figure the
  model is compared with.
- **Follower term 20 % low with its gate held.** The first cut drove the
  follower's gate straight from a source and referred its noise by the gain
  from M1's gate to sfg. That leaves out the noise current the follower
  pushes back into its gate through Cgs, which the source impedance at sfg
  (Cc in series with the load at d2) turns into a voltage. The model read
  0.073, 0.104, 0.101 and 0.060 dB below the transistors at tt, ss_hot,
  ss_cold and ff_cold. The follower and its sink now run as a two-port from
  sfg to the output, and the core view measures the whole admittance of sfg
  (a current into sfg with M1's gate and rf_in held) and v(out) / v(sfg).
  The error is now 0.011, 0.010, 0.010 and 0.018 dB.
- **Plot names after reset.** After ``reset`` ngspice numbered the next plots
  from ac2, op2 and noise2, so names fixed in the deck pointed at the wrong
  analysis. The two-port deck writes each noise run with ``setplot previous``
  and ``wrdata`` right after the analysis.
- **Element on a net that does not exist.** An element on a hierarchical net
  such as xwp.xcore.d1 that the netlist lacks makes a new floating node. The
  run gave singular-matrix warnings and a different operating point, and no
  error. The model stops when holding M1's drain takes less than 1 % off Cin.

Noise terms of the model
------------------------

The model adds the noise of each part at the source's port. M1 is the
two-port described above. The other parts of the core come from their own
block runs at the corner:

.. list-table::
   :header-rows: 1

   * - Term
     - Block run
     - Referred to M1's gate through
   * - Load (RL and Lpk)
     - ``benches/load_noise.sp``: xrl and the Lpk coil from d2 to vdd, d2
       held at its voltage in the amplifier, short-circuit noise current at d2
     - M1's y21 and the cascode's current gain
   * - Cascode (M2)
     - ``benches/cascode_noise.sp``: a copy of xm2 as a common-gate
       two-port from its source to its drain, gate and both ports at their
       voltages in the amplifier
     - the same, with M2's source-port noise entering as M1's drain current
       does, and d1 loaded by M1's output admittance and its wiring
   * - Follower and sink
     - ``benches/follower_noise.sp``: copies of xmsf and xms as a two-port
       from sfg to the output, the sink's gate held at its voltage
     - the whole admittance of sfg and the gain from M1's gate to sfg, both
       from the core view

The cascode passes 0.94, 0.93, 0.93 and 0.95 of M1's drain current to d2 at
tt, ss_hot, ss_cold and ff_cold. At tt the blocks give 0.30, 0.12 and
0.30 nV/rtHz at the gate for load, cascode and follower. A .noise run of
the top level at tt with its per-device contributions (La 3.9 nH, a copy of
the core view's deck, outside the bench) gave 0.31 for RL and Lpk, 0.11 for
M2 and 0.29 for the follower and sink, plus 0.08 nV/rtHz from the
reference's output mirror for the sink, which the follower run leaves out.

The share of F_p that each term carries is weighted across the band as F_p
weights F, so the shares add up to F_p. Figures from the model bench at La
3.6 nH (``signoff sim signoff/witness-pulse.toml model``, extracted core):

.. list-table::
   :header-rows: 1

   * - Term
     - tt (% of F_p)
     - ss_hot (% of F_p)
   * - Source
     - 62.5
     - 53.6
   * - La loss
     - 12.4
     - 12.8
   * - M1 drain noise
     - 11.0
     - 13.9
   * - M1 gate noise with its correlation
     - 0.4
     - 0.5
   * - Rg
     - 0.6
     - 0.7
   * - Load
     - 5.4
     - 7.4
   * - Cascode
     - 0.9
     - 1.5
   * - Follower and sink
     - 5.3
     - 8.2
   * - Attenuator, switched off
     - 1.3
     - 1.5
   * - F_p, model (transistors)
     - 2.044 dB (2.055 dB)
     - 2.708 dB (2.718 dB)

- M1's gate noise with its correlation carries under 0.5 % of F_p, about
  0.02 dB, so the comparison with the transistors cannot check it closely.
  Its form is held by the unit tests of the model.
- The load, cascode and follower terms together carry a little more than M1's
  drain noise, so a 20 % error in the load or the follower moves F_p by 0.05
  to 0.07 dB.

Match against flatness
----------------------

- **Flatness with little room against La.** The re-centring to La of
  3.9 nH bought about 0.07 dB of F_p at ss_hot and cost about 0.8 dB of
  flatness. Flatness rises about 0.07 dB for each 1 % of La at ff_cold
  (2.17, 2.53 and 2.85 dB at 3.7, 3.9 and 4.095 nH), so a coil 5 % high
  reached 2.85 dB there on the capacitance-only extraction, and wiring
  resistance adds to it. La was chosen again by the F_p minimum
  subject to flatness. The model's search (``best_match`` with a flatness
  limit) keeps the worse flatness with La 5 % low and 5 % high within
  2.5 dB, taking the gain over the band from the core view's gate-to-output
  gain. One La must serve every corner, and ff_cold sets its ceiling.
- **Model flatness low at ff_cold.** The model's flatness reads 1.72 dB at
  ff_cold against 1.99 dB on the transistors (1.82 against 1.79 dB at tt),
  so the choice was made on transistors with the ac and noise benches
  (``--at la=...``) and the model's own optimum was taken only as a guide.
  The model puts the constrained optimum at 3.79, 3.94, 3.91 and 3.51 nH at
  tt, ss_hot, ss_cold and ff_cold, and La of 3.6 nH 0.007, 0.030, 0.026 and
  0.005 dB above it.

La is now 3.6 nH, and Cm stays at 4 by 4 um, because the F_p minimum has
Cb on its bound. The trade on the extracted core, from ``signoff sim`` of
the noise and ac benches with ``--at la=...`` at each corner (3.9 nH is the
old design and 4.095 nH 5 % above it):

.. list-table::
   :header-rows: 1

   * - La (nH)
     - F_p tt / ss_hot / ss_cold / ff_cold (dB)
     - Flatness tt / ss_hot / ss_cold / ff_cold (dB)
     - Gain at 4 GHz, tt / ss_hot / ss_cold / ff_cold (dB)
   * - 3.42
     - 2.063 / 2.740 / 2.160 / 1.617
     - 1.48 / 1.33 / 1.38 / 1.66
     - 16.13 / 14.60 / 14.49 / 17.27
   * - 3.6
     - 2.055 / 2.718 / 2.142 / 1.618
     - 1.79 / 1.63 / 1.68 / 1.99
     - 16.23 / 14.74 / 14.62 / 17.35
   * - 3.78
     - 2.054 / 2.704 / 2.132 / 1.623
     - 2.12 / 1.95 / 2.00 / 2.32
     - 16.31 / 14.85 / 14.73 / 17.39
   * - 3.9
     - 2.056 / 2.699 / 2.128 / 1.629
     - 2.33 / 2.16 / 2.21 / 2.53
     - 16.34 / 14.91 / 14.78 / 17.40
   * - 4.095
     - 2.066 / 2.699 / 2.130 / 1.643
     - 2.67 / 2.51 / 2.56 / 2.85
     - 16.36 / 14.97 / 14.83 / 17.38

- Against 3.9 nH, La of 3.6 nH costs 0.019 dB of F_p at ss_hot, the worst
  corner, and about 0.16 dB of gain at ss_hot and ss_cold. It gains 0.54 dB of
  flatness at ff_cold, and with La 5 % high the worst flatness is 2.32 dB
  (ff_cold) against 2.85 dB.
- The own row flatness_coil holds the flatness with La at 3.42 and 3.78 nH
  at every corner to the 3.0 dB of the flatness row.

Duty-cycled mode
----------------

With duty high, slot gates the core and follower currents through static
gates and no clock (act = core_en and (slot or not duty)). hold is high from
the slot's end until t_d (about 1 ns at tt, 1.5 ns at ss_cold) after the next
slot opens. The switches and what they hold:

=============  =====================================  ================================================
Device         Place                                  Between slots
=============  =====================================  ================================================
xmpd, xmhr     casg to vss, header of xrcas           M2 cuts M1's current and the replica draws nothing
xmrs           in series with xrr                     xm1r's gate (casg_r) floats on xcr
xmsg           in series with xrg                     M1's gate floats on Cdc and Cgs (about 3.3 pF)
xmhf           header of the follower's drain (fd)    the follower stops and out falls to vss
xmsw           in the sink diode's drain              iref_sf floats on xcs and xms's gate
xmcl           sfg to vdd while hold is high          sfg stays at vdd, its DC value, as d2 moves
xs_core, xs_sf in the drains of xp_core and xp_sf     the reference's core and follower legs draw nothing
xg_core, xg_sf between vgp and those legs' gates      the 46 pF and 7 pF gates float and keep their charge
=============  =====================================  ================================================

Mb discharges iref_core between slots, and xp_core restores it within t_d,
before xmsg joins it to M1's gate again. Between slots the amplifier draws
61 uW at tt, which is the reference (duty_power bench, schematic).

The switches cost, in continuous operation on the schematic against the
repaired design at the same corner (ac and noise benches):

========  ==================  ==================
Corner    Gain at 4 GHz (dB)  F_p (dB)
========  ==================  ==================
tt        17.815 to 17.726    2.020 to 2.018
ss_hot    16.480 to 16.343    2.605 to 2.610
========  ==================  ==================

On the extracted core, from ``signoff run signoff/witness-pulse.toml`` of
this revision against ``signoff sim`` of the ac and noise benches on the
repaired design's drawing:

========  ==================  ==================
Corner    Gain at 4 GHz (dB)  F_p (dB)
========  ==================  ==================
tt        16.104 to 15.979    2.092 to 2.098
ss_hot    14.796 to 14.613    2.707 to 2.728
========  ==================  ==================

On the schematic all of it is the follower's header and the clamp on sfg.
With both shorted out the gain at tt is 17.814 dB. Widening the header from
100 to 200 um saved 0.06 dB, and the clamp cost 0.07 dB at 8 um, so it is
3 um. The drawn core loses a little more, from the header's drain bus and the
clamp's route to sfg (28.3 fF of wiring on sfg, 27.4 fF before).

- **A footer in M1's source cost 0.4 dB of gain.** The first cut opened M1,
  Mb and the replica through one 640 um NMOS in their common source. Its
  1.06 ohm at tt degenerated M1 (gm 42 mS), and with the follower's header it
  cost 0.62 dB of gain and 0.095 dB of F_p at tt, 0.82 and 0.17 dB at ss_hot.
  Three times the width would still have cost 0.15 dB in a device larger than
  the whole core. M1 is now stopped at the cascode's gate, which carries no
  signal current, and the replica's resistor and casg's 1 pF recharge in
  about 1 ns when the slot opens.
- **An NMOS could not pass casg_r.** The switch in series with xrr was an
  NMOS with its gate at vdd, and casg_r sits at 0.92 V, so the switch was off
  and xm1r's gate floated even in normal mode. It is a PMOS.
- **A switch in Mb's drain raised M1's current by 5 %.** Its 10 mV took
  Mb's drain closer to its source, and at 0.13 um the drain sets Vgs through
  DIBL, so iref_core rose 3.8 mV and M1 drew 4.98 mA in place of 4.73 mA.
  Mb has no switch now. It discharges iref_core between slots, and M1's gate
  is cut from it until xp_core has restored it.
- **The leg switches took 100 to 185 mV of mirror margin at ss_bcs_hot.**
  The transmission gates in the drains of xp_core and xp_sf were sized for
  50 ohm at tt, but at 1.08 V their NMOS sees 0.5 V of gate drive. They are
  three times wider, and the mirror margin is 142 mV at ss_bcs_hot (170 mV
  before the mode).
- **t_d trades wake-up against what is left to settle.** hold must outlast
  d2's fall and iref_core's recovery, and the wake-up cannot be shorter than
  it. With xrdl at 20 kohm (t_d near 1.4 ns designed) the wake-up was 2.75,
  3.5 and 4.5 ns at tt, ss_hot and ss_cold on the schematic, before the
  buffer below, which left 0.5 ns to the row at ss_cold. At 8 kohm, with the buffered act_b below, it is 1.75, 2.5 and
  3.0 ns on the extracted core, and the amplitude 20 ns into the slot is
  still within 0.14 dB of its continuous value (bench wake, final_db), so the
  shorter hold leaves nothing that matters unsettled.
- **hold released 2.9 ns after the slot at ss_hot.** act_b came straight
  from a 2 um NAND and drove 0.5 pF of PMOS gates, so its edge and the delay
  behind it were slow. A buffer pair drives the switches now, the delay takes
  the NAND's output, and the wake-up is 1.0 to 2.25 ns over the corners.
- **The normal-mode gain at ss_cold fell from 16.2 to 13.0 dB.** With a 1 um
  switch in series with xrg, M1's gate settled with 170 ns in place of 63 ns
  at ss_cold, where iref_core sits at 0.7 V, and was still 17 mV low when the
  pulse bench measured 0.65 us after core_en. The pulse bench caught it. The
  switch and the gate switch of xp_core are wider, and the gain is back to
  16.1 dB.
- **The pulse gain in the slots read 22.0 dB at tt.** The bench summed the
  4 GHz products of out over three 9 ns bursts, and between pulses the
  simulator's step grows so far that the integral of the carrier over a
  window came out at -1.2e-10 s in place of 0. Multiplied by out's 0.48 V of
  DC it outweighed the signal, and the figure wandered from slot to slot. The
  bench now takes out's window mean times that same integral off, and reads
  15.8 dB at tt, as the continuous pulse bench does. That bench's windows are
  full of pulses, and the same correction moves it by 0.005 dB.
- **Duty at power-up starved the bias.** With duty rising together with
  core_en, M1's gate charged only inside the slots, and the pulse gain in the
  slots read 11.07 dB at tt. mode_ctrl now raises duty only after core_en has
  been high for 64 cycles, and the gain in the slots is 18.0 dB at tt.

Mode controller
---------------

- **Detailed routing took 87 s on one spacing error.** The pin placer put
  clk on the right edge on Metal3, next to the via stacks between the rails
  and the ring, and the router needed 17 passes to clear it. The flow now
  keeps every pin off the left and right edges (PLACE_PINS_ARGS), and routing
  takes 10 s.
- **No reset synchroniser, and none is needed.** rst_n is released
  asynchronously. In the first cycle after release both synchronisers still
  hold 0, so every register except their first stages loads its reset value
  (state IDLE, count 0, outputs 0), and a late release cannot disturb them.
  The first stages are synchronisers already. The flow also times rst_n
  against clk with a 4 ns input delay, and recovery and removal are met.
- **Reset test on the RTL alone missed a register without reset.** The
  RTL's default branch sends an unknown state to IDLE in simulation, so a
  state register without reset would pass the Icarus reset test. The flow
  bench now runs the same reset test on the routed netlist with the kit's
  standard-cell models (row logic_reset_gates). A copy of the netlist with
  every flop's reset tied off gave 956 unknowns there.
- **A test request must end the duty-cycled mode first.** duty falls a whole
  cycle before det_en rises, so the core's current is continuous before the
  detectors settle. A request taken with duty high waits one cycle in IDLE.
- **core_en dropped for one cycle.** If lna_en fell as a test request
  arrived while duty was high, the wait in IDLE left core_en low for that
  cycle. core_en now also holds while a request is pending.
