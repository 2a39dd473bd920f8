Design review
=============

The plan was reviewed before any circuit work, by working concrete cases through it without
simulation. Each finding below changed the plan. A second reading of the plan and the
specification, also without simulation, found the cases S1 to S4, which we took along with the
first transistor cut. A review of the first cut found the cases V1 to V5, and the change of the
trim reference that followed was reviewed on its own (cases T1 and on). A review of the corners
work found the cases W1 to W7, and a reading of the documents found W8; W2 and W4 to W8 are
closed here, and W1 and W3 are open.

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
     - Bench times, from the recorded CI run.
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
       ``offset16`` trims at 16 points and reads the offset at every corner (row
       ``offset16_trimmed``, 2 samples a corner).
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
     - ``startup`` prints ``dead_time_us`` at every corner (row ``startup_dead_state``);
       ``make no-injector`` shows that the core stays dead at slow_cold without the
       injector, so the planted fault of the start-up bench targets it.
   * - V4
     - On a fresh machine ``make check`` stopped at 'No module named pytest'.
     - low
     - A make target installs requirements.txt and is a prerequisite of ``check`` and
       ``frame8``.
     - ``.ci/run`` in a clean clone.
   * - V5
     - power_ratio was 0.580 against 0.60, a 3 % margin.
     - medium
     - The beta-multiplier core and the trim reference, which draw the same at both
       lengths, run at half their current with every device at half its width and each
       rppd at twice its length, so every node sits where it did: 11 uA less at both
       lengths, and the ratio is 0.566 (Design notes, power at 16 points).
     - ``power`` at tt (row ``power_ratio``; the 5 % margin is checked against the figure in
       the datasheet, not by a row).

Review of the trim reference
----------------------------

The change of the trim reference and of the offset benches (Design notes, offset over
corners) was given, with the specification, to a reviewer who had no part in it. The
review worked from the change as written and ran nothing. The measured figures in the
last column come from the ``offset`` runs named in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - After a one-point trim the residual at a corner scales with the untrimmed offset, so
       a 2 sigma draw (about 4 mV) leaves about 1 mV at fast_hot with the step law of the
       change, and a draw that clips the code is never seen without a check symbol.
     - high
     - Kept: the measured trimmed offset is at most 0.64 mV over 8 samples at every corner.
       A smaller untrimmed offset (larger OTA input and fold devices, or a higher
       summing-node resistance) is the lasting fix and is not made yet. Codes are clamped
       to 0..31, and the bench prints both codes.
     - ``offset`` at every corner over 8 samples (rows ``offset_trimmed``,
       ``offset_trimmed_bin2``); ``offset16`` (row ``offset16_trimmed``).
   * - T2
     - The reference moves by -8 % and +9 % and not only by the rppd's coefficient: the
       supply (plus or minus 5 %) and the pair's 2/g_m term, which follows the tails, add at
       slow_cold and at fast_hot.
     - medium
     - Not changed yet. A wider pair would cut the g_m term to about 1 %, but lowers V_SG
       and needs T3's headroom first. The supply term has no counterpart in the offset and
       stays, as budgeted in review finding R9.
     - The offset rows at every corner.
   * - T3
     - The low-tap PMOS of the pair has about 0.19 V of V_SD at tt, which falls by about
       0.1 V at sf, where it would leave saturation.
     - medium
     - Not checked by a row yet: the pair is not among the devices that the stability bench
       probes. To be added with the crossings.
     - ``make crossings`` (bias block); not yet a row.
   * - T4
     - The settling figure compares symbols 0 and 2, 1 us apart, so a slow time constant of
       several microseconds passes it, and symbol 2 follows the carrier, so the reset's
       carry-over enters the difference.
     - medium
     - Kept as a screen with its limit of 0.1 mV. The reset residual is under 0.001 % of
       full scale (``reset``), far below the 0.4 % that would matter. A long run against
       symbol 0 is a make target still to write.
     - Row ``offset_ready``.
   * - T5
     - At reltol 1e-3 a node at 0.55 V may carry about 0.5 mV of Newton error, the size of
       the settling limit.
     - medium
     - Measured instead of assumed: a two-symbol run at tt gave shorted bins within 0.2 uV
       (output) at reltol 5e-4, 1e-3 and 2e-3, and the first cut found under 1 uV between
       5e-4 and 1e-4.
     - The comment beside the solver options in ``lufdex/channel.py``.
   * - T6
     - At 16 points the untrimmed offset is about 1.5 times larger, so a code can clip, and
       the bench has no settling symbol.
     - medium
     - The 16-point offset is a CI row over 2 samples a corner and a make target over 8;
       the clamp is printed as the code. No settling symbol is added at 16 points, where
       the reset cycles last twice as long.
     - Row ``offset16_trimmed``; ``make offset16-sweep``.
   * - T7
     - Codes 8 and 24 differ only in the top bit, so interpolating to mid-scale keeps the
       unit mismatch, and the untrimmed figure at a corner divides a 27 C bin by the
       corner's gain.
     - low
     - The trim codes are now 8 and 23, which give exactly opposite DAC currents. The
       untrimmed figure is still referred through the corner's gain and is labelled so.
     - ``test_trim_codes_are_complementary``; datasheet.
   * - T8
     - The change described the difference mirror by "low side", which read the wrong way.
     - low
     - The schematic's comment names the nets: the diode on da carries what the low-gate
       device draws beyond the other side's current.
     - ``spice/lufdex_bias.spice``.

Review of the corners work
--------------------------

