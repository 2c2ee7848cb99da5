# witness-pulse

witness-pulse is a 3.1 to 5 GHz impulse-radio UWB low-noise amplifier on IHP SG13G2 for the body-area receiver of a wearable patch. The antenna sits beside the die, so the input is an L-match sized for the lowest pulse-weighted noise figure F_p rather than for a 50 ohm match. A cascoded sg13_lv_nmos common-source stage with an rppd load and shunt peaking drives a source follower into the 150 fF input of the next stage. A beta-multiplier reference biases the whole circuit at constant gm. For production test, a switched rppd attenuator feeds a tester tone into the input, and two matched envelope detectors give the tester a gain estimate. A small synchronous controller sequences the test mode.

```
 test_in ──┬──────────────────── env_detector ── det_ref
           S1 ─ Rse ─┬─ Rsh ─ S2 ─ vss          attenuator (att_en)
 rf_in ──────────────┴─ Cdc ─ La ─┬─ g
                                  │  lna_core: M1, M2, RL ─ pk ─ Lpk ─ vdd
                                  │            bias mirror, Rg, Cm, Cc, follower
                                  └──────────── out (150 fF) ── env_detector ── det_out
 beta_ref ── iref to core, follower sink and detectors (det_en)
 slot ── lna_core and beta_ref: core and follower current only inside slots (duty)
 mode_ctrl (clk, rst_n, lna_en, test_req, duty_req) ── core_en, det_en, att_en, test_ready, duty
```

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, operating conditions, every figure over the corners with its curves, the test-mode timing and the tester procedure.

La (3.6 nH) and Lpk (2 nH) are lumped coil models with a Q of 10 at 4 GHz, outside the core, because the kit has no inductor model. La and the total gate capacitance Cb were chosen by the F_p minimum of the noise model (`witness_pulse/match.py`) subject to flatness, so that the flatness holds with La 5 % off either way. The model counts M1's drain noise, induced gate noise and its correlation, the load, the cascode, the follower, coil loss and the switched-off attenuator on rf_in. The model bench prints how far the design sits from that minimum at every corner.

The core (M1, M2, RL, the bias mirror, Cm, Cc, the follower and its sink, and the slot gate and switches of the duty-cycled mode) is drawn by `layout/lna_core.py` with the kit's PCells and checked in its own configuration, `signoff/lna_core.toml`, for DRC, LVS and its gate-to-output gain. M1 sits on the vss strap as five rows of 1.6 um fingers, with the cascode and RL stacked above it, so its current runs straight from pk to vss through wide collectors. The mirror's six fingers are three diode pairs inside M1's rows around the array's centre, the replica that sets the cascode gate has its lower device as the last finger of M1's middle row and its diode between dummies on the vss strap right of the array beside the gate capacitor that damps its loop, and the sink diode sits between dummies beside the sink. Every bench of the amplifier simulates the extracted core. The other blocks are still schematics with estimated wire loads for the routing between blocks.

![Drawn core, 98 by 67 um](doc/plots/lna_core_layout.png)

## Schematic

The top level is drawn in xschem (circuits/witness_pulse.sch), while the blocks under it stay hand-written SPICE, each with a symbol that calls its subcircuit by name. `make netlist`, the first step of `make build`, writes build/netlist/witness_pulse.spice, which every bench includes. The netlist is made through circuits/witness_pulse_netlist.sch, which holds the global parameters la, lpk, cdc_w and cdc_l and the coil model, and netlists witness_pulse as its subcircuit. The netlist carries no copy of the blocks, because signoff supplies them (the core as its merged extraction). Open the schematic from circuits/ (`xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc witness_pulse.sch`), because xschem finds the project's symbols in the folder it starts in.

## Results

The figures come from `signoff run` on each configuration of this revision, the run from which `make datasheet` made the datasheet. Rows marked extracted simulate Magic's extraction of the drawn core (wiring capacitance, no resistance) with its parallel fingers merged, together with the schematics of the other blocks. `signoff sim signoff/witness-pulse.toml BENCH --corner tt` reproduces each one.

