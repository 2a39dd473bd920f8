# Lufdex

Lufdex is one bin channel of a real-time recursive analogue DFT for the OFDM baseband of a
multi-standard receiver, on IHP SG13G2. Two folded Gilbert cells multiply the differential
baseband by piecewise-constant cosine and sine coefficients from a resistor string, and two
fully differential Miller integrators sum the products over the useful part of each symbol.
Nothing is sampled ahead of the integrators. A SystemVerilog sequencer steps the coefficient
phase, reads the bin in the first prefix piece and resets the integrators in the rest of the
prefix. One pin selects 8 points at a 20 MHz piece clock or 16 points at 10 MHz, where every
bias current halves.

```
             len16 ─────────────────────────────────────────┐
 clk, rst_n, bin[3:0] ─► lufdex_seq ─ sel, neg, chop ─► lufdex_coeff ─ cos ─► lufdex_mult I ─► lufdex_integ I ─► outip, outin
                            │                              └──────── -sin ─► lufdex_mult Q ─► lufdex_integ Q ─► outqp, outqn
                            └─ valid, rst_int ───────────────────────────────────────────────┘
 inp, inn ──────────────────────────────────────────────────► both multipliers
 lufdex_bias ─► every block (halved when len16 = 1); supply-ratio common-mode references
 trim_i[4:0], trim_q[4:0] ─► trim DAC of each multiplier
```

## Results

All figures come from the whole sign-off run of commit 2bf5409 made by `.ci/run` in a clean
clone with an empty HOME (the bench times in `doc/` record its run times, and the datasheet there
has more figures). The channel rows simulate the drawn multiplier cell from its extracted
layout and the other blocks as schematics with estimated wire loads; the drawn cell's own row
comes from Magic's extraction of the cell. The model rows compare the real-number model, with
its parameters from block runs at the corner, with the transistor channel, and the dynamic
range is the model's alone, with its noise estimated from .noise. The transistor channel's bin
SNDR figures are of nominal devices without mismatch, from transients in which no device makes
noise; the trim cancels offset and not the gain mismatch between the I and Q paths, and the
SNDR over mismatch (`make yield8`) has not run on this circuit.

| Row | Figure (bench) | tt | slow_cold | fast_hot | Limit | Status |
|---|---|---|---|---|---|---|
| bin_sndr_typical, bin_sndr | Bin SNDR, 8 points (frame8) | 43.7 dB | 38.5 dB | 41.9 dB | ≥ 25 dB | met |
| bin_sndr_16 | Bin SNDR, 16 points (frame16) | 37.0 dB |  |  | ≥ 24 dB, stretch | met |
| offset_trimmed | Offset after trim, worst of 8 (offset) | 0.40 mV | 0.47 mV | 0.62 mV | ≤ 1.0 mV | met |
| offset_trimmed_bin2 | Offset at bin 2 with the bin-1 code, worst of 8 (offset) | 0.36 mV | 0.45 mV | 0.64 mV | ≤ 1.0 mV | met |
| offset_ready | Symbol 0 against symbol 2, shorted, worst of 8 (offset) | 0.018 mV | 0.027 mV | 0.010 mV | ≤ 0.1 mV | met |
| offset_untrimmed | Offset before trim, worst of 8, read at 27 C and 1.2 V at the corner's process and referred to the input through the corner's gain (offset) | 4.82 mV | 5.07 mV | 4.71 mV | reported |  |
| offset16_trimmed | Offset after trim, 16 points, worst of 2 (offset16) | 0.21 mV | 0.35 mV | 0.21 mV | ≤ 1.0 mV | met |
| ota_phase_margin | OTA phase margin (stability) | 86.0° | 85.2° | 86.7° | ≥ 55° | met |
| cm_phase_margin | Common-mode loops (stability) | 68.8° | 74.1° | 64.1° | ≥ 55° | met |
| level_loop_phase_margin | Coefficient generator's level loop (stability) | 74.0° | 70.2° | 80.8° | ≥ 55° | met |
| headroom_*_v | Smallest V_DS − V_DSAT over OTA, coefficient, multiplier and bias paths (stability) | 0.072 V | 0.074 V | 0.067 V | ≥ 0.05 V | met |
| reset_residual | Residual 40 ns after reset (reset) | 0.00056 % | 0.00717 % | 0.00003 % | ≤ 0.5 % | met |
| bias_startup | Start-up after the ramp, worse length (startup) | 0.11 µs | 0.19 µs | 0.035 µs | ≤ 2 µs | met |
| startup_dead_state | Start-up from the dead state, worse length (startup) | 0.39 µs | 0.49 µs | 0.28 µs | ≤ 2 µs | met |
| power_8 | Power, 8 points (power) | 0.652 mW |  |  | ≤ 2.2 mW | met |
| power_16 | Power, 16 points (power) | 0.368 mW |  |  | ≤ 1.32 mW | met |
| power_ratio | Power ratio, 16 over 8 points (power) | 0.565 |  |  | ≤ 0.60 | met |
| mult_late_charge | Drawn multiplier: charge missing when the window opens (mult_settle, extracted) | 0.131 % | 0.165 % | 0.096 % | ≤ 1 % | met |
| model_agreement | RMS bin magnitude, model against transistors, first 4 symbols of the 8-point frame (model) | 0.12 dB |  |  | ≤ 0.5 dB | met |
| dynamic_range_model | Width of the model's SNDR curve at 3 dB, up to the rated 0.3 V input, noise estimated from .noise (model) | 42.7 dB |  |  | ≥ 34 dB, stretch | met |
| sequencer_bench | Failures of the self-checking bench around the model (logic) | 0 |  |  | 0 | met |
| sequencer_reset | Outputs unknown after reset, both lengths (logic) | 0 |  |  | 0 | met |
| flow_route | Route violations of lufdex_seq in the stock OpenROAD flow (flow) | 0 |  |  | 0 | met |
| flow_setup, flow_hold | Worst setup and hold slack over the flow's slow and fast corners, 5 % derate (flow) | 13.93 ns, 0.090 ns |  |  | ≥ 0 | met |

