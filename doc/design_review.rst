Plan review
===========

The plan was reviewed before any circuit was designed, by reviewers who read
only the specification, the locked rows and the plan and worked each case by
hand. A second reading of the plan and the specification added cases 6 to 8.
Every case below held for the plan. The table gives the fix that went into
the design and the figure or test that now covers it. Bench figures are
printed by ``signoff run signoff/witness-pulse.toml`` at every corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Follower gate biased near 0.85 V leaves its 2.5 mA sink at the edge of
       saturation at ss_cold, so the sink enters triode on every negative peak
       and P1dB falls to about -25 to -30 dBm.
     - high
     - The NMOS follower gate is AC-coupled through Cc and biased at vdd
       through rhigh. The output sits 0.42 to 0.69 V above vss and the sink
       keeps at least 0.15 V over its saturation voltage.
     - ``compression.ip1db_dbm`` (row p1db) with ``out_dc_v`` printed beside
       it at every corner, and ``headroom.sink_headroom_v`` (row
       sink_headroom of the schematic configuration).
   * - 2
     - Drain headroom worked at the typical bias. The constant-gm reference
       raises the current hot and wcs rppd raises RL, so I*RL leaves the
       drain no room for its 0.2 V swing at ss_hot.
     - medium
     - M1 sized for 5 mA near gm/Id 11 with RL of 78 ohm, so I*RL is 0.38 V
       at tt and 0.34 V at ss_hot. The cascode gate sits 0.34 V above the
       mirror gate, set by the same reference current through rppd.
     - ``compression.irl_v`` and ``drain_dc_v`` at every corner, and the
       crossings (ff at 85 C and 1.08 V, ss with bcs passives) in
       ``doc/crossings.rst``.
   * - 3
     - A test-mode deck that runs .ac with att_en high sees the attenuator
       beside the 50 ohm source, and one that uses the mode controller takes
       its operating point before any clock edge, so the AC gain is wrong.
     - medium
     - One deck per sample. The .ac runs in normal mode with 50 ohm at rf_in,
       then a parameter moves the enables to test mode and opens rf_in, and
       the tone transients run on the same sample. The enables come from
       bench sources.
     - ``testmode.error_db`` (rows test_error and test_error_mismatch).
   * - 4
     - Attenuator switches missing from the budgets. S2 near 1.4 ohm costs
       1.3 dB of gain through its off capacitance, and rppd spread alone
       moves the 4 GHz gain by more than the error budget.
     - high
     - S1 and S2 widths in the ratio Rsh:Rse (42 and 125 um), S2 near
       5 ohm, nominal switch resistance inside the 50 ohm. The tester reads
       the DC resistance of test_in and corrects the estimate by a fixed
       slope of 0.0565 dB per percent. The open-circuit ratio stays at 0.250
       to 0.252 over the four corners.
     - ``testmode.error_db`` at every corner and in the 20-seed run; unit
       tests ``test_resistance_correction_sign`` and
       ``test_mode_offset_is_added``.
   * - 5
     - Attenuator loss set to the nominal gain without the gain's own
       convention, so det_out saw half of det_ref's amplitude and the reading
       fell to 1 to 2 mV, below the solver's noise.
     - medium
     - Loss in the gain's convention (2/A of 18 dB for A = 0.25). det_ref is
       read at V1/4, V1/2, V1 and 2 V1 and interpolated between the
       bracketing pair. The detector reads at least 5 mV at V1 and the tone
       levels run with the trapezoidal rule at an even 3 ps step.
     - ``testmode.error_db``; unit tests with detector laws of 1 and 2 and
       gains 6 dB either side of nominal (``test_detector_law_recovers_gain``).
   * - 6
     - No step chose La and Cb by minimising F_p. With F_p budgeted near
       2 dB against 5 dB, a match far from the minimum passes every row.
     - medium
     - The noise model (L-match, drain noise, induced gate noise and its
       correlation, coil loss and the off attenuator on rf_in) came into the
       first circuit. A bounded search over La and Cb sized the match, and
       the model bench prints the design's distance from the minimum at
       every corner (0.01 dB or less).
     - ``model.fp_error_db`` (row model_fp) with ``fp_gap_db``,
       ``la_best_nh`` and ``cb_best_pf``; unit tests in ``test_match.py``.
   * - 7
     - The test sequence never ran with the analog circuit, and the settling
       count had no basis. At 50 MHz a short count lets the tester read
       offsets before the detectors settle.
     - medium
     - The pulse bench raises test_req from lna_en low at 50 MHz through the
       mode controller. The detectors settle in about 0.55 us after det_en
       and 0.1 us after att_en at tt, so the controller waits 64 cycles and
       then 16 more after att_en.
     - ``pulse.det_unsettled_uv`` (project row test_ready_settled, at most
       50 uV).
   * - 8
     - The error row was defined with a sign, so an estimate that reads low
       always passed.
     - medium
     - error_db is the absolute difference, taken per sample before any
       worst case.
     - ``testmode.error_db``; unit test ``test_error_is_absolute``.