| Figure | Bench | Netlist | tt | Worst corner | Limit |
|---|---|---|---|---|---|
| F_p, 3.1 to 5 GHz | noise | extracted | 2.10 dB | 2.73 dB (ss_hot) | at most 5.0 dB (stretch 4.0) |
| Gain at 4 GHz into 150 fF | ac | extracted | 15.98 dB | 14.39 dB (ss_cold) | at least 12 dB |
| Gain at 4 GHz, 20 mismatch seeds at ss_cold and ss_hot | ac | extracted | 13.46 dB least (ss_cold), 14.07 dB (ss_hot) | | at least 12 dB |
| Flatness, 3.1 to 5 GHz | ac | extracted | 1.80 dB | 1.94 dB (ff_cold) | at most 3 dB |
| Flatness with La 5 % low and 5 % high (own row flatness_coil) | ac | extracted | 1.48 and 2.13 dB | 2.28 dB (ff_cold, La 3.78 nH) | at most 3 dB |
| Input P1dB at 4 GHz | compression | extracted | -16.0 dBm | -17.2 dBm (ss_cold) | at least -25 dBm |
| Test-mode gain error | testmode | extracted | 0.002 dB | 0.136 dB (ss_hot) | at most 1.5 dB, own row at tt at most 0.05 dB |
| Test-mode error, 20 mismatch seeds | testmode | extracted | 0.066 dB worst | | at most 1.5 dB |
| det_out step at V1 (own row det_out_step) | testmode | extracted | 11.8 mV | 6.2 mV (ss_hot) | at least 5 mV |
| Sigma of the signed test-mode error, 20 seeds | testmode | extracted | 0.026 dB | | at most 0.5 dB |
| Sigma of the signed test-mode error, predicted | model | model | 0.031 dB | | at most 0.5 dB |
| Predicted over measured sigma (goal) | model, testmode | model, extracted | 1.20 | | 0.76 to 1.46 |
| Test-mode error with a 50 ohm antenna on rf_in | testmode_antenna | extracted | 3.98 dB | 4.41 dB (ss_hot) | stretch, at most 1.5 dB, missed |
| Reference settling after a 10 us ramp, core_en rising with the supply | startup | extracted | 0 us | 0 us | at most 2 us |
| Supply power, test circuit off | power | extracted | 10.26 mW | | at most 12 mW |
| Whole circuit with controller, pulse gain at 4 GHz | pulse | extracted | 16.04 dB | 14.34 dB (ss_cold) | at least 12 dB |
| Edwards-Sinsky mu, 10 MHz to 30 GHz, att_en held low through 1 kohm | stability | extracted | 1.18 | 1.14 (ss_cold) | at least 1 |
| Model F_p against transistor F_p | model | model, extracted | 0.031 dB | 0.035 dB (ss_hot) | at most 0.5 dB, own row at most 0.15 dB |
| Detectors unsettled at test_ready | pulse | extracted | 0.9 uV | 5.1 uV (ss_cold) | at most 50 uV |
| Failed checks of the controller's testbench | logic | RTL | 0 | | 0 |
| Unknown outputs after reset | logic | RTL | 0 | | 0 |
| Worst setup and hold slack, slow and fast corners, 5 % derate | flow | routed | 0.116 ns | | at least 0 |
| Routing DRC, antenna and layout DRC violations | flow | routed | 0 | | 0 |
| Unknown outputs after reset, routed netlist with the kit's cell models (own row logic_reset_gates) | flow | routed | 0 | | 0 |
| Wake-up to within 1 dB of the 4 GHz amplitude after the slot opens (own row wake_ns) | wake | extracted | 1.75 ns | 3.0 ns (ss_cold) | at most 5 ns |
| Average power, slot 20 ns every 200 ns (own row duty_power) | duty_power | extracted | 1.13 mW | | at most 1.3 mW |
| Pulse gain at 4 GHz in the slots, with controller (own row duty_function) | duty_function | extracted | 15.79 dB | 14.29 dB (ss_cold) | at least 12 dB |
| Core gain, gate to output at 4 GHz | core_gain (lna_core) | extracted | 8.20 dB | 6.43 dB (ss_cold) | at least 4.2 dB |
| Smaller cascode saturation margin | headroom (witness-pulse-schematic) | schematic | 172 mV | 85 mV (ss_bcs_hot) | at least 50 mV |
| Smaller cascode margin, 20 seeds at ff_hot_low, ss_bcs_hot and ff_hot_high | headroom (witness-pulse-schematic) | schematic | 69 mV least (ss_bcs_hot) | | at least 50 mV |
| Least margin of the reference's PMOS output mirrors | headroom (witness-pulse-schematic) | schematic | 350 mV | 142 mV (ss_bcs_hot) | at least 50 mV |
| Follower sink headroom | headroom (witness-pulse-schematic) | schematic | 0.35 V | 0.16 V (ss_bcs_hot) | at least 0.15 V |

