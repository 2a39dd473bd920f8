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

RESULTS_TABLE

## Use

The project needs the `signoff` command, ngspice with its XSPICE code models and the Icarus
shim, Icarus Verilog, Yosys and the IHP SG13G2 kit under `PDK_ROOT`. `signoff` is the
project's sign-off: only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN`
means that every failure is on the list in `signoff/pending`.

Run the main job, the 8-point frame at the typical corner (about 15 minutes):

    make frame8

Run the tests, the Python tests and then the whole sign-off at every corner:

    make check

`make all` builds the sequencer for ngspice and its gate-level netlist, `make cases` writes
the test frames into `tests/cases/` again. `.ci/run` installs what the project uses and runs
`make check` in a clean tree.

## Files

| Path | Contents |
|---|---|
| `spice/` | the blocks, one subcircuit a file, and `lufdex_core`, which wires them |
| `rtl/lufdex_seq.sv` | the sequencer |
| `benches/` | ngspice decks of the block and channel benches |
| `lufdex/` | frame generator, reference integration, SNDR, trim and the channel benches |
| `tests/` | tests of the measurement code, and the generated test frames in `tests/cases/` |
| `tools/gates_to_spice.py` | writes the sequencer's Yosys netlist as kit cells at transistor level |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and bench run times |
