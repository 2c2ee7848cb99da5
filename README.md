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

@RESULTS@

The settling figure is 0 because the reference is within 1 % of its final current before the supply ramp ends. The gain and noise curves at tt are in `doc/plots/curves_tt.png`, drawn by `doc/plots/curves.py` (`make plots`) from the extracted core.

![Gain and spot noise figure at tt](doc/plots/curves_tt.png)

The short benches were also run at the crossings of process, supply, temperature and passives (`make crossings`, outside CI). Every row and margin is met there, and the table is in `doc/crossings.rst`.

What is not built yet, and every row not met, is listed in `signoff/pending`, which CI prints.

## Run times

@TIMES@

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

@TESTMODE@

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
