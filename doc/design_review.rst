Design review
=============

The plan was reviewed before any circuit work, by working concrete cases through it by hand.
Each finding below changed the plan. A second reading of the plan and the specification, also
without simulation, found the cases S1 to S4, which we took along with the first transistor
cut. A review of the first cut found the cases V1 to V5, and the change of the trim reference
that followed was reviewed on its own (cases T1 and on).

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

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At slow_cold the channel was still settling when symbol 0 was read after the 16
       reset cycles: the trim DAC's reference line du came within 1 mV of its final value
       only 1.6 us after the start of the supply ramp, so the trim and the offset at the
       corner read a channel that was not settled (0.89 mV between symbols 0 and 2 on one
       sample).
     - high
     - The DAC's units and diode are 2 um long instead of 4 um and the diode carries 32
       units from a stack of five fingers, so du settles in 0.6 us at both lengths. The 16
       reset cycles stand.
     - ``offset`` reads a shorted symbol 0 and a shorted symbol 2 at the trimmed code at
       every corner over 8 samples, and the row ``offset_ready`` bounds their difference at
       0.1 mV.
   * - V2
     - The stability deck wrote its loop-gain files into the machine's temporary folder,
       where the three corner runs overwrote each other.
     - low
     - The files are written into the run folder.
     - ``stability``.
   * - V3
     - Nothing showed that the start-up branch works: every supply ramp started the core
       without it.
     - medium
     - A run from the dead state (vbn at 0 V, vbp at vdd, supply up, uic) at every corner,
       and the same with the injector removed outside CI.
     - ``startup`` prints ``dead_time_us``; ``make no-injector`` and
       ``doc/design_notes.rst``.
   * - V4
     - On a fresh machine ``make check`` stopped at 'No module named pytest'.
     - low
     - A make target installs requirements.txt and is a prerequisite of ``check`` and
       ``frame8``.
     - ``.ci/run`` in a clean clone.
   * - V5
     - power_ratio was 0.580 against 0.60, a 3 % margin.
     - medium
     - The share that does not halve at 16 points was reduced (see the design notes).
     - ``power`` at tt.
