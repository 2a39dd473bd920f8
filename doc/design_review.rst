Design review
=============

The plan was reviewed before any circuit work, by working concrete cases through it by hand.
Each finding below changed the plan. A second reading of the plan and the specification, also
without simulation, found the cases S1 to S4, which we took along with the first transistor
cut.

"Not yet built" means that the part which covers the case does not exist yet. It is listed
in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - len16 halved mirror-fed common-mode references, which put the quad, the OTA tail and
       the output cascodes in triode at 16 points.
     - high
     - The references are rppd supply dividers with cap_cmim decoupling, and len16 never
       reaches them.
     - ``bias_dc`` prints both references; ``stability`` and ``reset`` run at both lengths;
       ``power`` takes p16 from a running 16-point channel.
   * - R2
     - With fixed rppd degeneration, G_fs changed by 0.75 to 1.2 when the bias halved, so
       the 16-point integral overran full scale.
     - high
     - len16 opens a switch across a second, equal degeneration segment. The switch
       carries no DC.
     - ``mult_dc`` prints G_fs at both lengths and their ratio; ``frame16`` prints its peak
       swing.
   * - R3
     - Clock-to-quad delay pushed the integration window into the next symbol's prefix.
     - medium
     - The symbol boundary lags the P0 clock edge by a 10 ns guard, so delay and
       coefficient lag become a phase that the complex gain absorbs.
     - ``frame8`` at every corner; ``tests/test_measurement.py`` checks the guard as a
       known phase.
   * - R4
     - The first valid pulse after reset carried no bin, so 16 symbols gave 17 pulses.
     - medium
     - valid rises only after a complete useful period; coefficients are zero and the
       integrators are held in reset while rst_n is low.
     - The channel benches refuse a run whose valid count differs from the symbol count.
       The sequencer's self-checking bench is not yet built.
   * - R5
     - Reset and stability were shown only at 2 pF.
     - medium
     - Reset switches are sized for 4 pF, and the reset and stability benches run both
       lengths and print the worse.
     - ``reset`` and ``stability`` rows.
   * - R6
     - Constant-gm references moved by -35 % to +60 % over the corners.
     - high
     - Supply-ratio references, as for R1, and a headroom table at both extremes.
     - ``stability`` prints the smallest V_DS - V_DSAT on each path and both references
       at every corner.
   * - R7
     - Minimum-length reset switches at mid-rail were nearly off at slow_cold.
     - high
     - Reset switches use L >= 0.5 um devices, sized at their own node voltages for
       4 pF.
     - ``reset`` at slow_cold, printing each switch's resistance.
   * - R8
     - Reset left the OTA open-loop, so its offset set a corner-dependent start value.
     - high
     - The output short is at most 300 ohm at slow_cold, and the trim and the offset
       bench read the absolute bin at the valid instant.
     - ``offset`` over 8 samples with the OTA included, at every corner.
   * - R9
     - A supply-fed trim unit moved by 5 % with the supply.
     - medium
     - The untrimmed sigma is budgeted at 2 mV with a 0.5 mV step, because the quad is
       chopped.
     - ``offset`` at the supply corners.
   * - R10
     - The stacked Gilbert cell had no input common-mode window, and the quad left
       saturation at fast_hot.
     - high
     - A folded Gilbert cell, V_c from a quad replica, summing nodes at 0.67 vdd.
     - ``stability`` headroom margins; ``frame8`` at both extremes.
   * - R11
     - Offset, coefficient settling and coefficient power could not close together.
     - high
     - The quad is chopped, its DC current is kept just above the peak signal current,
       the guard relaxes settling to 2 ns, and a follower drives each line.
     - ``offset``, ``power`` and ``frame8`` rows; ``coeff_tran`` prints the line time
       constant.
   * - R12
     - The CI time budget left out the drawn block, the faults and the gate-level power
       bench.
     - high
     - A 200 core-minute budget over every configuration and fault, with each bench's
       time recorded.
     - ``doc/bench_times.rst``, from the recorded CI run.
   * - R13
     - The SNDR had no error budget.
     - medium
     - An SNDR budget per error source.
     - ``frame8``; the model's error breakdown is not yet built.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A start-up time measured against the run's own final current passes when the
       reference never starts, because the final value is then the dead current.
     - high
     - The band is taken from a forced-start run at the same corner, and a ramped run
       that does not end inside it reports its whole window as the start-up time.
     - ``startup``, with the rows ``startup_running_1us`` and ``startup_running_100us``.
   * - S2
     - One trim code cannot serve both lengths: the load mismatch and the sense-resistor
       current do not scale with the bias, so an 8-point code leaves about 1.9 mV at
       16 points.
     - medium
     - A trim code is valid only for the length at which it was measured, and must be
       reloaded with len16. Production trims each length.
     - The datasheet's ports table states the rule, and ``frame16`` trims at 16 points.
       The offset bench at 16 points is not yet built.
   * - S3
     - With chop at piece boundaries, the quad's coefficient-dependent offset does not
       cancel at bin 2 (8 points) or bin 4 (16 points).
     - medium
     - chop toggles on the falling clk edge, in the middle of every piece, together with
       the coefficient sign, so each piece spends half its time in each polarity.
     - ``offset`` reads bin 2 with the bin-1 code at every corner over 8 samples (row
       ``offset_trimmed_bin2``).
   * - S4
     - The switched-capacitor CMFB needs clock cycles to settle, and nothing required them
       between power-up and the first symbol.
     - medium
     - At least 16 clk cycles with rst_n low after power-up, after a stopped
       clock and after every len16 change.
     - Every channel run starts from a supply ramp, with discharged CMFB capacitors and
       exactly that number of cycles; ``integ_cmfb`` prints the cycles the CMFB needs.