The corners work met every transistor row at the three locked corners over mismatch with the
drawn cell extracted. Its review ran benches beside the project and looked at run time as
well as at the circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The binary trim DAC's step from code 15 to 16 has a DNL sigma of about 0.49 LSB, and
       the trim lands next to it.
     - high
     - Not built yet (``signoff/pending``, dac_dnl).
     - Not built yet.
   * - W2
     - A block bench was dead on the drawn view: ``mult_dc`` probed devices by their
       schematic names, the extraction renumbers them, and G8, G16/G8, the margins and the
       trim unit were never computed while ngspice exited 0.
     - high
     - ``mult_dc`` reads net voltages, ammeter currents and replica devices held at the
       cell's own net voltages. Every block bench's log is read after the run and any error
       line or failed measure fails it (``lufdex/runlog.py``). The block benches have no row,
       so they moved to ``tools/blocks.toml`` and ``make blocks``.
     - ``make blocks``; ``signoff sim tools/blocks.toml mult_dc`` at the three locked
       corners on the extraction; ``tests/test_runlog.py``.
   * - W3
     - The bias core's XMN2 is out of saturation at ss with bcs passives, 85 C and 1.14 V,
       and XMRT2 is not probed.
     - high
     - Not built yet (listed in ``signoff/pending``, crossings).
     - Not built yet.
   * - W4
     - The benches drove clk straight from the pulse source, with no source impedance.
     - medium
     - Every bench drives clk from a kit ``sg13g2_buf_4`` at transistor level on its own
       supply, fed by the pulse source (0.2 ns edges in the channel, power, reset and model
       decks, as a clock-tree stage would give).
     - Every channel and block bench; ``tests/test_step_table.py`` checks the channel deck.
   * - W5
     - The datasheet claims 0.3 V differential peak, and the test frame peaks at 0.203 V.
     - medium
     - The 8-point frame bench runs on the test frame scaled to exactly 0.3 V peak, with its
       reference scaled alike. SNDR is 38.8, 27.5 and 42.9 dB at tt, slow_cold and fast_hot
       (commit de37e31, drawn cell extracted), so the 0.3 V rating stands.
     - ``make frame8-fullscale`` (row bin_sndr_scaled of ``tools/fullscale.toml``);
       ``test_scaled_frame_peaks_exactly_and_keeps_its_shape``.
   * - W6
     - The start-up bench loads the bias with small diodes and runs at 8 points only.
     - medium
     - Every bias output carries the input devices of its receivers from the schematics: the
       receiving diode at size, the gates mirrored from it with their drains on vdd, XMA2 of
       both common-mode amplifiers on vcm_sum and the CMFB sampling capacitors on vcm_out.
       The bench runs at both lengths, and the figures that the rows read take the worse one.
     - ``startup`` (rows bias_startup, startup_running_1us, startup_running_100us and
       startup_dead_state); ``[[fault]]`` on startup_dead_state.
   * - W7
     - README's untrimmed offset did not say where it is read, and the datasheet said the
       crossings were not all recorded on this circuit.
     - low
     - README says that the untrimmed offset is read at 27 C and 1.2 V and referred through
       the corner's gain, and the datasheet names the crossings that failed.
     - README; Lufdex datasheet.
   * - W8
     - The bin SNDR figures named no conditions, and "after trim" read as a trimmed die.
     - medium
     - README and datasheet say they are of nominal devices in noiseless transients, trim
       cancels offset only, and yield8 has not run.
     - README; Lufdex datasheet.

Review of the model, the logic and the flow
-------------------------------------------

The model, the sequencer's bench and reset test and the flow were checked as they were built,
each against the transistor channel or the flow's own reports, and planted faults were tried
on copies.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The first model read 0.77 dB above the transistors (RMS bin 167.1 mV against
       153.0 mV at tt). It missed the coefficient's lag behind the chop swap at the quad's
       drains and the share of the product current that the summing node loses.
     - high
     - Two more block runs give the model the coefficient delay (0.93 ns) and the share
       (0.971) at the corner. The model now reads 0.11 dB above the transistors.
     - ``model`` (row model_agreement).
   * - X2
     - The first planted circuit fault, both multipliers on one bias output, moved the
       model's figure by 0.007 dB, because the degenerated transconductor keeps its gain at
       half current.
     - medium
     - The planted fault wires the I multiplier to the Q coefficient lines, which no block
       run includes (1.49 dB).
     - ``[[fault]]`` on model_agreement.
   * - X3
     - The reset test sees a register without reset only when its unknown value reaches an
       output. ``phase`` without reset gave no unknown output.
     - low
     - None needed. The first edge after reset reloads ``phase`` before any output reads it,
       and it has its reset.
     - ``logic`` (row sequencer_reset); ``tests/test_logic.py`` with the chop register
       without reset.
   * - X4
     - The model's SNDR against input level never falls back to 3 dB above the frame's
       level, because clipped BPSK bins keep their sign, so the curve has no upper crossing.
     - medium
     - The dynamic range ends at the rated 0.3 V differential peak.
     - ``model`` (stretch row dynamic_range_model); Design notes, real-number
       model.
   * - X5
     - The four symbols that the model and the transistors share carry one bin-1 sign pair,
       so model_agreement rests on one symbol's gain.
     - low
     - None yet. Each further symbol costs about 50 core-seconds of channel run in CI.
     - ``model``.
   * - X6
     - The supply split's ammeters stopped the power deck at the clock buffer's inner node
       under its first solver options, at both lengths.
     - low
     - cshunt 1 aF comes first in the power deck's ladder (power moved by under 0.003 %).
     - ``power``.