signoff's own table (spec/values.csv) calls every figure of a configuration of kind models "schematic". Its note "beta_ref, attenuator, env_detector: simulated from the SPICE netlist, with no layout extracted" names the blocks that stayed schematics, and the run folders hold the extracted lna_core in each bench's cells.spice. The saturation margins are read by device probes, which the extracted netlist does not keep, so they come from the schematic, whose DC point the capacitance-only extraction leaves in place. The model takes M1's drain and induced gate noise, their correlation and its intrinsic gate capacitance from a two-port run of the device at each corner, and the load, cascode and follower noise from block runs at the amplifier's operating point. It reads no noise of the top level. It puts the drawn match 0.005 to 0.028 dB above the F_p minimum kept to 2.5 dB of flatness with La 5 % off, after La was moved from 3.9 to 3.6 nH (design notes, section Match against flatness). The 20-seed runs of the row gain_seeds give a gain sigma of 0.41 dB at ss_cold and 0.24 dB at ss_hot on the extracted core. Before the duty-cycled mode the run at ss_cold gave 0.33 dB, and at tt 0.22 dB (`signoff sim signoff/witness-pulse.toml ac --corner tt --samples 20`, not rerun since). The new devices take their own mismatch draws, so the same seeds now draw every device differently, and 20 samples put the sigma within about 30 % of its true value.

The drawn core holds 721 fF of wiring capacitance in all (65 fF on g and 28 fF on the follower's gate sfg; 434 fF before the duty-cycled mode's logic row and switches) in Magic's extraction of this layout (`make merged`). That extraction carries no wiring resistance. `make rc` (outside CI) runs the noise and ac benches on an extraction of the same layout with wiring resistance as well, beside the capacitance-only one, and writes the comparison to `doc/rc.rst`. There F_p rises 0.123 dB at tt and 0.160 dB at ss_hot, the gain falls 0.36 and 0.40 dB, and the flatness is at most 2.58 dB. Before the duty-cycled mode the rises were 0.091 and 0.110 dB and the falls 0.17 and 0.18 dB. 0.14 dB of the gain lost at tt sits in the NMOS bulk terminals, which this extraction chains to one end under M2 since the hold switches were widened; the design notes give what was tried, and the own target stays open in `signoff/pending`. Magic extracts no poly resistance, so the gate fingers' own resistance, about 0.17 ohm for M1 contacted at both ends, is in neither extraction.

The supply bench has no row, and `signoff run` leaves out a bench that no row uses, so `make test` runs it at the four corners with `signoff sim` (`make supply`, its figures in build/signoff/witness-pulse-supply). On the extracted core the transfer from vdd to out is -4.7 dB at 4 GHz at tt and at most -2.9 dB anywhere from 3.1 to 5 GHz at the four corners, and a flat 0.73 nV/rtHz on vdd in the band (ss_cold, the least of the four) raises F_p by 0.1 dB. The datasheet gives the curves and the design notes name the paths (section Supply).

The settling figure is 0 because, with core_en rising with the supply as the startup bench drives it, the reference is within 1 % of its final current before the ramp ends. mode_ctrl holds core_en low through reset, and raising core_en after the ramp disturbs the reference again, so its current and the bias that it delivers settle later. Every bench drives the enables through 1 kohm, and the stability figure holds for the drive of att_en that the datasheet gives (section Integration). The gain and noise curves at tt are in `doc/plots/curves_tt.png`, drawn by `doc/plots/curves.py` (`make plots`) from the extracted core.

![Gain and spot noise figure at tt](doc/plots/curves_tt.png)

