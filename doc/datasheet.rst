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
       has settled. The first rising clk edge after release starts P0 of symbol 0.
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
The absolute bin of I and of Q is read at the valid instant with codes 8 and 24, the code
that brings each through zero is interpolated, and one more run checks it.

Figures
-------

FIGURES
