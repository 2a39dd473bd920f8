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

Production trim
---------------

With the input shorted, at 27 C and 1.2 V, the channel runs the normal coefficient sequence.
The absolute bin of I and of Q is read at the valid instant with codes 8 and 23, whose DAC
currents are exactly opposite, the code that brings each through zero is interpolated, and
one more run checks it. Each length is trimmed on its own, and its code is loaded with
len16.

The trim unit is taken from a reference in lufdex_bias that drives a supply fraction (vdd/9)
across an rppd, not from the constant-gm bias. The offset that the trim cancels is mostly the
OTA's offset voltage across the multiplier's output resistance, which hardly moves with
temperature, so the code picked at 27 C still holds at the ends of the temperature range.
Between 27 C, 1.2 V and the extreme corners the reference moves by -8 % and +9 %, against
-19 % and +28 % for the bias current (DC runs of lufdex_bias, schematic).

Figures
-------

Every figure below comes from the schematic (no layout exists yet), in the whole sign-off run of
commit 6406744 made by ``.ci/run`` in a clean clone, whose run times are in
``doc/bench_times.rst``. The plots come from a ``signoff sim`` run of frame8 at tt on the same
circuit, which gave the same SNDR to the last printed digit.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure (bench)
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - Bin SNDR, 8 points, after trim (frame8)
     - 38.8 dB
     - 35.7 dB
     - 35.8 dB
     - at least 25 dB
   * - EVM, 8 points (frame8)
     - 1.15 %
     - 1.64 %
     - 1.62 %
     -
   * - Peak differential swing, 8 points (frame8)
     - 0.146 V
     - 0.114 V
     - 0.180 V
     - 0.30 V full scale
   * - Gain, output volts per volt-second (frame8)
     - 11.0 /us
     - 8.6 /us
     - 13.5 /us
     - 12 /us planned
   * - Bin SNDR, 16 points, after trim (frame16)
     - 35.0 dB
     -
     -
     - at least 24 dB (stretch)
   * - Offset after trim, worst of 8 samples (offset)
     - 0.20 mV
     - 2.24 mV
     - 0.82 mV
     - at most 1.0 mV
   * - Offset at bin 2 with the bin-1 code, worst of 8 (offset)
     - 0.24 mV
     - 2.12 mV
     - 0.92 mV
     - at most 1.0 mV
   * - Offset before trim, worst of 8 samples, read in the trim runs at 27 C and 1.2 V at the
       corner's process (offset)
     - 4.38 mV
     - 4.65 mV
     - 3.96 mV
     - reported
   * - OTA phase margin, worse length (stability)
     - 86.4 deg
     - 85.8 deg
     - 86.9 deg
     - at least 55 deg
   * - Common-mode loops, worst phase margin (stability)
     - 72.5 deg
     - 78.5 deg
     - 67.5 deg
     - at least 55 deg
   * - Smallest V_DS - V_DSAT, multiplier (stability)
     - 0.121 V
     - 0.132 V
     - 0.102 V
     - printed, no row
   * - Smallest V_DS - V_DSAT, OTA (stability)
     - 0.006 V
     - 0.006 V
     - 0.009 V
     - printed, no row
   * - Smallest V_DS - V_DSAT, coefficient generator (stability)
     - -0.020 V
     - 0.012 V
     - -0.049 V
     - printed, no row
   * - Smallest V_DS - V_DSAT, bias (stability)
     - 0.251 V
     - 0.261 V
     - 0.189 V
     - printed, no row
   * - Reset residual 40 ns after reset, worst (reset, see below)
     - 0.0003 %
     - 0.0048 %
     - 0.00003 %
     - at most 0.5 %
   * - Output reset switch (reset)
     - 101 ohm
     - 122 ohm
     - 96 ohm
     - at most 300 ohm at slow_cold
   * - Bias start-up after 1 us and 100 us ramps (startup)
     - 0 us
     - 0 us
     - 0 us
     - at most 2 us
   * - Supply power, 8 points (power)
     - 0.62 mW
     -
     -
     - at most 2.2 mW
   * - Supply power, 16 points, and ratio (power)
     - 0.36 mW, 0.58
     -
     -
     - at most 1.32 mW, ratio 0.60

The reset figures come from ``signoff sim`` runs of the reset bench made after that sign-off
run, once its input was raised to 0.13 V so that every corner starts at or beyond full scale
(0.32 V at slow_cold). The residual was 0.0045 % at slow_cold in the sign-off run itself.

The V_DS - V_DSAT margins come from the operating point of the stability bench, over the
tail, input, fold source, fold cascode, sink, quad and load of the multiplier, the tail,
input, fold source, both cascodes and sink of the OTA, the follower, its source, the replica
and the string sink of the coefficient generator, and the core and two output mirrors of the
bias. The negative coefficient-generator margin is the string sink, which runs at about 80 mV
in weak inversion (-20 mV at tt). The OTA's smallest margin is its PMOS fold source, 23 mV at
8 points and 6 mV at 16 points at tt, read from the same operating point. Neither has a row yet.

The start-up time is 0 us because the reference is inside its band when each ramp ends. A
zero from a dead reference is ruled out by the rows ``startup_running_1us`` and
``startup_running_100us``, which require each ramp to end inside the band of a forced-start
run.

.. image:: frame8_outputs.png

Integrator outputs over the first four symbols of the 8-point frame at tt, with the read
instants marked (frame8, schematic).

.. image:: frame8_bins.png

The 16 bins of that run against the reference times the fitted complex gain (frame8,
schematic). Both plots are generated by ``python3 -m lufdex.plots`` from the run folder.