The short benches, the wake-up bench among them, were also run at the crossings of process, supply, temperature and passives (`make crossings`, outside CI). Every row and margin is met there (wake-up at most 2.5 ns), and the table is in `doc/crossings.rst`.

Six planted faults, each a patch in tests/faults/ that signoff applies to a copy of the project, must each turn a passing row into a failing one in signoff's fault run. They are checked in the core's configuration and in the amplifier's:

| Fault | Slip | Row that catches it |
|---|---|---|
| mirror_fingers | the core's mirror drawn with four fingers instead of six | LVS of signoff/lna_core.toml |
| startup_kick | the start-up kick device of beta_ref left out | startup (20 us at ss_cold) |
| la_unit | La typed on its instance as 3p in place of the parameter la, which the noise model reads | model_fp |
| attach_count | the controller's attach count one cycle long | logic_bench |
| duty_without_lna | duty left high for a cycle after core_en falls, because its term loses lna_en | logic_bench |
| slot_park | the slot wired to the core's enable pin, so the park switches pull the bias down between slots | wake_ns (20 ns at every corner) |

Any row not met or part not built is listed in `signoff/pending`, which CI prints. Every row of the three configurations is met. The list holds an own target outside CI, the rise of F_p and the fall of gain with wiring resistance against goals of 0.1 and 0.2 dB (`doc/rc.rst`), and a 'tool:' row for the supply bench, which signoff does not run because no row uses it.

## Run times

A clean-clone `.ci/run` of this revision with an empty HOME took 34 min 21 s on 8 cores, and every configuration ended SIGNOFF PASS. In it the amplifier's configuration took 1845 s of benches and 124 s for its five planted faults, and the longest test-mode run (ss_hot) about 8 minutes. The circuits before the cascode's second substrate tie took 29 min 29 s (1586 s of benches, 124 s of faults) and 27 min 39 s in two clean-clone runs on an earlier machine, and each long bench's longest run here took 1.1 to 1.5 times its time in the table below (both read from the run folders' file times); the whole run is over the 30-minute aim on this machine and was within a few minutes of it on that one; the drawn core's configuration (DRC, LVS and its planted fault included) and the schematic configuration take seconds. `.ci/run` adds the build, the unit tests and the supply bench. The duty-cycled mode's logic row and switches added about 50 devices to the extracted core and the reference, which nearly doubled the time of every long transient against the 10 min 32 s of the last revision. The longest run of each bench, from a clean-clone run of the commit before (24 min 4 s, the same circuits), was:

| Bench | Runs | Longest run |
|---|---|---|
| testmode | 24 (4 corners and 20 seeds at tt) | 328 s |
| testmode_antenna | 4 | 319 s |
| compression | 4 | 82 s |
| flow (with the gate-level reset test) | 1 | 79 s |
| pulse | 4 | 45 s |
| duty_function | 4 | 37 s (ss_cold) |
| wake | 4 | 33 s (ss_cold) |
| model | 4 | 22 s |
| supply (signoff sim) | 4 | about 4 s |
| duty_power, noise, ac (with La 5 % off, and 20 seeds at ss_cold and ss_hot), startup, stability, power, logic, core_gain, headroom (with 20 seeds at three crossings) | 1 to 60 each | a few seconds |

The test-mode runs take most of the time, because the tone levels run with the trapezoidal rule at a fine step. Each run steps the tone through its four levels in one transient at 3 ps, in place of five transients at 2 ps, which moved no error figure by more than 0.0033 dB. Timed with `signoff sim` on this machine, two runs in parallel on the extracted core before the re-bias, a run took:

| Bench | Runs timed | Before | After | Largest change of error_db and signed_error_db |
|---|---|---|---|---|
| testmode | 4 corners, then the nominal and 4 seeds at tt | 195 to 202 s | 119 to 149 s | 0.0016 dB (ss_cold) |
| testmode_antenna | 4 corners | 196 to 200 s | 128 to 141 s | 0.0033 dB (ff_cold) |

The benches simulate the drawn core with Magic's parallel fingers merged into one device each (`make merged`). With a device per finger, one test-mode run had not ended after 19 minutes and the pulse bench took 175 s at ss_cold. The merged netlist gives exactly the figures of the per-finger one, and `signoff/lna_core.toml` holds it to the schematic and to Magic's capacitance.

## Using it