Review of the drawn core
------------------------

The plan for the drawn core and the last delivery was reviewed after the
first delivery landed, on the plan and on the circuit and benches as they then
stood. Cases 9 to 12 were worked by hand. Cases 13 and 14 came from runs of
the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Benches that probe device parameters break on the extracted core.
       signoff renumbers the extracted devices, so the compression bench's
       probe of the sink's vdss voids the run and fails the p1db row at
       every corner.
     - high
     - Benches of the amplifier read net voltages and source currents only.
       The saturation margins and the sink headroom come from the headroom
       bench in the schematic configuration, because a capacitance-only
       extraction leaves the DC point where it was.
     - ``compression.ip1db_dbm`` on the extracted core at every corner;
       ``headroom.margin_v`` and ``headroom.sink_headroom_v`` (rows
       cascode_margin and sink_headroom of
       ``signoff/witness-pulse-schematic.toml``).
   * - 10
     - CI time after extraction. A device per gate finger would make the
       pulse bench and the 24 test-mode runs five or more times slower, past
       45 minutes in all.
     - high
     - The extracted decks were timed at ss_cold before the layout key
       landed (pulse 175 s, one test-mode run over 19 minutes). The benches
       now simulate Magic's extraction with the parallel fingers merged, held
       to the schematic and to Magic's capacitance by the core's own
       configuration, and the pulse bench runs with a 1 ns step limit.
     - CI wall time and the per-bench times in the README.
   * - 11
     - CI never runs the drawn core's configuration, so a core drawn with the
       wrong mirror ratio would be simulated as extracted with CI green.
     - high
     - ``make test`` runs ``signoff run`` on every configuration under
       signoff/, and ``make build`` draws, extracts and merges the core.
     - ``signoff/lna_core.toml`` in the CI log; the planted layout fault
       (mirror drawn with two fingers) fails LVS.
   * - 12
     - The noise model keeps its own copy of the top level and reads sizes
       by matching netlist lines, so it describes another circuit once the
       wire loads change, and an upper-case netlist stops it.
     - medium
     - La, Lpk and the DC block are ``.param`` values of the top level, read
       through ngspice. The core view simulates the top level itself with
       its input network left out, from the netlist that xschem makes of the
       top-level schematic. Its decks are plain ngspice decks under benches/.
       Cm is read from the core's schematic, which LVS holds the drawing to.
     - ``model.fp_error_db`` (row model_fp) on the extracted core; unit tests
       in ``test_model.py``; the planted circuit fault
       ``tests/faults/la_unit.patch`` (La typed on its instance, which the
       model does not read), which must fail the model_fp row.
   * - 13
     - M1 at the edge of saturation. With the cascode gate 0.29 V above the
       mirror gate, M1 ran 53 mV above its saturation voltage at tt and
       36 mV at ss_cold.
     - medium
     - Equal fingers for M1 and Mb and a 60 uA core reference, which lifts
       the cascode gate 0.34 V above the mirror gate. RL of 78 ohm keeps M2
       above 50 mV at the ff, 85 C, 1.08 V crossing.
     - Row cascode_margin at the four corners; the crossings table in
       ``doc/crossings.rst``.
   * - 14
     - A dead reference can read as settled, because settling was measured
       against the run's own final value.
     - medium
     - A final reference current below half its design value gives a
       settling time of the whole run after the ramp.
     - ``startup.settle_us`` (row startup), and the planted circuit fault
       ``tests/faults/startup_kick.patch``, which removes the kick device and
       must fail the startup row in signoff's fault run (20 us at ss_cold).

Review of the built amplifier
=============================

