Design notes
============

Failures met while the blocks were designed, each with its cause and the fix.
Figures are from the schematic at the corner named.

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
  The test-mode bench limits the step to 10 ps.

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
- **Detectors 0.77 mV from settled at test_ready.** The controller raised
  test_ready one cycle after att_en, while the switch charge on test_in and
  rf_in took about 0.1 us to die away. It now waits 16 cycles after att_en
  and 64 cycles after det_en, counted at 50 MHz.

Benches and tools
-----------------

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
