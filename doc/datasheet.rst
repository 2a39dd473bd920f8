Lufdex datasheet
================

Lufdex delivers one complex DFT bin (I and Q) of an 8- or 16-point transform of a
differential baseband signal, once per OFDM symbol, as two differential voltages. The input is
multiplied by piecewise-constant coefficients cos(2 pi k n / N) and -sin(2 pi k n / N) in two
Gilbert cells, and each product current is integrated on C_I over the N useful pieces of the
symbol. The integrators are read in the first prefix piece and reset in the rest of the
prefix.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Port
     - Dir
     - Description
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V, -20 to 85 C
   * - inp, inn
     - in
     - signal, common mode 0.65 V, at most 0.3 V differential peak
   * - clk
     - in
     - piece clock, 20 MHz at 8 points and 10 MHz at 16 points. The signal's symbol boundary
       must lag the rising edge that starts P0 by 10 ns.
   * - rst_n
     - in
     - active low. While low, both coefficients are zero and the integrators are held in
       reset. clk must run for at least 16 cycles with rst_n low after power-up, after a
       stopped clock and after every change of len16, so that the switched-capacitor CMFB
       and the trim DAC's reference have settled. The first rising clk edge after release
       starts P0 of symbol 0, whose bin is valid.
   * - len16
     - in
     - 0 for 8 points, 1 for 16 points; changed only while rst_n is low
   * - bin[3:0]
     - in
     - bin index k, static; bit 3 is ignored at 8 points
   * - trim_i[4:0], trim_q[4:0]
     - in
     - offset trim codes, static. A code is valid only for the length at which it was
       measured, and must be reloaded when len16 changes. Production trims each length.
   * - outip, outin, outqp, outqn
     - out
     - integrator outputs, common mode 0.46 vdd, 0.5 pF load each
   * - valid
     - out
     - high for P0 of every symbol that follows a complete useful period, never for symbol 0.
       The bin is sampled in the first half of P0 (the benches read it at 25 %).

Timing
------

A symbol is N/4 prefix pieces and N useful pieces. The sequencer holds both coefficients at
zero in the prefix, raises valid in P0, asserts the integrator reset from P1 until the first
useful piece, and steps the phase index m = n k mod N in the useful pieces. chop toggles on
every falling clk edge, and the coefficient sign toggles with it, so each piece spends half
its time in each chop state.

.. list-table::
   :header-rows: 1

   * - Length
     - Piece
     - Prefix
     - P0 (valid)
     - Reset
     - Useful
     - Symbol
   * - 8
     - 50 ns
     - 2 pieces
     - 50 ns
     - 50 ns
     - 400 ns
     - 500 ns
   * - 16
     - 100 ns
     - 4 pieces
     - 100 ns
     - 300 ns
     - 1.6 us
     - 2 us

Modes
-----

len16 selects the length. At 16 points the piece clock is 10 MHz, every bias current is
halved, the multiplier's degeneration and C_I are doubled, and the trim unit is halved, so a
full-scale bin keeps its size. The values below come from the block runs of the model bench
at tt in the sign-off run named under Figures (drawn cell extracted, other blocks schematic).

.. list-table::
   :header-rows: 1

   * - Quantity
     - 8 points
     - 16 points
   * - Piece clock
     - 20 MHz
     - 10 MHz
   * - G_fs, differential current per input volt at full-scale coefficient
     - 24.18 uA/V
     - 12.24 uA/V
   * - C_I per side
     - 2.008 pF
     - 4.015 pF
   * - Trim unit I_u
     - 6.55 nA
     - 3.26 nA
   * - OTA DC gain
     - 56.3 dB
     - 58.1 dB
   * - Supply power at tt
     - 0.652 mW
     - 0.368 mW

Power
-----