A review held after every row was met on the extracted core read the
circuits, benches, layout script and model, and ran copies of the ac, noise
and headroom decks. It found the five cases below, which were repaired
without easing any row. Figures are from the amplifier's configuration on
the extracted core unless the row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The core is signed on a capacitance-only extraction, while M1's 5 mA
       returned to vss through 1 um Metal2 buses and a spine. With wiring
       resistance the same layout read F_p 0.27 and 0.34 dB higher and the
       gain 0.42 and 0.46 dB lower at tt and ss_hot.
     - high
     - M1 sits on the vss strap with the cascode and RL stacked above it,
       its sources run into a collector on Metal2 to Metal5 and a strap down
       the array, and the drain, cascode-gate and follower paths were widened
       (each path's resistance is commented in the layout script). With
       resistance F_p now rises 0.095 and 0.118 dB and the gain falls 0.18
       and 0.20 dB. The ss_hot F_p gap misses its 0.1 dB goal and is listed
       as pending.
     - ``make rc`` (sweeps/rc.toml, outside CI) and its table in
       ``doc/rc.rst``; CI keeps the capacitance-only extraction.
   * - 16
     - Bias under mismatch. The 20-seed run at tt spanned 21.4 to 28.0 uA of
       reference and 16.05 to 18.07 dB of gain (sigma 0.50 dB), set by the
       reference pair (two and 64 fingers) and the one-finger Mb. At the ff,
       85 C, 1.08 V crossing 5 of 20 seeds left M2 under 50 mV.
     - high
     - Mb is six fingers of M1 inside its array, the pair eight and 512
       fingers (K = 64), and the cascode sink two fingers. The gain sigma at
       tt is 0.20 dB on the extracted core.
     - Rows gain_seeds (20 seeds at ss_hot, at least 12 dB) and
       cascode_margin_seeds (20 seeds at ff_hot_low, at least 50 mV, schematic
       configuration).
   * - 17
     - The core mirror of the reference ran 17 to 77 mV out of saturation at
       1.08 V because the cascode gate hung from it, so the core current fell
       to 3.76 mA at ss_hot where constant gm would raise it.
     - medium
     - The cascode gate hangs from vdd through an rppd pulled down by a copy
       of M1's mirror, and the core mirror feeds Mb alone. The core current
       is 4.15 mA at ss_hot on the schematic.
     - Row mirror_margin of the schematic configuration (every conducting
       PMOS output mirror at least 50 mV above saturation, detector legs with
       det_en high), at the four corners and ff_hot_low.
   * - 18
     - The noise model used long-channel gate-noise constants, referred the
       load, cascode and follower noise to the gate as channel noise and
       counted overlap and Miller capacitance as channel. It read 0.25 to
       0.37 dB above the transistors, and the reported distance from the
       F_p minimum rested on it.
     - medium
     - A device deck runs M1 at its bias as a two-port and gives the model
       its drain noise, gate noise, their correlation and intrinsic Cgs at
       each corner. The match was re-centred (La 3.0 to 3.9 nH, Cm 8 to 4 um)
       because the design sat 0.077 dB above the new minimum at tt.
     - Row model_fp_close (at most 0.15 dB at every corner) beside the
       locked model_fp; ``model.fp_gap_db`` printed at every corner.
   * - 19
     - Restoring the full core current lowers the drain about 60 mV, which
       left M2 near zero margin at the ff, 85 C, 1.08 V crossing.
     - high
     - The drain stack was budgeted first (design notes, Drain stack at
       1.08 V). RL went from 78 to 69 ohm, M2 to twice M1's width and the tt
       current held near 4.9 mA, which leaves M1 and M2 0.10 V each at the
       crossing. The crossing is a corner of the schematic configuration.
     - Rows cascode_margin and cascode_margin_seeds at ff_hot_low in
       ``signoff/witness-pulse-schematic.toml``, run by CI.

Review of the repaired amplifier
================================

A second review read the repaired circuits, benches, layout script, model,
datasheet generator and design notes, and ran single benches at one corner.
It found the six cases below. They were repaired without easing any row.
Figures are from the amplifier's configuration on the extracted core unless
the row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The cascode gate hung from vdd through an rppd, so it followed the
       supply and not M1's saturation voltage, and the seed row on the
       cascode margin ran only at ff, 85 C, 1.08 V. At ss, 85 C, 1.08 V with
       bcs passives M1 kept 69 mV nominal and 41 mV least over 20 seeds
       (schematic). At ff, 85 C, 1.32 V with bcs passives M2 kept 84 mV
       nominal and 54 mV least.
     - medium
     - The cascode gate comes from a replica of the drain stack: a diode at
       about twice M2's current density (xm2r) on one finger of M1 (xm1r)
       that takes the diode's gate and runs in triode, drawn as the last
       finger of M1's middle row. M1 keeps 87 to 105 mV at 1.08 V and 85 C
       over process, and M2 takes most of a supply rise. The replica is fed
       from vdd through 0.8 kohm, because no PMOS leg has room at casg at
       1.08 V, so M1 still gains about half of a supply rise. A gate
       capacitor on xm1r's gate keeps the replica's loop from ringing near
       330 MHz, which took mu to 0.94 at ff_wcs_cold (design notes).
     - Rows cascode_margin and cascode_margin_seeds at ff_hot_low,
       ss_bcs_hot and ff_hot_high in ``signoff/witness-pulse-schematic.toml``,
       run by CI.
   * - 21
     - Flatness had little room against La. La at 3.9 nH sat at the
       device-noise minimum, and flatness at ff_cold reached 2.85 dB with La
       5 % high, before any wiring resistance.
     - medium
     - The model's match search keeps the worse flatness with La 5 % low and
       5 % high within 2.5 dB, with the gain over the band from the core
       view. La is now 3.6 nH. It costs 0.019 dB of F_p at ss_hot and gives
       back 0.54 dB of flatness at ff_cold (design notes, Match against
       flatness).
     - Row flatness_coil (La at 3.42 and 3.78 nH, every corner). ``make rc``
       runs the same at ff_cold and at ff_cold_wcs with wiring resistance
       (``doc/rc.rst``).
   * - 22
     - The noise model took the whole top level's noise at 4 GHz from a
       .noise run and added back all but M1's part, so its agreement with
       the transistors held by construction and could not catch an error in
       the gate noise or in the rest of the circuit.
     - medium
     - The rest term comes from block runs at the corner: RL and Lpk with d2
       held, M2 as a common-gate two-port at its own bias, and the follower
       with its sink as a two-port from its gate. The model reads no
       top-level noise run. The design notes give each term's share of F_p
       at tt and ss_hot.
     - Rows model_fp and model_fp_close on the model bench, and unit tests in
       which a changed term moves F_p by its share.
   * - 23
     - The tester's constants were those of the first schematic, so the
       estimate read 0.09 to 0.25 dB low at every corner. det_out stepped
       3.8 mV at V1 at tt and 1.9 mV at ss_hot, below the 5 mV set for the
       detectors. gain_seeds ran only at ss_hot, while ss_cold has the least
       gain and the widest spread.
     - low
     - The attenuator is re-sized to A = 0.40 with a 50 ohm Thevenin
       resistance and V1 is 30 mV. ``make tester-constants`` takes A, the
       resistance at tt, the slope and the mode offset from the design at tt
       and writes the one file that the tester, the test-error model and the
       datasheet read.
     - Rows test_error_tt (at most 0.05 dB at tt) and det_out_step (at least
       5 mV at every corner); gain_seeds at ss_cold and ss_hot.
   * - 24
     - The datasheet gave the integrator the old match (La 3.0 nH and 20 fF
       of gate wiring) from fixed text in its generator.
     - medium
     - The generator reads La, Lpk and the DC block from the netlist's .param
       values and the gate wiring and match from the model run, and stops if
       the model simulated another La.
     - ``make datasheet``, and a unit test of the reader on a netlist with
       other values.
   * - 25
     - The supply rejection was stated nowhere, while RL and the follower's
       gate bias hang from vdd and the output follows the supply at every
       frequency up to the band.
     - low
     - A supply bench gives the transfer from vdd to out from 1 MHz to
       10 GHz and the flat supply noise density that raises F_p by 0.1 dB.
       The datasheet gives both and the design notes name the paths.
     - Bench supply, printed at every corner with no row, and the
       datasheet's supply section.

Duty-cycled mode
----------------

The same review found that core_en was no way to save power, and the case
was repaired by the duty-cycled mode. The mode's plan (a slot input that gates
the current while every bias node holds its charge, and a controller output
that qualifies it) was worked through the case before the circuit was
designed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - With core_en low the amplifier still drew 0.52 mW at tt, 325 uA of it
       from the core mirror into the park switch. After core_en rose, the
       gain took 188 to 424 ns to come within 1 dB, because the follower's
       gate bias and the sink mirror recharged through large time
       constants. Duty cycling on core_en would have averaged 1.49 mW at
       10 % duty even with an instant wake-up.
     - medium
     - slot gates the core and follower currents through static gates,
       qualified by duty from mode_ctrl. M1 stops at its cascode's gate,
       the follower at a header in its drain and the reference's core and
       follower legs at their drains, with their gates cut from vgp. M1's
       gate, the replica's gate and the sink's gate float on their
       capacitors between slots, and the follower's gate is clamped to vdd
       until the drain has settled. duty waits for the core to settle
       after core_en rises.
     - Rows wake_ns (every corner), duty_power (tt) and duty_function
       (every corner, with the controller), logic_reset_gates on the
       routed netlist, the planted faults slot_park and duty_without_lna,
       and wake_ns at the crossings (``make crossings``).

Datasheet conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - mu and start-up lacked their conditions: a stiff att_en driver or
       core_en raised after the ramp falls outside both rows. det_en's
       release was stated a cycle early.
     - low
     - Datasheet and README state both conditions and the release.
     - Documents only.
