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

All figures come from the schematic, in the whole sign-off run of commit 6406744 made by
`.ci/run` in a clean clone (`doc/bench_times.rst` records its run times, and
`doc/datasheet.rst` has more figures). Nothing is drawn or extracted yet, and the real-number
model is not built.

| Row | Figure (bench) | tt | slow_cold | fast_hot | Limit | Status |
|---|---|---|---|---|---|---|
| bin_sndr_typical, bin_sndr | Bin SNDR, 8 points (frame8) | 38.8 dB | 35.7 dB | 35.8 dB | ≥ 25 dB | met |
| bin_sndr_16 | Bin SNDR, 16 points (frame16) | 35.0 dB | | | ≥ 24 dB, stretch | met |
| offset_trimmed | Offset after trim, worst of 8 (offset) | 0.20 mV | 2.24 mV | 0.82 mV | ≤ 1.0 mV | missed at slow_cold, pending |
| offset_untrimmed | Offset before trim, worst of 8, read at 27 C and 1.2 V at the corner's process (offset) | 4.38 mV | 4.65 mV | 3.96 mV | reported | |
| ota_phase_margin | OTA phase margin (stability) | 86.4° | 85.8° | 86.9° | ≥ 55° | met |
| cm_phase_margin | Common-mode loops (stability) | 72.5° | 78.5° | 67.5° | ≥ 55° | met |
| reset_residual | Residual 40 ns after reset (reset, after the sign-off run, from ≥ 0.32 V) | 0.0003 % | 0.0048 % | 0.00003 % | ≤ 0.5 % | met |
| bias_startup | Start-up after the ramp (startup) | 0 µs | 0 µs | 0 µs | ≤ 2 µs | met |
| power_8 | Power, 8 points (power) | 0.62 mW | | | ≤ 2.2 mW | met |
| power_16, power_ratio | Power, 16 points, ratio (power) | 0.36 mW, 0.58 | | | ≤ 1.32 mW, ≤ 0.60 | met |
| model_agreement | Model against transistors | | | | ≤ 0.5 dB | not built, pending |
| sequencer_bench, sequencer_reset, flow_* | Sequencer bench, reset test, flow | | | | | not built, pending |

`signoff run signoff/lufdex.toml` ends in SIGNOFF OPEN: every failure is listed in
`signoff/pending` with its reason.

### Drawn multiplier cell

`lufdex_mult_cell`, the Gilbert cell with its trim DAC, is drawn by
`layout/lufdex_mult_cell.tcl` from the kit's device generators (`doc/lufdex_mult_layout.png`)
and has a configuration of its own, `signoff/lufdex_mult.toml`. Its row holds the charge that
the differential output current still lacks 7 ns after a full-scale coefficient step, when the
integration window opens, against 1 % of a 50 ns piece. The figures come from the extracted
layout, in `signoff run signoff/lufdex_mult.toml` on the circuit of commit d38a0f6, which ended
in SIGNOFF PASS.

| Check or row | Figure (bench) | tt | slow_cold | fast_hot | Limit | Status |
|---|---|---|---|---|---|---|
| drc | Errors in the kit's KLayout deck | 0 | | | 0 | met |
| lvs | Magic extraction against the schematic | match | | | | met |
| mult_late_charge | Charge missing after the window opens, share of a piece (mult_settle) | 0.13 % | 0.21 % | 0.069 % | ≤ 1 % | met |
| | Settling to 1 % of full scale after the step (mult_settle), recorded | 9.6 ns | 10.8 ns | 8.2 ns | | |
| faults | XQ4's drain strapped to qb (`tests/faults/quad_drain_swapped.patch`) | caught by lvs | | | | met |

The cell takes 40,331 µm² (123.7 µm by 326.0 µm). The channel configuration,
`signoff/lufdex.toml`, still simulates the cell's schematic, which no longer carries wire
estimates.

## Use

The project needs the `signoff` command, ngspice with its XSPICE code models and the Icarus
shim, Icarus Verilog, Yosys, Magic, the klayout Python module and the IHP SG13G2 kit under
`PDK_ROOT`. `signoff` is the
project's sign-off: only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN`
means that every failure is on the list in `signoff/pending`.

Run the main job, the 8-point frame at the typical corner (about 10 minutes):

    make frame8

Run the tests, the Python tests and then the whole sign-off of both configurations at every
corner:

    make check

`make all` builds the sequencer for ngspice, its gate-level netlist and the layout of the
drawn multiplier cell (`make layout`, which needs Magic and the klayout module of
`PYTHON_EXE`), `make cases` writes the test frames into `tests/cases/` again and
`make layout-png` draws the picture of the layout from the built GDS. Runs too long for CI write their
tables into `doc/`: `make crossings` (the short benches at crossed corners), `make yield8`
(the 8-point frame over 8 mismatch samples at slow_cold), `make frame16-corners` and
`make offset16-sweep` (the 16-point offset over 8 samples at every corner). `.ci/run` installs what the project uses and runs
`make check` in a clean tree.

## Files

| Path | Contents |
|---|---|
| `spice/` | the blocks, one subcircuit a file, and `lufdex_core`, which wires them |
| `rtl/lufdex_seq.sv` | the sequencer |
| `benches/` | ngspice decks of the block and channel benches |
| `lufdex/` | frame generator, reference integration, SNDR, trim and the channel benches |
| `tests/` | tests of the measurement code, and the generated test frames in `tests/cases/` |
| `layout/lufdex_mult_cell.tcl` | the Magic script that draws the multiplier cell, the layout's only source |
| `tools/gates_to_spice.py` | writes the sequencer's Yosys netlist as kit cells at transistor level |
| `tools/extblock.py`, `tools/layout_png.py` | add EXTBlock over the rppd bodies of the built GDS, draw its picture |
| `tools/corner_runs.py` | runs the benches at crossed corners (`make crossings`) and without the start-up injector (`make no-injector`) |
| `tools/sweeps.toml`, `tools/sweep_table.py` | the configuration of the recorded sweeps and the writer of their tables in `doc/` |
| `spice/lufdex_mult_cell.wires` | wire loads of the drawn cell, which the channel runs add to its schematic |
| `tests/faults/` | planted faults, one patch each |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and bench run times |