`signoff run signoff/lufdex.toml` ends in SIGNOFF PASS: every row is met and its three planted
faults (the start-up injector on the wrong node, the Q phase a quarter turn back and the I
multiplier on the Q coefficient lines) are caught. `signoff run signoff/lufdex_mult.toml`, the
drawn multiplier cell (`layout/lufdex_mult_cell.tcl`, picture in `doc/lufdex_mult_layout.png`),
ends in SIGNOFF PASS: zero DRC errors, an LVS match, its row met at every corner and its planted
layout fault (XQ4's drain strapped to qb) caught by LVS. Work that has no row in the
configuration yet stays open in `signoff/pending` with its reason: the crossed corners, the
recorded sweeps, the CI time (21 minutes and 117 core-minutes on 8 cores in the clean-clone run
of commit 6bbc632, but 243 and 330 core-minutes on the slower machines of two earlier runs of
the same circuit and benches, against the 200 of the budget) and the trim DAC's linearity.

## Use

The project needs the `signoff` command, ngspice with its XSPICE code models and the Icarus
shim, Icarus Verilog, Yosys, Magic, the klayout Python module, the OpenROAD flow under
`FLOW_HOME` and the IHP SG13G2 kit under `PDK_ROOT`. `signoff` is the
project's sign-off: only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN`
means that every failure is on the list in `signoff/pending`.

Run the main job, the 8-point frame at the typical corner (about 22 minutes of one core):

    make frame8

Run the tests, the Python tests and then the whole sign-off of both configurations at every
corner:

    make check

Run the model bench at the typical corner (about 14 core-minutes, 13 minutes on the clock with two
cores) and draw `doc/model_sndr_level.png` from its folder:

    make model
    make model-plot MODEL_LABEL="model bench at tt, commit ..."

`make logic` runs the sequencer's self-checking bench and reset test in Icarus, and
`make flow` takes the sequencer through the kit's stock OpenROAD flow (`$FLOW_HOME`) at its
slow and fast corners, in about 2.4 core-minutes. `make plots RUN=... LABEL=...` draws the
datasheet's plots from a whole sign-off run's folder.

`make all` builds the sequencer for ngspice, its gate-level netlist and the layout of the
drawn multiplier cell (`make layout`, which needs Magic and the klayout module of
`PYTHON_EXE`), `make cases` writes the test frames into `tests/cases/` again and
`make layout-png` draws the picture of the layout from the built GDS. Runs too long for CI write their
tables into `doc/`: `make crossings` (the short benches at crossed corners), `make yield8`
(the 8-point frame over 8 mismatch samples at slow_cold), `make frame16-corners`,
`make offset16-sweep` (the 16-point offset over 8 samples at every corner) and
`make frame8-fullscale` (the 8-point frame scaled to the rated 0.3 V peak at every corner). `make blocks` runs
the block benches (`tools/blocks.toml`) at the locked corners, and `make step-check` runs the
channel benches at the step controls that were tried for them and writes
`doc/step_control_table.rst`. `.ci/run` installs what the project uses and runs `make check`
in a clean tree.

## Files

| Path | Contents |
|---|---|
| `spice/` | the blocks, one subcircuit a file, and `lufdex_core`, which wires them |
| `rtl/lufdex_seq.sv` | the sequencer |
| `flow/`, `lufdex/flow.py` | the sequencer's OpenROAD flow settings, constraints and the script that runs it and reads its reports (bench `flow`) |
| `tests/logic/`, `lufdex/logic.py` | the sequencer's self-checking bench around the model and its reset test (bench `logic`) |
| `model/` | the channel's real-number model (`lufdex_model.sv`) and the bench that plays a recorded input into it |
| `benches/` | ngspice decks of the block and channel benches |
| `lufdex/` | frame generator, reference integration, SNDR, trim, the channel benches, the model bench and its block runs (`lufdex/model.py`, `lufdex/model_decks.py`), the datasheet's plots (`lufdex/plots.py`, `lufdex/model_plot.py`) and the block benches' log check (`lufdex/runlog.py`) |
| `tests/` | tests of the measurement code, and the generated test frames in `tests/cases/` |
| `layout/lufdex_mult_cell.tcl` | the Magic script that draws the multiplier cell, the layout's only source |
| `tools/gates_to_spice.py` | writes the sequencer's Yosys netlist as kit cells at transistor level |
| `tools/extblock.py`, `tools/layout_png.py` | add EXTBlock over the rppd bodies of the built GDS, draw its picture |
| `tools/corner_runs.py` | runs the benches at crossed corners (`make crossings`) and without the start-up injector (`make no-injector`) |
| `tools/sweeps.toml`, `tools/sweep_table.py` | the configuration of the recorded sweeps and the writer of their tables in `doc/` |
| `tools/blocks.toml` | the block benches, outside the sign-off (`make blocks`) |
| `tools/fullscale.toml`, `tools/fullscale_table.py` | the 8-point frame at the rated input peak and the writer of its table (`make frame8-fullscale`) |
| `tools/steps.toml`, `tools/step_check.py`, `tools/step_table.py` | the channel benches at other step controls and tolerances, and the writer of their comparison (`make step-check`) |
| `tools/merge_fingers.py` | merges the fingers of the drawn cell's extraction into the schematic's devices for the channel runs |
| `tests/faults/` | planted faults, one patch each |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and bench run times |