```
make            # typical-corner table, one bench after another
make build      # top-level netlist from the schematic, venv, controller for d_cosim, drawn core (GDS), its merged extraction
make test       # unit tests, then signoff run on every configuration in signoff/ (what CI runs)
make crossings  # short benches at the crossings, outside CI; writes doc/crossings.rst
make rc         # noise and ac on the core extracted with wiring resistance, outside CI; writes doc/rc.rst
make supply     # supply bench at the four corners with signoff sim (part of make test)
make duty-sweep # average power against the slot's duty cycle at tt, for the datasheet
make tester-constants  # the tester's constants from the design at tt, outside CI; writes witness_pulse/tester_constants.txt
make plots      # curves at tt and the picture of the drawn core
make datasheet  # doc/datasheet.rst and its curves, from the runs that make test leaves in build/signoff
```

`make test` needs the `signoff` command, which the project relies on for its sign-off. It runs every bench at the corners of each configuration and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. The three configurations are:

| Configuration | Kind | What it holds |
|---|---|---|
| signoff/witness-pulse.toml | models | every row of the specification on the whole amplifier, with the extracted core |
| signoff/lna_core.toml | analog | DRC, LVS and extraction of the drawn core, its gate-to-output gain, and the planted layout fault |
| signoff/witness-pulse-schematic.toml | models | saturation margins of M1 and M2 (also over 20 seeds at the crossings of 85 C and bcs passives: ff at 1.08 V, ss at 1.08 V and ff at 1.32 V), the reference's PMOS mirrors and the sink headroom, read by device probes on the schematic |

The machine also needs ngspice 45 with the kit's OSDI models, Icarus Verilog with the libvvp that ngspice's d_cosim loads, xschem 3.4 for the top level's netlist, KLayout and its Python module (in `$PYTHON_EXE`), Magic and netgen for signoff's extraction and LVS, OpenROAD, Yosys with read_slang and the OpenROAD flow scripts (under `$FLOW_HOME`, by default /opt/orfs/flow) for the controller's flow, and Python 3.11 or newer. `.ci/run` checks for them and installs the Python packages (numpy, scipy, scikit-rf, matplotlib, pytest) into `build/venv`.

## Test mode

In test mode rf_in must be left unterminated, as at wafer sort before the antenna is attached. The attenuator stands in for the antenna with an open-circuit ratio A of 0.40 and a Thevenin resistance of 50 ohm at tt, and the tone's level V1 is 30 mV. A is above the 2 over the gain that would give both detectors the same amplitude, so that det_out steps at least 5 mV at V1 at ss_hot, where heat flattens the detector law (6.2 mV there, 11.8 mV at tt, row det_out_step). The tester procedure, with its waits and conditions, is in the datasheet, and `witness_pulse/tester.py` runs it on each sample of the test-mode bench.

The tester's constants (A, the resistance at tt, the slope and the mode offset) live in `witness_pulse/tester_constants.txt`, which `make tester-constants` writes from the small-signal decks of the test-error model run on the design at tt (`sweeps/tester-constants.toml`), naming itself on the file's first line. The tester, the test-error model and the datasheet read that file. The command is run after every design change, outside CI, and the row test_error_tt (at most 0.05 dB at tt) fails when the constants go stale. With the constants of this revision the estimate reads 0.002 dB off at tt and at most 0.136 dB off at the corners.

A 50 ohm antenna on rf_in shares the attenuator's output with the core's input. In the bench testmode_antenna it made the estimate read 3.98 dB low at tt and up to 4.41 dB low at ss_hot, so the procedure holds only with rf_in open. That figure is a stretch row, printed and gating nothing.

The model bench predicts the signed test-mode error (estimate less AC gain) as the sum of its terms: detector mismatch over the detector law, the attenuator's ratio against the constant A, the residual of the resistance correction, the change of the mode offset with the corner, and the loading. Each term comes from small decks of the blocks at the same corner (benches/testerror_*.sp), and the sigmas from the kit's mismatch coefficients, stepped device by device. At tt it predicts +0.004 dB with a sigma of 0.031 dB, against -0.002 dB on the nominal sample and a sigma of 0.026 dB over the 20 seeds. The goal test_sigma_ratio holds the ratio of the two sigmas between 0.76 and 1.46, the 95 % range of a 20-sample sigma, and it is 1.20 in this run. The model's mean lies within 0.01 dB of the transistor run at every corner.

