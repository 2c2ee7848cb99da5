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
 mode_ctrl (clk, rst_n, lna_en, test_req) ── core_en, det_en, att_en, test_ready
```

La (3.0 nH) and Lpk (2 nH) are lumped coil models with a Q of 10 at 4 GHz, outside the core, because the kit has no inductor model. La and the total gate capacitance Cb were chosen by minimising F_p in the noise model (`witness_pulse/match.py`), which counts drain noise, induced gate noise and its correlation, coil loss and the switched-off attenuator on rf_in. The model bench prints how far the design sits from that minimum at every corner.

The core (M1, M2, RL, the bias mirror, Cm, Cc, the follower and its sink) is drawn by `layout/lna_core.py` with the kit's PCells and checked in its own configuration, `signoff/lna_core.toml`, for DRC, LVS and its gate-to-output gain. M1 is 100 fingers of 1.6 um with the mirror device as one more finger between dummies, and the sink diode sits likewise in the sink's array. Every bench of the amplifier simulates the extracted core. The other blocks are still schematics with estimated wire loads for the routing between blocks.

![Drawn core, 99 by 57 um](doc/plots/lna_core_layout.png)

## Results

The figures come from `signoff run` on this revision, in a fresh clone with `.ci/run`. Rows marked extracted simulate Magic's extraction of the drawn core (wiring capacitance, no resistance) with its parallel fingers merged, together with the schematics of the other blocks. `signoff sim signoff/witness-pulse.toml BENCH --corner tt` reproduces each one.

| Figure | Bench | Netlist | tt | Worst corner | Limit |
|---|---|---|---|---|---|
| F_p, 3.1 to 5 GHz | noise | extracted | 2.04 dB | 2.77 dB (ss_hot) | at most 5.0 dB (stretch 4.0) |
| Gain at 4 GHz into 150 fF | ac | extracted | 16.92 dB | 15.41 dB (ss_hot) | at least 12 dB |
| Flatness, 3.1 to 5 GHz | ac | extracted | 1.48 dB | 1.74 dB (ff_cold) | at most 3 dB |
| Input P1dB at 4 GHz | compression | extracted | -17.6 dBm | -18.6 dBm (ss_cold) | at least -25 dBm |
| Test-mode gain error | testmode | extracted | 0.01 dB | 0.09 dB (ff_cold) | at most 1.5 dB |
| Test-mode error, 20 mismatch seeds | testmode | extracted | 0.06 dB worst | | at most 1.5 dB |
| Reference settling after a 10 us ramp | startup | extracted | 0 us | 0 us | at most 2 us |
| Supply power, test circuit off | power | extracted | 9.72 mW | | at most 12 mW |
| Whole circuit with controller, pulse gain at 4 GHz | pulse | extracted | 16.92 dB | 15.38 dB (ss_hot) | at least 12 dB |
| Edwards-Sinsky mu, 10 MHz to 30 GHz | stability | extracted | 1.18 | 1.15 (ss_cold) | at least 1 |
| Model F_p against transistor F_p | model | extracted | 0.32 dB | 0.37 dB (ss_hot) | at most 0.5 dB |
| Detectors unsettled at test_ready | pulse | extracted | 0.5 uV | 0.5 uV (ff_cold) | at most 50 uV |
| Core gain, gate to output at 4 GHz | core_gain (lna_core) | extracted | 9.36 dB | 7.64 dB (ss_hot) | at least 4.2 dB |
| Smaller cascode saturation margin | headroom (witness-pulse-schematic) | schematic | 115 mV | 91 mV (ss_hot) | at least 50 mV |
| Follower sink headroom | headroom (witness-pulse-schematic) | schematic | 0.35 V | 0.21 V (ss_hot) | at least 0.15 V |

signoff's own table (spec/values.csv) calls every figure of a configuration of kind models "schematic". Its note "beta_ref, attenuator, env_detector: simulated from the SPICE netlist, with no layout extracted" names the blocks that stayed schematics, and the run folders hold the extracted lna_core in each bench's cells.spice. The saturation margins are read by device probes, which the extracted netlist does not keep, so they come from the schematic, whose DC point the capacitance-only extraction leaves in place. The model bench puts the drawn match 0.02 to 0.03 dB above the F_p minimum at every corner, so La and Cm were not moved after extraction.

The core is drawn with 299 fF of wiring capacitance in all (45 fF on g). Against the schematic with its former wire-load estimates, extraction cost about 1 dB of gain at 4 GHz and moved the input resonance down, which flattened the band. M1's distributed gate resistance is not extracted. It is about 0.8 ohm and costs about 0.04 dB of F_p (design notes).

The settling figure is 0 because the reference is within 1 % of its final current before the supply ramp ends. The gain and noise curves at tt are in `doc/plots/curves_tt.png`, drawn by `doc/plots/curves.py` (`make plots`) from the extracted core.

![Gain and spot noise figure at tt](doc/plots/curves_tt.png)

The short benches were also run at the crossings of process, supply, temperature and passives (`make crossings`, outside CI). Every row and margin is met there, and the table is in `doc/crossings.rst`.

What is not built yet, and every row not met, is listed in `signoff/pending`, which CI prints.

## Run times

The last `.ci/run` on a fresh clone took 7 min 26 s on 8 cores, with the unit tests, the drawn core's configuration (12 s, DRC, LVS and the planted fault included) and the schematic configuration (1 s) before the amplifier's (7 min). Each run of a bench at one corner took:

| Bench | Runs | Longest run |
|---|---|---|
| testmode | 24 (4 corners and 20 seeds at tt) | 134 s |
| compression | 4 | 33 s |
| pulse | 4 | 17 s |
| startup | 4 | 3 s |
| noise, ac, stability, power, model, core_gain, headroom | 4 each (power 1) | 1 s |

The benches simulate the drawn core with Magic's parallel fingers merged into one device each (`make merged`). With a device per finger, one test-mode run had not ended after 19 minutes and the pulse bench took 175 s at ss_cold. The merged netlist gives exactly the figures of the per-finger one, and `signoff/lna_core.toml` holds it to the schematic and to Magic's capacitance.

## Using it

```
make            # typical-corner table, one bench after another
make build      # venv, controller for d_cosim, drawn core (GDS), its merged extraction
make test       # unit tests, then signoff run on every configuration in signoff/ (what CI runs)
make crossings  # short benches at the crossings, outside CI; writes doc/crossings.rst
make plots      # curves at tt and the picture of the drawn core
```

`make test` needs the `signoff` command, which the project relies on for its sign-off. It runs every bench at the corners of each configuration and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. The three configurations are:

| Configuration | Kind | What it holds |
|---|---|---|
| signoff/witness-pulse.toml | models | every row of the specification on the whole amplifier, with the extracted core |
| signoff/lna_core.toml | analog | DRC, LVS and extraction of the drawn core, its gate-to-output gain, and the planted layout fault |
| signoff/witness-pulse-schematic.toml | models | saturation margins of M1 and M2 and the sink headroom, read by device probes on the schematic |

The machine also needs ngspice 45 with the kit's OSDI models, Icarus Verilog with the libvvp that ngspice's d_cosim loads, KLayout's Python module (in `$PYTHON_EXE`), Magic and netgen for signoff's extraction and LVS, and Python 3.11 or newer. `.ci/run` checks for them and installs the Python packages (numpy, scipy, scikit-rf, matplotlib, pytest) into `build/venv`.

## Test mode

In test mode rf_in must be left unterminated, as at wafer sort before the antenna is attached. A 50 ohm antenna on rf_in would share the attenuator's output and make the estimate read low (about 2.6 dB by hand estimate; not simulated). The attenuator stands in for the antenna with an open-circuit ratio A of 0.251 and a Thevenin resistance of 49.9 ohm at tt, so both detectors see about the same amplitude for a nominal die. The procedure is in `witness_pulse/tester.py` and the test-mode bench runs it on each sample:

1. Assert test_req and wait for test_ready.
2. Force 0.1 V on test_in through the tester's 50 ohm and read the DC resistance to vss (265.5 ohm at tt). Leave test_in at 0 V DC afterwards.
3. With the tone off, read det_ref and det_out as offsets.
4. Apply a 4 GHz tone of 6, 12, 24 and 48 mV (open circuit, from 50 ohm), read det_ref at each and det_out at 24 mV, each less its offset.
5. Interpolate the det_out reading on the det_ref curve in log-log between the bracketing levels, report 20 log10(2 V_out / (A V1)), add 0.0565 dB per percent of resistance above 265.5 ohm and the mode offset of -0.345 dB.

| Constant | Value | Where it comes from |
|---|---|---|
| A | 0.2507 | DC ratio of the attenuator at tt |
| r_nominal | 265.5 ohm | DC resistance of test_in in test mode at tt |
| slope | 0.0565 dB/% | fall of the 4 GHz gain per percent of source resistance, tt |
| mode offset | -0.345 dB | small-signal test-mode estimate less the AC gain at tt, the load of the switched-off attenuator on rf_in |

The constants were taken from the schematic at tt before the core was drawn, and the tester keeps them. On the extracted core the error stays at 0.01 dB at tt and 0.09 dB at worst. The extracted gain is about 1 dB below the 18 dB the attenuator was sized for, so det_out reads 4.5 mV at V1 at tt, against 5.5 mV on det_ref.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block and the top level witness_pulse |
| layout/ | the KLayout script of the drawn core and the finger merge of its extraction |
| rtl/ | mode_ctrl.sv |
| benches/ | ngspice decks, one per row, and the d_cosim shell of the controller |
| witness_pulse/ | Python: F_p, compression point, stability factor, tester procedure, noise model |
| tests/ | unit tests, with project-written inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | configurations, the locked limits and the pending list |
| sweeps/ | the crossings' configurations and the generator of their table |
| doc/ | plan review, design notes, crossings table, plots |