Supply power is averaged over one running symbol at tt, with the sequencer at gate level
(``power``, in the sign-off run named under Figures: drawn cell extracted, other blocks and the
sequencer's kit cells schematic). Each block draws through an ammeter of
its own, and the sequencer's share is what remains of the supply. The clock buffer that
drives clk is on a supply of its own and is not counted.

.. list-table::
   :header-rows: 1

   * - Block
     - 8 points
     - 16 points
   * - lufdex_bias (reference, mirrors, trim reference, common-mode dividers)
     - 0.094 mW
     - 0.062 mW
   * - lufdex_coeff (string, muxes, followers, level loop)
     - 0.097 mW
     - 0.058 mW
   * - 2 x lufdex_mult
     - 0.133 mW
     - 0.070 mW
   * - 2 x lufdex_integ
     - 0.308 mW
     - 0.169 mW
   * - lufdex_seq, gate level
     - 0.019 mW
     - 0.009 mW
   * - Total
     - 0.652 mW
     - 0.368 mW

Production trim
---------------

With the input shorted, at 27 C and 1.2 V, the channel runs the normal coefficient sequence.
The absolute bin of I and of Q is read at the valid instant with codes 8 and 23, whose DAC
currents are exactly opposite, and the code that brings each through zero is interpolated.
Each length is trimmed on its own, and its code is loaded with len16. The nominal channel
trims to codes 15 and 15 in every frame run of the sign-off run (8 points at the three
corners, 16 points at tt).

The trim unit is taken from a reference in lufdex_bias that drives a supply fraction (vdd/9)
across an rppd, not from the constant-gm bias. The offset that the trim cancels is mostly the
OTA's offset voltage across the multiplier's output resistance, which hardly moves with
temperature, so the code picked at 27 C still holds at the ends of the temperature range.
Between 27 C, 1.2 V and the extreme corners the reference moves by -8 % and +9 %, against
-19 % and +28 % for the bias current (DC runs of lufdex_bias, schematic, made before the
reference was scaled to half its current; the scaling keeps every node voltage and current
density, and was not run again at these conditions).

Figures
-------

Every figure below comes from the whole sign-off run of commit 2bf5409 made by ``.ci/run`` in a
clean clone with an empty HOME, whose run times are in Bench times. The channel rows
simulate the drawn multiplier cell from its extracted layout (signoff's extraction, with
the fingers of each device merged, ``make merged``) and the other blocks as schematics with
estimated wire loads. The drawn cell's own row comes from Magic's extracted netlist of the
cell. Mismatch rows take the worst of their fixed-seed samples. The bin SNDR rows are of
nominal devices without mismatch, from transients in which no device makes noise; the trim
cancels offset and not the gain mismatch between the I and Q paths, and the SNDR over mismatch
(``make yield8``) has not run on this circuit.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure (bench)
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - Bin SNDR, 8 points, after trim (frame8)
     - 43.7 dB
     - 38.5 dB
     - 41.9 dB
     - at least 25 dB
   * - Bin SNDR, 16 points, after trim (frame16)
     - 37.0 dB
     - 
     - 
     - at least 24 dB (stretch)
   * - Offset after trim, worst of 8 samples (offset)
     - 0.40 mV
     - 0.47 mV
     - 0.62 mV
     - at most 1.0 mV
   * - Offset at bin 2 with the bin-1 code, worst of 8 (offset)
     - 0.36 mV
     - 0.45 mV
     - 0.64 mV
     - at most 1.0 mV
   * - Shorted symbol 0 against symbol 2, worst of 8 (offset)
     - 0.018 mV
     - 0.027 mV
     - 0.010 mV
     - at most 0.1 mV
   * - Offset before trim, worst of 8, read at 27 C and 1.2 V, referred through the corner's gain (offset)
     - 4.82 mV
     - 5.07 mV
     - 4.71 mV
     - reported
   * - Offset after trim, 16 points, worst of 2 samples (offset16)
     - 0.21 mV
     - 0.35 mV
     - 0.21 mV
     - at most 1.0 mV
   * - OTA phase margin, worse length (stability)
     - 86.0 deg
     - 85.2 deg
     - 86.7 deg
     - at least 55 deg
   * - Common-mode loops, worst phase margin (stability)
     - 68.8 deg
     - 74.1 deg
     - 64.1 deg
     - at least 55 deg
   * - Level loop of the coefficient generator, worse length (stability)
     - 74.0 deg
     - 70.2 deg
     - 80.8 deg
     - at least 55 deg
   * - Smallest V_DS - V_DSAT, multiplier (stability)
     - 0.121 V
     - 0.122 V
     - 0.106 V
     - at least 0.05 V
   * - Smallest V_DS - V_DSAT, OTA (stability)
     - 0.072 V
     - 0.074 V
     - 0.067 V
     - at least 0.05 V
   * - Smallest V_DS - V_DSAT, coefficient generator (stability)
     - 0.111 V
     - 0.112 V
     - 0.097 V
     - at least 0.05 V
   * - Smallest V_DS - V_DSAT, bias and trim reference (stability)
     - 0.126 V
     - 0.132 V
     - 0.073 V
     - at least 0.05 V
   * - Reset residual 40 ns after reset, worst (reset)
     - 0.00056 %
     - 0.00717 %
     - 0.00003 %
     - at most 0.5 %
   * - Bias start-up after 1 us and 100 us ramps, worse length (startup)
     - 0.11 us
     - 0.19 us
     - 0.035 us
     - at most 2 us
   * - Bias start-up from the dead state, worse length (startup)
     - 0.39 us
     - 0.49 us
     - 0.28 us
     - at most 2 us
   * - Supply power, 8 points (power)
     - 0.652 mW
     - 
     - 
     - at most 2.2 mW
   * - Supply power, 16 points (power)
     - 0.368 mW
     - 
     - 
     - at most 1.32 mW
   * - 16-point over 8-point power (power)
     - 0.565
     - 
     - 
     - at most 0.60
   * - Drawn multiplier: charge missing 7 ns after a full-scale step, share of a piece (mult_settle, extracted)
     - 0.131 %
     - 0.165 %
     - 0.096 %
     - at most 1 %
   * - RMS bin magnitude, model against transistors, first 4 symbols of the 8-point frame (model)
     - 0.12 dB
     - 
     - 
     - at most 0.5 dB
   * - Dynamic range of the model, 8 points, noise estimated from .noise (model)
     - 42.7 dB
     - 
     - 
     - at least 34 dB (stretch)
   * - Sequencer bench failures (logic, Icarus)
     - 0
     - 
     - 
     - 0
   * - Outputs unknown after reset (logic, Icarus)
     - 0
     - 
     - 
     - 0
   * - Route violations of lufdex_seq (flow)
     - 0
     - 
     - 
     - 0
   * - Worst setup slack over the flow's slow and fast corners, 5 % derate (flow)
     - 13.93 ns
     - 
     - 
     - at least 0
   * - Worst hold slack over the flow's slow and fast corners, 5 % derate (flow)
     - 0.090 ns
     - 
     - 
     - at least 0

The 16-point frame at the other two corners gives 35.7 dB at slow_cold and 40.4 dB at
fast_hot (``make frame16-corners`` and its table, 16-point frame at the extreme corners;
commit d0a828d's circuit, drawn cell extracted, other blocks schematic; signoff labels these
channel runs "on the schematic").

At the rated input of 0.3 V differential peak, the 8-point bin of nominal devices holds at
least 25 dB of SNDR at every corner. The runs take the frame bench's test frame, scaled from
its 0.203 V peak to exactly 0.3 V, and scale the reference bins with it
(``make frame8-fullscale``, table "8-point frame scaled in level", commit de37e31, drawn cell
extracted with its fingers merged, other blocks schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR
     - EVM
     - Gain
     - Peak output swing
   * - tt
     - 38.8 dB
     - 1.14 %
     - 10.91 per us
     - 0.215 V
   * - slow_cold
     - 27.5 dB
     - 4.24 %
     - 8.57 per us
     - 0.172 V
   * - fast_hot
     - 42.9 dB
     - 0.71 %
     - 13.19 per us
     - 0.260 V

The slow_cold corner has the least margin, because the channel compresses the largest
excursions there. Symbols whose own peak is 0.29 V or more read 3.1 to 4.8 % below the fitted
gain, and the others read 2.0 to 3.3 % above it (same run).

The real-number model agrees with the transistor channel within 0.12 dB of RMS bin magnitude
over the first four symbols of the 8-point frame at tt (152.87 mV from the transistors, drawn
cell extracted, against 155.00 mV from the model). Its dynamic range at 8 points is 42.7 dB,
from -39.3 dB against the test frame up to the rated 0.3 V input. That figure is the model
alone, and it is an estimate, because the model's noise is a seeded random sequence sized from
the multiplier's .noise. Above the frame's level the model's SNDR levels off near 13.6 dB,
because clipped BPSK bins keep their sign, so the curve has no upper 3 dB crossing and the range
ends at the rated input. The model takes its parameters from block runs at the corner in the
same bench (Design notes, real-number model).

The trimmed offset is the worse of two shorted symbols read at the corner with the code
trimmed at 27 C and 1.2 V: symbol 0, the first after the reset cycles, and symbol 2, after a
symbol that carries a 50 mV bin-1 cosine for the gain. Their difference is the settling
figure. The untrimmed offset is the trim run's bin interpolated to mid-scale, at 27 C and
1.2 V at the corner's process, and is referred to the input through the gain at the corner.

The V_DS - V_DSAT margins come from the operating point of the stability bench at both
lengths: the multiplier's tail, input, fold source, fold cascode, sink, quad and load (from
the cell's net voltages against V_DSAT of replica devices at the same bias), the OTA's tail,
input, fold source, both cascodes and sink, the coefficient generator's followers, replica and
replica source sink, and the bias core, two output mirrors and the trim reference's pair, tail
and mirror.

The start-up rows come from ``startup`` in the sign-off run above (schematic of lufdex_bias).
Every bias output of that bench carries the input devices of the blocks it feeds: the receiving diode at size, the
gates mirrored from it, XMA2 of both common-mode amplifiers on vcm_sum and the CMFB sampling
capacitors, held in their sample phase, on vcm_out. The bench runs at both lengths, and each
row takes the worse length. The band is 1 % about the current of a forced-start run at the
same length, read in the receiving diode of the I integrator.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure (startup)
     - tt
     - slow_cold
     - fast_hot
   * - Reference current, 8 points
     - 10.00 uA
     - 7.32 uA
     - 14.52 uA
   * - Reference current, 16 points
     - 5.02 uA
     - 3.68 uA
     - 7.29 uA
   * - Into the band after the 1 us ramp, 8 points
     - 0.055 us
     - 0.087 us
     - 0.009 us
   * - Into the band after the 1 us ramp, 16 points
     - 0.112 us
     - 0.185 us
     - 0.035 us
   * - Into the band after the 100 us ramp, both lengths
     - 0 us
     - 0 us
     - 0 us
   * - Into the band from the dead state, 8 points
     - 0.29 us
     - 0.36 us
     - 0.16 us
   * - Into the band from the dead state, 16 points
     - 0.39 us
     - 0.49 us
     - 0.28 us

Every ramp and every dead-state start ends inside the band at both lengths, as the rows
``startup_running_1us`` and ``startup_running_100us`` require for the ramps. After the 100 us
ramp the reference is already in its band when the ramp ends. After the 1 us ramp the
receivers' loads keep it out of its band for up to 0.19 us, against 0.015 us at most with the
small diodes that the bench carried in the sign-off run of commit eea3202. At 16 points, where the currents
halve, it takes two to four times as long as at 8 points. From the dead state (vbn at 0 V, vbp at vdd, supply
up) the reference reaches its band in 0.16 to 0.49 us. Without the start-up injector the same
bench takes 5.3 us at 8 points and 6.7 us at 16 points at tt, 0.61 us and 0.73 us at
fast_hot, and does not start within 20 us at slow_cold at either length (``make no-injector``
on commit 38d3f31, schematic of lufdex_bias).

Sequencer
---------

``lufdex_seq`` is 137 kit cells after the kit's stock OpenROAD flow (2208 um2 of cells on a
110 um square die, 22 flip-flops), routed with no violation. Its worst setup slack is
13.93 ns, on the chop register, which launches on the falling edge and is timed against half a
period, and its worst hold slack is 0.090 ns, both over the flow's slow and fast corners with a
5 % derate and a 50 ns clock (``flow``, sign-off run above, from the flow's own reports on the
routed layout). The self-checking bench runs the model, at its nominal values, through every
bin of both lengths, and the reset test finds no output of the RTL unknown after reset at
either length (``logic``, Icarus, same run).

Drawn multiplier
----------------

``lufdex_mult_cell``, the Gilbert cell with its trim DAC, is drawn by a Magic script from the
kit's device generators. The trim DAC's units and reference diode sit in a common-centroid
array inside a ring of dummies, the pairs are interdigitated with dummies at the row ends, and
the long rppd resistors are equal segments side by side. Its own configuration passes DRC and
LVS, and its row holds the charge still missing 7 ns after a full-scale coefficient step,
when the integration window opens (table above, extracted). The cell takes 43,070 um2.

.. image:: lufdex_mult_layout.png

The drawn cell, from the GDS built by ``make layout`` (picture by ``make layout-png``).

Not met yet
-----------

``signoff/pending`` lists what is not met or not built. Every row of the configuration is
met in the run above, at every corner where it is judged, and the four planted faults are
caught. The crossed corners are recorded on this circuit
(Crossed corners, benches before the clock buffer), and they failed at five crossings:
the multiplier's headroom was 0.0499 V at ff, 85 C, 1.14 V, the bias headroom -0.027 V and no
level-loop unity gain at ss with bcs passives, 85 C, 1.14 V, no level-loop unity gain at fs,
85 C, 1.14 V, the stability deck did not finish at ss, 85 C, 1.14 V and at sf, -20 C,
1.14 V, and the reset deck stopped at ss, 85 C, 1.14 V. ``mult_dc`` failed at every crossing
then, because it probed the extracted cell's devices by their schematic names. The trim
DAC's linearity is open, and the sweeps
``make yield8`` and ``make offset16-sweep`` have not run on this circuit.

.. image:: frame8_outputs.png

Integrator outputs over the first four symbols of the 8-point frame at tt, with the read
instants marked (frame8, tt, from the sign-off run above: drawn cell extracted, other blocks
schematic).

.. image:: frame8_bins.png

The 16 bins of that run against the reference times the fitted complex gain (frame8, tt,
same run).

.. image:: frame16_bins.png

The 16 bins of the 16-point frame at tt against the reference times the fitted complex gain
(frame16, same run: drawn cell extracted, other blocks schematic).

.. image:: model_sndr_level.png

SNDR of the model against input level over the 16-symbol 8-point frame, with the SNDR of the
transistor channel and of the model over the first four symbols (model, same run: model with
parameters from block runs, transistors with the drawn cell extracted). Drawn by
``make model-plot``.

.. image:: offset_trim.png

Input-referred offset of every sample before and after trim at each corner (offset, same run:
drawn cell extracted, other blocks schematic).
The untrimmed figure is read at 27 C and 1.2 V at the corner's process and referred through
the corner's gain.

.. image:: loop_gains.png

Loop gain and phase of the OTA, both common-mode loops and the coefficient level loop at both
lengths, at tt (stability, same run: drawn cell extracted, other blocks schematic).

.. image:: startup.png

Reference branch current after supply ramps of 1 us and 100 us and from the dead state at tt
(startup, the sign-off run above, 8 points with the receivers' loads, schematic of
lufdex_bias).

The other plots are drawn by ``make plots`` (``python3 -m lufdex.plots``) from the sign-off
run's folder.