## Duty-cycled mode

An IR-UWB receiver listens only in its pulse slots. With duty high from mode_ctrl, the slot pin gates the core and follower currents through static gates, with no clock in the path, and with duty low the slot does nothing. M1 stops at its cascode's gate, the follower at a 200 um PMOS header in its drain, and the reference's core and follower legs at their drains, while the legs' gates are cut from the reference's vgp and keep their charge. M1's gate (on the DC block), the replica's gate and the sink's gate float on their capacitors between slots, and the follower's gate is clamped to vdd, its DC value, until about 1 ns after the slot opens. Between slots the amplifier draws 61 uW at tt, which is the reference. mode_ctrl raises duty only after core_en has been high for 64 cycles, so the bias settles under continuous current first.

On the extracted core the 4 GHz amplitude is back within 1 dB 1.25 to 3.0 ns after the slot's 50 % point at the four corners (row wake_ns, at most 5 ns, and at most 2.5 ns at the crossings), the average power at 10 % duty is 1.13 mW at tt (row duty_power, at most 1.3 mW), and the whole circuit with its controller gives 14.29 dB of pulse gain in the slots at ss_cold (row duty_function, at least 12 dB), with each slot opening 5 ns before its burst. In continuous operation the switches cost 0.13 dB of gain and 0.006 dB of F_p at tt, and 0.18 and 0.021 dB at ss_hot, against the drawing before them. The datasheet gives the pins, the slot timing, the wake-up at every corner and the average power against duty cycle (`make duty-sweep`), and the design notes give the design and its failures.

## Mode controller

`rtl/mode_ctrl.sv` is checked by two Icarus testbenches in benches/logic/, run by the command bench logic. The first drives normal mode, requests from lna_en low and high, requests dropped around every state boundary, new requests during release, reset in mid-sequence, changes 0.1 ns either side of the clock edge and 800 seeded random steps, and compares every output every cycle with a reference model that counts cycles instead of naming states. Near a clock edge it accepts either synchroniser outcome. The second starts every register unknown and counts outputs that are not 0 or 1 after reset.

The duty-cycled mode adds duty_req and duty. duty rises once lna_en and duty_req are high and core_en has been high for 64 cycles, falls when either request falls, and falls a cycle before det_en rises when a test is requested. The logic bench checks the mode's entries, exits and priorities against its reference model and with checks of its own, and a planted fault (duty_without_lna) must make it fail.

The command bench flow puts the controller through the kit's stock OpenROAD flow (`flow/run.sh`) at 50 MHz with the slow and fast Liberty corners and a 5 % derate, then times the routed block with OpenSTA at each corner alone. Its violations add the router's DRC count, the antenna check, the kit's KLayout DRC of the GDS and the slew, capacitance and fanout checks. The KLayout DRC runs without the density rules, which hold on the whole die after fill; with them it reports 15 density findings on this 110 by 110 um block. The flow's `make lvs` is not used, because it fails as installed. The flow bench then runs the reset testbench again on the routed netlist with the kit's standard-cell Verilog models in Icarus (row logic_reset_gates). Icarus cannot model 68 edge-sensitive timing paths of the models ("ifnone with an edge-sensitive path"), which a run without delays does not use. Any other "sorry" or error line fails the bench.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block with its xschem symbol, and the top level's schematic |
| layout/ | the KLayout script of the drawn core and the finger merge of its extraction |
| rtl/ | mode_ctrl.sv |
| benches/ | ngspice decks, one per row, the d_cosim shell of the controller, and the controller's Icarus testbenches (benches/logic/) |
| flow/ | the controller's OpenROAD flow settings, constraints and script |
| witness_pulse/ | Python: F_p, compression point, stability factor, tester procedure, noise and test-error model |
| tests/ | unit tests, with project-written inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | configurations, the locked limits and the pending list |
| sweeps/ | the configurations of the crossings and of the extraction with wiring resistance, and the generator of the crossings' table |
| doc/ | datasheet and its generator, plan review, design notes, crossings table, wiring-resistance table and its generator, plots |
