Design notes
============

These notes keep each failure met while building the channel, with its cause and its fix,
and every place where it departs from the block plan. Figures name the bench and corner of
the ``signoff sim`` run that gave them, on the circuit as it stood at that step. They come
from the schematic, except those of the drawn multiplier cell's own bench, which say that
they come from its extracted layout.

Departures from the plan
------------------------

- **Chop in mid-piece.** chop toggles on the falling clk edge, together with the coefficient
  sign, so every piece spends half its time in each chop state. The quad's offset then cancels
  within each piece, whatever the coefficient magnitude, instead of over pairs of pieces (case
  S3 of the design review).
- **neg XOR chop.** The sequencer registers neg on the rising edge and chop on the falling
  edge. The XOR is a kit xor2 cell inside ``lufdex_coeff``, so the swap of the coefficient
  follows both.
- **Multiplier current.** ``lufdex_mult`` takes 64 uA at 8 points (``mult_dc``, tt) against
  about 42 uA planned. At a = 60 mV and 7.3 uA per pair, the quad's incremental steering is
  only 0.44, so the transconductor needs 27.4 uA/V and tails of 9 uA to reach G_fs =
  24 uA/V.
- **Second degeneration segment.** It is about twice the first, not equal to it. At half
  current the quad sits deeper in weak inversion and steers more (0.54 against 0.44), so an
  equal segment gave G16/G8 = 0.68. With 2R the ratio is 0.502 at tt.
- **Cascode-gate bypass.** A second len16 switch bypasses half of the multiplier's
  cascode-gate resistor, so that the drop across it, and with it the fold headroom, does not
  halve with the bias. Unlike the degeneration switch, it carries the 2 uA bias current.
- **Trim DAC polarity.** The DAC units are PMOS sources, which hold their current over the
  drain swing far better than NMOS units did. A set bit sources its unit into outn, which
  keeps I_d,trim = (2 code - 31) I_u.
- **PMOS coefficient followers.** An NMOS follower needed its gate near 1.05 V at
  slow_cold, out of reach of the string. The followers are PMOS in their own wells, and the
  string sits near 0.1 V.
- **Constant string current.** The string current sets the full-scale coefficient a, so a
  second feed restores it at 16 points. The followers, the replica and the ib branches still
  halve.
- **Replica source.** The replica quad device's source is held by a supply divider with a
  small current term (0.245 to 0.258 V over the corners in ``coeff_dc``), not by a current
  times a resistor, which would follow the bias current.
- **Sub-cells.** ``lufdex_integ`` is built from ``lufdex_integ_ota``,
  ``lufdex_integ_cmfb`` and ``lufdex_integ_feedback``, ``lufdex_mult`` from
  ``lufdex_mult_cell`` and ``lufdex_mult_cmamp``, and ``lufdex_coeff`` from
  ``lufdex_coeff_lines`` and ``lufdex_coeff_level`` (the level loop's amplifier), so that the
  stability bench can open each loop at a gate node. The level loop lies wholly inside the
  coefficient generator, and the bench reaches a cell only through an instance of a listed
  cell, so the two coefficient parts are listed cells and ``lufdex_coeff`` is a level above
  them, included by the decks like ``lufdex_mult``.
- **CMFB reference.** The switched-capacitor CMFB takes its reference level from the OTA's ib
  diode, which sits at the sinks' current density, rather than from a branch of its own.
- **Integrator current.** 126 uA at 8 points (``integ_ac``, tt) against 300 uA planned, with
  a unity-gain frequency of 60 MHz and 84 degrees of margin on the integrator's own bench.
- **Reference decoupling.** The common-mode dividers carry 1.5 pF each rather than a few
  pF, so that they settle within the reset cycles that follow power-up.

Failures and fixes
------------------

- **Wide single fingers.** Mirrors ratioed by the width of one finger were far off: an
  sg13_lv_pmos 35u single finger gave about half the current of a 10u one, and a 20u/2u
  carried 2.7 times a 10u/2u. The first multiplier and OTA operating points collapsed to
  0 V. Every ratioed device is now built from equal fingers of at most 10 um, with the ratio
  set by the finger count.
- **Summing node 50 mV high.** A fixed load with a small loop-controlled part had too little
  range to absorb the mirror errors. All of the load current is now under the common-mode
  loop.
- **Fold node at 0.90 V.** Body effect on the PMOS fold cascodes. Their bulk is tied to the
  source, and the cascode-gate resistor was raised to 200 kohm.
- **Multiplier at 16 points with 2.8 uA per pair.** The cascode-gate drop halved with the
  bias and lifted the bias NMOS drain by 0.2 V, where its output conductance in weak
  inversion added 20 %. Fixed by the bypass above.
- **Trim unit from 4.6 to 9.9 nA over the corners.** The NMOS DAC diode sat below
  saturation at fast_hot while the units sat at 0.8 V. PMOS units fed from a series stack of
  ten NMOS unit fingers off ib now give 5.2 to 6.2 nA with a 16/8 ratio of 0.49.
- **Replica drain at 0.72 V.** The quad drains sit at 0.8 V, and the drain sensitivity gave
  11 % more current in the quad stand-ins. The replica's PMOS diode was widened to lift its
  drain to 0.80 V.
- **String current 14 % high.** Drain-voltage sensitivity in weak inversion, about 25 % for
  0.45 V at L = 2 um. The string sink ratio and the half-string resistance were recalibrated.
- **Swap charge kick.** With 1 um switches and bare taps the end tap was kicked by 64 mV and
  took 6.3 ns to settle to 1 %. Half-width switches and 150 fF on each tap give 9.8 mV and
  4.0 ns (``coeff_tran``, tt).
- **Taps pre-distorted for the wrong law.** The first taps followed an ideal tanh quad and
  sat up to 18 % low at 0.383. The folded quad is nearly linear at a = 60 mV (``mult_dc``, tt:
  1.017, 1.012 and 1.004 of ideal), so the taps now divide by those figures.
- **Cascode bias at 0.2 V.** The OTA's PMOS cascode diode was too small. It is now 2u/1u,
  with the NMOS one at 1u/1.5u.
- **OTA operating point.** The CMFB control node has no DC path, and gmin and source stepping
  ended in 'timestep too small'. The block benches hold that node through 1 Gohm from a
  servo. The channel runs start from a supply ramp instead, where every node starts at 0 V.
- **Output common-mode error.** The switched-capacitor CMFB leaves an error equal to its
  control voltage minus its reference. The sinks were narrowed from 6 to 5.6 um to match
  the fold current.
- **Sequencer clock seen twice.** Bridged through an adc_bridge with an unknown band, every
  clock edge reached the RTL as 0 to X to 1, which Verilog counts as two edges, and the
  registers toggled twice. The bridge then had one threshold. That still failed, later: with
  inputs bridged from analog nodes, a rejected time step asked Icarus to go back in time
  ('time reversal' at reltol 1e-3). The sequencer's inputs are now digital events from a
  d_source file, switching at the analog clock's 50 % points.
- **Loop gains read with every probe excited.** The first stability run drove all Tian
  probes at once, so the common-mode responses leaked into the differential return and the
  OTA loop read a flat 5 dB. Each loop is now excited on its own.
- **Servo closing a second loop.** Through 1 Gohm alone, the stability bench's servo on the
  CMFB control node was a second common-mode path at a few hundred kHz and put a false
  resonance into the CMFB loop gain. It now works through 1 GH in series.
- **Load mismatch not chopped.** With the PMOS loads on the summing nodes, after the chop
  swap, the untrimmed offset reached 9.3 mV over 8 samples at tt, beyond the trim range, and
  one sample ended at 1.69 mV after trim (``offset``, tt). The loads now feed the quad drains
  ahead of the swap, so their mismatch is chopped with the quad's: 4.4 mV untrimmed at worst
  and 0.20 mV after trim over the same samples.
- **'timestep too small' at clk edges.** The gate-level power run and, once, a trim run at
  reltol 1e-3 stopped at a clk edge. reltol 5e-4 and the trapezoidal method did not cure the
  power run, and gmin raised from 1e-12 to 1e-10 did. The channel runs start at reltol 5e-4
  and fall back to 1e-4, then to gmin 1e-10, when a run stalls.
- **Stability operating point at slow_cold.** With guesses only for the bias, gmin and source
  stepping failed and ngspice fell back to a transient search that had not ended after eight
  minutes. Starting guesses from the tt operating point for the summing nodes, outputs,
  control nodes, load gates and quad sources bring it through in 31 s (``stability``,
  slow_cold).
- **Reset not from full scale.** With a 0.1 V input the integrators reached only 0.25 V at
  slow_cold before reset (``reset``, slow_cold), and 0.30 V with 0.12 V. The input is now
  0.13 V, so every corner starts at or beyond full scale.
- **Follower fingers.** Splitting the 20 um single-finger followers and replica devices of
  ``lufdex_coeff`` into two 10 um fingers moved V_c down by 8 mV and the quad stand-in's
  current from 3.73 to 3.13 uA against 3.5 uA (``coeff_dc``, tt). The quad's current is set
  by the multiplier's own sinks, so only the quad source voltage moves. It was left so.

Power at 16 points
------------------

The specification gives the 16-point power 60 % of the 8-point power, and the design review
asked for 5 % of margin on that ratio (0.57). On the circuit of commit 755a624 it was 0.5775
(0.6647 and 0.3839 mW, ``power``, tt). What does not halve at 16 points sets the ratio: with
p8 = H + F and p16 = H/2 + F, F was 103 uW.

- **Where the fixed share goes.** An operating point of the core with a supply source for
  each block (outside CI, tt, static controls, so without the clocked switching) drew 525 and
  306 uA at 8 and 16 points. The bias block drew 92 and 66 uA: its output halves halve, but
  the beta-multiplier core (two branches of 10 uA), the two common-mode dividers (8.6 uA) and
  the trim reference (two 5 uA tails and 2 uA on dx) do not. The coefficient generator kept
  about 15 uA (string, replica divider, injector), the multipliers 2.5 uA each and the
  integrators 6 uA each.
- **Fix.** The beta-multiplier core and the trim reference now run at half their current,
  every device at half its width (the same finger lengths) and each rppd at twice its length
  (XRB 48.3 um, 24 um doubled with its end contacts; XRR 456 um). Every current density and
  node voltage stays where it was, so the outputs, the trim unit and its law over the
  corners are unchanged, while 11 uA less flows at both lengths. The core diode is now the
  size of one output half. The same operating point draws 515 and 293 uA.
- **Result.** ``power`` at tt reads 0.6519 mW at 8 points, 0.3688 mW at 16 points, ratio
  0.5658, 5.7 % under the limit (``signoff sim``, tt, schematic with the drawn cell extracted). In the same check the other benches held: ``startup`` at the three
  corners (dead state 0.10 to 0.19 us, ramps settled), ``stability`` at tt (OTA 86.0 deg,
  common-mode loops 68.8 deg, level loop 74.0 deg, headroom at least 0.072 V), ``reset`` at
  the three corners (at most 0.0076 %), ``offset`` over two samples at tt (trimmed 0.28 and
  0.32 mV, bin 2 0.26 and 0.29 mV, readiness at most 0.013 mV) and at slow_cold (0.39 and
  0.43 mV, bin 2 0.26 and 0.54 mV, readiness at most 0.020 mV), and ``frame8`` at tt
  (43.88 dB). The offset and frame8 runs were made during the trial of the clock through
  50 ohm (simulation time, below), with 0.5 pF of clock line but for the tt offset runs. The
  planted start-up fault (injector on vbn) is still caught at every corner. The draws of
  mismatch keep their order, but the half-width devices draw wider spreads, so a sample
  before and after this change is not the same die.

Offset over corners
-------------------

The first cut missed the trimmed offset at slow_cold (2.24 mV worst of 8 samples, commit
78df512). We traced it with channel runs from the mismatch header of slow_cold sample 2 and
fast_hot sample 2, input shorted, one trim code a symbol (16, 16, 16, 8, 24) and a bin-1
carrier for the gain, once at 27 C and 1.2 V and once at the corner's own temperature and
supply. The runs are kept in these notes because they set the fix. All of them are schematic
runs of the circuit of commit fb4977e unless a line says otherwise.

- **The step did not follow the offset.** At ss the step fell from 0.459 to 0.349 mV a code
  (-24 %) from 27 C, 1.2 V to -20 C, 1.14 V, while the offset at mid-code stayed within
  0.04 mV (-1.73 and -1.69 mV in Q) and the gain within 0.5 %. At ff the step rose by 41 % to
  85 C, 1.26 V, the offset by 14 to 26 % and the gain fell by 6 %. The constant-gm current,
  which fed the DAC, moves by -19 % and +28 % between the same conditions at tt, ss and ff
  (DC runs of lufdex_bias). A code picked at 27 C therefore left a share of the untrimmed
  offset in proportion to that mismatch, 1.1 mV on a 4.7 mV sample.
- **Where the offset comes from.** With mismatch in one block at a time (mm_ok = 0 on every
  other device, ss sample 2 at 27 C, code 16), the integrator OTA gave +1.25 and -0.67 mV
  (I and Q), the multiplier cell -0.27 and +0.13 mV, and the bias, the coefficient
  generator, the multiplier's common-mode amplifier and the integrator's switches and CMFB
  under 0.01 mV each. Each run is one draw of its own, so the shares need not add up. The
  multiplier's differential output resistance at the summing nodes is 190 to 230 kohm (DC,
  ss, both supplies), about half of it the two 224 kohm sense resistors, so the OTA's offset
  voltage drives a current through it that hardly moves with temperature.
- **Fix: a trim reference with the offset's law.** The trim unit now comes from a degenerated
  PMOS pair in lufdex_bias driven by vdd/9 between two taps of the summing-node divider, with
  each PMOS in its own well. Its current difference, about 2 (vdd/9 - dV_SG)/R on an rppd,
  moves by -8 % and +9 % between the same conditions (against -19 % and +28 %), and reaches
  each multiplier as a new port ``it``. In the same channel runs on the new circuit, the step
  moves by -12 % at ss and +20 % at ff, the offset at mid-code by -3 to +2 % and +3 to +9 %.
  The remaining drift comes from the supply (the taps are a supply fraction) and from the
  DAC's own mirror chain. This changes the plan, so it went through a review of its own
  (Design review, review of the trim reference).
- **The DAC reference was still settling in symbol 0.** The corner run reads a shorted
  symbol 0, a carrier, and a shorted symbol 2. With the old DAC reference, slow_cold sample 2
  read 0.89 mV between symbols 0 and 2 at code 8. At power-up the PMOS gate capacitance lifts
  the DAC's reference line du towards vdd, and 90 nA had to pull about 1 pF down by 0.23 V,
  so du came within 1 mV of its final value only 1.6 us after the start of the ramp (DC-fed
  transient of lufdex_bias and the cell, ss, -20 C, 1.14 V), after symbol 0 had integrated.
  The units and the diode are now 2 um long instead of 4 um and the diode carries 32 units
  instead of 16, from a stack of five NMOS fingers instead of ten: du settles by 0.6 us at
  both lengths in the same run. The readiness figure (``offset.settle_mv``, row
  ``offset_ready``) is now at most 0.011 mV over the first four slow_cold samples.
- **Result.** Over the first four slow_cold samples the trimmed offset is 0.09 to 0.48 mV
  (``offset``, slow_cold, schematic, uncommitted circuit of this change); the full runs at
  every corner are in the datasheet.

Drawn multiplier
----------------

- **Row of the drawn cell.** The integration window of a symbol opens 10 ns after the clock
  edge that starts its first useful piece, and the coefficient lines start to move up to 3 ns
  after that edge (clock-to-quad delay at slow_cold, design review R3). The drawn cell
  therefore has 7 ns from the edge of its coefficient lines. Any differential output current
  still missing after that is integrated inside the window as an error of that piece's
  charge. The SNDR budget gives 40 dB to coefficient lag and delay inside the window, so the
  missing charge must stay below 1 % of the charge of a full-scale piece (50 ns at 8 points).
  ``mult_settle`` steps the coefficient from zero to full scale on the clock edge that
  releases the integrator's reset, with 0.3 V at the input, and integrates
  abs(I_diff - I_final) from 7 ns after the line edge to the end of the half piece (row
  ``mult_late_charge``, at most 1 %).
- **Settling on the first floorplan.** The extracted cell first gave 0.35 % of late charge and
  12.3 ns to 1 % at tt, against 5.1 ns for the schematic without wire loads. Most of it was
  the capacitance of the trim DAC's unit nodes, which follow the summing nodes through their
  switches. They now have a short channel of their own, and the tracks of each differential
  pair are spread out (``mult_settle``, extracted, before the DAC change of this work).
- **First DRC pass.** NW.e (well enclosure of the ties), M2.d and M3.d (minimum area of
  isolated via pads) and M2.b (a notch where dummy gates are tied to their source). The wells
  were widened, the pads lengthened, and the tie made the full height of the gate pad.
- **Narrow DAC fingers.** With the 0.25 um unit fingers, 63 contacts fell short of the metal1
  minimum area (M1.d). Widening the metal1 across the diffusion then made notches against the
  tie strips of the dummies and came within 0.18 um of the gate contact above (M1.b). The
  metal1 of untied contacts of fingers under 0.4 um is now lengthened downwards, away from
  the gate contact.
- **Bench run time.** ``mult_settle`` first took 14 minutes a corner. A 0.5 ns step brought it
  to 3.5 minutes with the same figure, and KLU to about 1.3 minutes, because the coupling
  capacitors of the extracted cell made the default solver's factorisation most of the run.
- **Extracted cell in the channel runs.** With the extracted cell in the channel
  configuration, ``reset`` at tt did not finish within 30 minutes, and with KLU it took
  13.7 minutes against 2.9 minutes for the schematic (``reset``, tt, machine shared with
  other runs). Magic's netlist has one device a finger and keeps the 83 shorted dummies, 327
  transistors against the schematic's 80. The channel runs now simulate the same extraction
  with the fingers of each device merged into one device and the dummies left out
  (``tools/merge_fingers.py``, ``make merged``), which keeps every extracted capacitance and
  every rppd segment. Without KLU its coupling capacitors made the factorisation 444 s of a
  600 s one-symbol run, and with KLU the run took 78 s against 68 s for the schematic with
  estimated wire loads. The drawn cell's own row is still judged on Magic's netlist.
- **Offset of the drawn cell.** On the same one-symbol shorted run at tt (nominal, trim code
  16) the extracted cell reads 2.45 mV of output bin against 1.97 mV for the schematic with
  wire loads. The extra charge comes in through the coupling capacitors between the chop
  lines and the outputs.

Solver and corners
------------------

- **'timestep too small' at looser tolerances.** reltol 2e-3 with vntol 10 uV took 31 % fewer
  Newton iterations than 5e-4 on a two-symbol run at tt, but stopped at a clk edge in two of
  eight slow_cold offset runs. gmin raised to 1e-10 did not cure it, and reltol 1e-3 or the
  trapezoidal method did. The channel runs now start at reltol 1e-3 (19 % fewer iterations
  than 5e-4, shorted bins within 0.2 uV).
- **Start-up without the injector.** From the dead state with the injector removed (a copy of
  the netlist, ``make no-injector``), the core left it in 2.11 us at tt and 0.30 us at
  fast_hot, and did not leave it within 20 us at slow_cold. On the present circuit, with the
  core at half its current, the same run gave 5.31 us at tt, 0.60 us at fast_hot, and again
  no start within 20 us at slow_cold (``make no-injector``, schematic of the bias block, run
  after the clean-clone CI of commit 871034e). So the start-up branch is needed,
  and the planted fault of the start-up bench (the injector wired to vbn) is caught by the
  dead-state row at every corner.
- **Crossed corners.** ``make crossings`` ran the block benches and the short channel benches
  at eight crossings on the circuit of commit c867d10, before the headroom and trim changes
  (Crossed corners). Phase margins, reset and start-up held wherever the benches ran.
  The OTA's and the coefficient generator's headroom failed there as at the locked corners,
  the multiplier's fell to 44 mV at ff, 85 C, 1.14 V and the bias's to -9 mV at ss with bcs
  passives, 85 C, 1.14 V. The stability deck at sf and fs at -20 C fell back to a transient
  operating-point search and did not finish in 30 minutes, and the reset deck at sf, -20 C
  stopped on 'timestep too small' at clk. These are listed in ``signoff/pending`` until the
  crossings are run again on the final circuit.
- **Crossed corners on the present circuit.** ``make crossings`` ran again (one configuration
  a crossing, six runs at a time) on the circuit of commit d0a828d; the table in
  Crossed corners names commit 77f6eab, which changed only documents and the pending
  list after it. signoff labels these runs "schematic", but the drawn cell is its extraction
  in every bench that includes the channel. ``mult_dc`` at sf, -20 C, 1.14 V was stopped
  after 17 minutes, as it fails at every other corner. ``stability`` met every row at tt, ff at -20 C and 1.26 V, ff with wcs passives
  at 85 C and 1.14 V, and fs at -20 C and 1.14 V (OTA at least 84.8 deg, common-mode loops at
  least 61.7 deg, level loop at least 68.6 deg, headroom at least 0.053 V); at ff, 85 C,
  1.14 V the multiplier's headroom was 0.0499 V against 0.05 V; at ss with bcs passives, 85 C,
  1.14 V the bias's headroom was -0.027 V and the level loop's unity gain was not found at
  8 points; at fs, 85 C, 1.14 V the level loop's unity gain was not found at either length
  (every other figure there met its row); sf at 85 C and 1.14 V met every row; at ss, 85 C,
  1.14 V and at sf, -20 C, 1.14 V the deck had not finished after 30 minutes. ``reset`` ran at
  nine crossings, and at ss, 85 C, 1.14 V the trapezoidal rule stopped at inp at 0.46 us.
  ``mult_dc`` cannot run on the extracted cell, because its device probes name the
  schematic's devices.

Simulation time
---------------

The clean-clone CI run of commit 61f21e0 took 430 core-minutes against a budget of 200, most of
it in the channel runs of the offset benches. We looked at where a channel run's time goes
before cutting anything.

- **Where the time goes.** A one-symbol shorted run at tt (1.6 us of circuit time, 32 clock
  periods) spent 89 % of its time loading the 536 PSP transistors of the channel, 222 of them
  in the gates inside the blocks, at about four Newton iterations a time point. The time
  points bunch in the 3 ns after each clock edge, where those gates switch: about 45 of the 55
  points of each half period. Steps there are 10 to 30 ps long.
- **Knobs that did nothing.** trtol 1, 20 and 50 gave the same time points to the last one,
  because ngspice reduces trtol to 1 for a deck with XSPICE devices. bypass, itl4 and newtrunc
  changed nothing either, and a 5 or 10 ns maximum step made Icarus report 'time reversal'.
  Faster clock edges (0.2 ns) or a later sequencer output did not save time.
- **Integration method.** The same run, two symbols (shorted, then a bin-1 carrier), at tt and
  slow_cold, eight runs sharing the machine (output bins in mV, one sample of circuit time):

  .. list-table::
     :header-rows: 1

     * - Options
       - tt time (s)
       - tt shorted
       - tt carrier
       - slow_cold time (s)
       - slow_cold shorted
       - slow_cold carrier
     * - gear, reltol 1e-3
       - 206
       - 1.9484
       - 106.631
       - 222
       - 1.2734
       - 84.323
     * - trap, reltol 1e-3, chgtol 3e-14
       - 123
       - 1.9578
       - 106.627
       - 129
       - 1.2838
       - 84.316
     * - trap, reltol 1e-3, chgtol 5e-14
       - 103
       - 1.9195
       - 106.611
       - 116
       - 1.2807
       - 84.300
     * - gear, reltol 1e-3, chgtol 5e-14
       - 152
       - 1.9597
       - 106.621
       - 149
       - 1.2993
       - 84.299

  A one-symbol run at gear, reltol 1e-4 read 1.9483 mV. chgtol 1e-13 moved the shorted bin by
  4 % and was not taken. The channel runs then took trap, reltol 1e-3 and chgtol 3e-14 (under
  1 % of the shorted bin, 0.01 % of the carrier's), until the stalls below. The offset bench at tt over two samples
  read the same figures to within 0.4 uV before and after this change (trimmed 0.2520 to
  0.4303 mV against 0.2523 to 0.4306 mV, bin 2 0.3114 to 0.3934 mV against 0.3111 to
  0.3937 mV; ``signoff sim signoff/lufdex.toml offset --corner tt --samples 2``, schematic with
  wire loads). The power deck stopped at a clk edge with trap even with gmin raised.
- **KLU.** The same one-symbol run took 125 s with the default solver and 68 s with KLU
  (schematic with wire loads, two runs side by side).
- **'time reversal'.** With trap, one slow_cold trim run in four stopped with Icarus reporting
  'time reversal': ngspice rejected a step that had ended on a clock event at the analog
  clock's mid-edge, and the co-simulated sequencer cannot run backwards. The clock events now
  fall where each analog edge starts, after the quiet half period, with the sequencer's outputs
  delayed by the half edge, so they still switch 200 ps after the edge's 50 % point. A run that
  still stops so is run again at the next solver options.
- **Trapezoidal stalls at clk.** In the first whole run with trap, two of eight tt trim runs
  and one of three frame8 runs stopped on 'timestep too small' with clk as the trouble node,
  and were run again with gear. The bench drove clk through 50 ohm into a few femtofarads of
  gates, a node of a few picoseconds that trap cannot step over. With the clock source on clk
  directly, one of those trim runs (tt, seed 5) ran through and read -19.750 and 12.472 mV at
  codes 8 and 23 against -19.743 and 12.543 mV from its gear rerun.
- **Trapezoidal stall at inp.** A 16-point trim run (tt, seed 1) then stopped at 4.81 us with
  inp, the input node behind 1 kohm, as the trouble node, in every repeat. With xmu 0.45,
  which damps the trapezoidal rule slightly, it ran through and read -18.851 and 19.138 mV at
  codes 8 and 23, against -18.850 and 19.179 mV from gear (xmu 0.4: -18.806 and 19.114 mV).
  The reset deck keeps trap with xmu 0.45, which passed at every corner.
- **Clean-clone run of commit 755a624.** The first whole CI run on the extracted cell, with
  the trapezoidal options above, stopped six of its 68 channel runs on 'timestep too small',
  five of them at inp, the input node behind 1 kohm, and one at a node of the bias core, some
  late in the run (frame8 at tt at 7.79 us). Each was run again with gear, and one of those
  stopped at inp again and finished at reltol 1e-4. frame8 at fast_hot, run again with gear
  after its stall, did not finish within the bench's 40 minutes on the shared machine. The
  power deck, which had taken the same trapezoidal options, stopped inside the gate-level
  sequencer at 1.21 us, so its figures in that run are void. The channel runs are back to gear
  at reltol 1e-3, now with KLU, and frame8 has 60 minutes. inp is stiff for both methods: the
  drawn cell couples the chop and coefficient edges into it through its extracted
  capacitances.
- **Power deck.** Back at gear, reltol 1e-4 with gmin raised, KLU and the clock source on clk,
  the power deck read 0.6647 and 0.3839 mW (ratio 0.5775) on the circuit of commit 755a624
  (``signoff sim``, tt), but on the circuit with the level loop's zero it stopped inside the
  gate-level sequencer at 3.61 us, in the 16-point run. It is now a command bench
  (``python3 -m lufdex.bench power``, ``lufdex/power.py``) that runs the deck once a length
  and runs a length that stalls again with the next options of a ladder (cshunt 1 aF, then
  rshunt 1 Tohm as well), as the channel runs do. On the present circuit, with clk driven
  directly, both lengths ran through at the first options, in 13 and 19 minutes. At reltol
  1e-3 with a 5 ns maximum step both lengths stopped inside the sequencer (node
  abc_1030_new_n46, at 1.31 and 2.41 us), so the deck keeps reltol 1e-4 and the 1 ns step.
  The step has since grown to 5 ns at reltol 1e-4 (power run time, below).
- **Clock through 50 ohm, tried again.** The specification asks every bench to feed its
  clocks through a real source impedance, and the channel runs, the power deck and the reset
  deck have driven clk straight from the pulse source since the trapezoidal trial. With 50 ohm
  back and gear, one of four trim runs at tt stopped at a falling clk edge (sample 1, at
  2.08545 us, trouble node clk, timestep 6e-21 s), and the power deck stopped both of its
  first 16-point runs at clk (reltol 1e-4 with gmin 1e-10 at 2.51 us, and with cshunt 1 aF at
  2.76 us). itl4 = 50 stopped the trim run at the same instant. The same trim deck ran through
  with 0.5 pF of clock line on clk, with cshunt 1 aF and with clk driven directly, and the
  three read the bins of codes 8 and 23 within 10 uV of its rerun at reltol 1e-4 (-26.360 and
  10.802 mV in I with 0.5 pF, -26.355 and 10.795 mV from the rerun). With the 0.5 pF the
  reset deck then stopped at tt, 8 points, at 1.01058 us, at clk again, and abstol 1e-10,
  vntol 10 uV or rshunt 1 Tohm each let that deck run through, as did the deck without the
  0.5 pF or without the 50 ohm; leaving gmin at its default did not. So the stop moves from
  edge to edge with any change of the numbers, and none of these options removes it. The
  benches drive clk directly again, which keeps clk out of the Newton solution. Through
  50 ohm into the channel's clk wire and two inverter inputs the clock would lag by a few
  picoseconds on its 1 ns edge. The departure from the specification is listed in
  ``signoff/pending``.
- **Maximum step.** ``tran 1n`` lets the step grow to 1 ns at most, and a quarter of a
  channel run's time points fell in the quiet halves of the pieces, one a nanosecond. On a
  four-symbol offset corner run at tt (nominal, code 16, extracted cell), a 5 ns maximum step
  cut the time points from 12789 to 10774 and the run from 368 to 339 s (10 ns: 336 s), and
  moved the bins by at most 2.5 uV of 2.45 mV shorted and by 0.07 % of the carrier. The
  channel runs take 5 ns. The earlier trial of 5 and 10 ns, which Icarus stopped with 'time
  reversal', had the clock events at the mid-edge; they now fall where each edge starts.
- **Runs a sample.** The trim's check run with the chosen codes gave no figure and is gone.
  The clock now starts when the supply has ramped, so the six clock periods of the ramp no
  longer cost edges, while the 16 reset cycles after it are unchanged.

Headroom
--------

- **Coefficient string sink.** Its V_DS is the foot of the string, V_c - V_SG(line follower) -
  a/2, only 60 to 120 mV over the corners against a V_DSAT of 0.10 to 0.15 V, worst with fast
  NMOS and slow PMOS at 85 C. No sizing gave the missing 0.14 V, so the sink became an 18 kohm
  rppd foot lifted by a PMOS injector from vdd, and a level loop (a copy of the replica current
  against a fixed sink on node ``level``, 0.26 pF to vdd as its dominant pole) sets the
  injection so that the replica still carries the quad's current. The string current fell
  from 5.8 to 3.0 uA.
- **Slow coefficient settling.** The first foot version, with a 1.7 uA string, slowed the 1 %
  settling of the coefficient lines from 2.7 to 14 ns, because the taps recover slowly from
  the switch kicks through the larger string resistance. At 3 uA it is 9.2 ns at 8 points and
  10.7 ns at 16 points (``coeff_tran``, tt).
- **Replica current 20 to 30 % high.** The uncascoded reference sink on ``level`` followed its
  drain voltage, which moved V_c by 12 mV. A cascode on the PMOS bias line (XMK2) fixed it.
- **Level loop margin at the crossings.** The stability bench opens the level loop at the
  injector's gate. With 0.26 pF alone on ``level``, the loop met its row at the locked corners
  but gave 51.9 deg at sf, -20 C, 1.26 V. There the slow replica NMOS and the fast injector
  PMOS raise the unity-gain frequency from about 1.4 to 2.4 MHz, close to the second pole.
  That pole is the string foot, 18 kohm against the 1.8 pF of the decoupled taps, near 5 MHz.
  Doubling XCY to 0.52 pF gave 64.2 deg there, but it halves the loop's bandwidth, and V_c
  then took 1.41 us at tt and 1.52 us at slow_cold to settle within 0.1 % after power-up,
  past the start of symbol 0 at 1.1 us (bias and coefficient generator alone, see below).
  XCY is now 0.18 pF in series with XRZ, 154 kohm of rppd, whose zero near 6 MHz cancels the
  foot's pole. Both time constants are rppd against cmim, so the zero follows the pole over
  the passives' corners (sf, -20 C, 1.26 V gave 64.8 deg with wcs passives and 65.0 deg with
  typical ones, level loop alone).

  .. list-table::
     :header-rows: 1

     * - Corner
       - Phase margin, 0.26 pF (deg)
       - Phase margin, now (deg)
       - V_c settling, 0.26 pF (us)
       - V_c settling, now (us)
     * - tt
       - 66.2
       - 73.9
       - 0.77
       - 0.64
     * - slow_cold
       - 59.6
       - 69.7
       - 0.97
       - 0.72
     * - fast_hot
       - 77.4
       - 82.2
       - 0.75
       - 0.73
     * - sf, -20 C, 1.26 V
       - 51.9
       - 65.0
       - -
       - -
     * - fs, -20 C, 1.26 V
       - 66.4
       - 74.0
       - -
       - -

  The phase margins are the worse of both lengths, from ``signoff sim signoff/lufdex.toml
  stability`` on the schematic. The crossings ran in a configuration under ``build/`` that
  includes the sign-off configuration and adds the corners, as ``make crossings`` does. With
  0.26 pF the deck's own operating point failed at sf, -20 C, so its 51.9 deg came from a
  copy started from the slow_cold operating point. Now it converges there. At fs, -20 C it
  still falls back to a transient search, so both fs figures come from the level loop with
  the bias and the coefficient generator alone, opened as in ``stability``. That deck read
  every other corner within 0.01 deg of the whole one.

  The settling time runs from t = 0 until V_c stays within 0.1 % of its value at 5 us, in a
  deck outside CI that powers the channel core as the channel runs do (0.3 us ramp, clock
  from 0.31 us, sequencer outputs held as in reset). The coefficient lines settle with V_c,
  within 1 ns. The 0.52 pF figures come from the same deck with the bias and the coefficient
  generator alone, which read the 0.26 pF circuit within 6 ns of the whole core.

  The other benches barely moved. ``reset`` at the locked corners kept its residual at
  0.0063 % at most, and ``coeff_dc`` at tt gives the same V_c (0.5508 V) and full scale
  (60.61 mV against 60.60 mV). ``startup`` at tt is unchanged. In ``coeff_tran`` at tt the
  1 % settling of the lines at 16 points fell from 10.7 to 9.2 ns.
- **OTA fold sources and sinks.** Their V_DS is the difference of two V_SG (or V_GS): the
  cascode-bias diode's and the cascode's. The long diodes lost more V_SG than the cascodes when
  the bias halved, so the fold sources sat at 0.16 V at 16 points against a V_DSAT of 0.18 V.
  The diodes are now short devices (0.5u/0.2u and 0.8u/0.5u), whose threshold step gives most
  of the offset, and the fold sources, sinks and cascodes are twice as wide (the input pair is
  unchanged). Every printed OTA path now has at least 69 mV (``stability``, three corners, both
  lengths).
- **Reset bench stopped at a clk edge.** With 0.4 pF on ``level``, the reset bench at tt, 8
  points, stopped on 'timestep too small' at 585 ns. Each half of the change passed alone, so
  it is the solver at a clock edge. With 0.26 pF it passes.

Clock driver
------------

- **Clock through a kit buffer.** Every bench now drives clk from ``sg13g2_buf_4`` at
  transistor level, fed by the pulse source, on a supply source of its own (``clkdd`` at the
  corner's vdd), as the last buffer of a clock tree would on a chip. Its supply current stays
  out of the channel's, so the power rows still count the channel alone. The buffer replaces
  the 50 ohm source that stopped gear at clk edges, because its output is a node driven by a
  gate and not a few picoseconds behind a resistor. No channel run of the step trials or of
  the clean-clone run of commit 264c088 stalled. The pending row clock_source is gone.
- **Cost of the buffer.** Its output edge is sharper than the 1 ns pulse, and a two-symbol
  trim run at tt (nominal, xtrtol 1) took 5953 accepted time points against 5296 in the
  profile of the same deck with clk driven directly. At xtrtol 3 with the loose tolerances
  below, the same deck took 3111 accepted points and 16,695 Newton iterations with
  ``sg13g2_buf_4``, 2905 and 15,015 with ``sg13g2_buf_1``, and 2181 and 10,967 with clk
  driven directly (``sg13g2_buf_4`` from the step trials, the others hand runs of the same
  deck on a shared machine). The weaker buffer saved 10 % of the iterations, and we kept
  ``sg13g2_buf_4``.
  The buffer's edges are now a large part of a channel run's cost (``signoff/pending``,
  ci_time).
- **Mismatch samples moved.** The kit's mismatch draws follow the order in which devices are
  instantiated, and the buffer's four transistors come ahead of the channel in the channel
  decks. So every offset sample of the run of commit 264c088 is a new draw, not the sample of
  the same number before. With the buffer placed after the channel, the trim run of
  fast_hot sample 3 read -35.42 and 28.53 mV in I at codes 8 and 23 against -36.64 and
  20.11 mV in that run (hand run of its deck, ``build/steps/order``). That, and not the step
  control, is why the worst trimmed offset at fast_hot went from 0.43 to 0.61 mV and the
  worst untrimmed offset from 2.29 to 5.06 mV between the two runs. We kept the buffer where
  it is, because neither order is more right than the other.
- **Block benches.** The integrator decks and ``mult_settle`` take the same buffer, the
  static clock of ``integ_ac`` too. The integrator figures moved by at most 0.01 % (idd8
  137.53 to 137.54 uA, cm_start 0.3268 to 0.3264 V, r_out 103.53 to 103.51 ohm, schematic
  block benches at tt, before and after the change) and the drawn cell's row by at most
  0.0011 % absolute (0.166253 to 0.165188 % at slow_cold, ``mult_settle`` on the extraction).

Block benches on the drawn cell
-------------------------------

- **Device probes on an extraction.** The channel configuration simulates the drawn cell from
  its extraction, whose devices are renumbered, so every device probe of ``mult_dc`` printed
  'RHS ... invalid' and G8, G16/G8, the margins and the trim unit were never computed. The
  deck now holds 17 replica devices at the cell's own net voltages by controlled sources, as
  the stability bench does, and reads V_DSAT and currents from them. G8, G16 and the trim unit
  come from ammeter currents. On the schematic at tt the new deck read every figure of the
  old probes within 6e-12 V and 1e-19 A.
- **mult_dc run time.** The default solver spent 80 % of a run factorising the extraction's
  coupling capacitors. With KLU the tt run takes 31 s instead of 3 min 56 s, with the same
  figures. This was also why the run at a crossing did not finish. At fast_hot every
  operating point needs source stepping and the run takes 97 s.
- **Errors that pass.** signoff voids a run on an ngspice error line and on a failed measure
  that another line reads, but a failed measure that no line reads prints ``none`` and the
  run passes. ``lufdex/runlog.py`` reads each block bench's log after the run (``post``) and
  fails it on any error line, failed measure, invalid probe or missing vector. It is on every
  block bench and on ``reset``.
- **Where they run.** No block bench has a row, so they left the sign-off configuration for
  ``tools/blocks.toml``, which ``make blocks`` runs at the locked corners. The drawn cell's
  extraction against its schematic (``signoff sim tools/blocks.toml mult_dc``, tt): G8 23.787
  against 23.918 uA/V, G16/G8 0.50173 against 0.50285, trim unit 5.961 against 5.962 nA,
  tail, sink and fold margins within 5 mV, deviation from a straight line 3.871 against
  3.967 %.
- **make blocks.** At commit de142d8 ``make blocks JOBS=4`` ran every block bench at the three
  locked corners, with no error and every log check passed, in about 17 minutes beside
  three other runs.

Stability and power run time
----------------------------

- **Stability.** Every ``ac`` analysis solves the operating point again, and the deck runs
  one ``op`` and eight ``ac`` at each length. None of these 18 solves converges by plain
  Newton iteration: at tt each one goes through dynamic gmin stepping, true gmin stepping and
  source stepping, and at the extremes dynamic gmin stepping finishes. With the default
  sparse solver one such solve at tt took 2004 iterations and 208 s, 73 % of it in
  factorising the two copies of the drawn cell's extraction. The deck now carries
  ``.option klu``, and the same solve takes 16.5 s. The deck runs no ``.noise``, which KLU
  breaks. The AC sweeps themselves take about 7 s of a run.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Default solver (s, one core)
       - KLU (s, one core)
     * - tt
       - 1405
       - 280
     * - slow_cold
       - 765
       - 125
     * - fast_hot
       - 569
       - 175

  All 65 printed values are the same to the printed digits at tt and slow_cold. At fast_hot
  KLU took another stepping path at 8 points, and headroom_coeff_v moved by 0.3 uV and the
  level loop's phase margin by 0.0014 deg (``signoff sim signoff/lufdex.toml stability``,
  folders ``stab_ref_*`` and ``stab_klu_*`` of the run that made the change). We tried
  gminsteps=0 (no operating point at slow_cold), noopiter, more nodesets, rshunt and itl1
  on the operating point alone, and none let plain Newton iteration converge.
- **Power run time.** The deck now starts the clock when the supply ramp ends and releases
  reset after 4 clock cycles instead of 16, with the carrier delayed by those 4 pieces so
  that it meets the measured symbol at the same phase. The window is still one running
  symbol. The maximum step is 5 ns, at reltol 1e-4. At tt p8 moved from 0.650501 to
  0.650895 mW, p16 from 0.368138 to 0.367827 mW and the ratio from 0.56593 to 0.56511, and
  the bench took 1130 s of one core against 2036 s (``signoff sim signoff/lufdex.toml power
  --corner tt``). The 5 ns step alone saved 3 % at 8 points and 8 % at 16 points, because
  most of a clock cycle's 250 or so points fall at its edges. The datasheet still asks for
  16 reset cycles before a bin is read, because the bins need them and the supply current
  does not.
- **Start-up run time.** With every bias output loaded by its receivers and both lengths
  run, the start-up deck takes steps of up to 100 ns in the quiet forced-start run and 50 ns
  on the 100 us ramp. Every figure matched the same deck at 10 ns steps at the three locked
  corners (``signoff sim signoff/lufdex.toml startup``, commit 38d3f31, schematic of
  lufdex_bias), and the bench takes under a core-minute a corner.
- **Power at reltol 1e-3.** With the clock buffer's 0.2 ns input edges the deck ran through
  at reltol 1e-3 (cshunt and gmin as before) at both lengths, where it had stopped inside
  the sequencer at 1 ns edges. It read 0.651827 and 0.368295 mW (ratio 0.56502) against
  0.650963 and 0.367849 mW (0.56508) at reltol 1e-4, and every block's share within 0.1 uW,
  in 270 and 526 s of one core against about 540 and 1250 s (hand runs of the decks of
  ``signoff sim signoff/lufdex.toml power --corner tt``, commit aa6e938, drawn cell
  extracted, other blocks and the sequencer's kit cells schematic, on a shared machine). The
  ladder now starts at reltol 1e-3 and falls back to reltol 1e-4. cshunt is still needed:
  without it the 8-point run at reltol 1e-4 stopped on 'timestep too small' at 0.96 us at
  the clock buffer's inner node (xclkbuf.net1) with the 0.2 ns edges as well.

Step control
------------

ngspice sets trtol to 1 in any deck with an XSPICE device and ignores ``.option trtol``, so
the channel runs stepped at trtol 1 whatever the deck asked. ``set xtrtol=N`` before the
analysis keeps N. We chose each channel bench's step control and tolerances from trials
against the same bench at xtrtol 1 with the default tolerances, the settings every channel
run had before, and for the 8-point frame against xtrtol 1 at reltol 1e-4. Each trial is a bench of ``tools/steps.toml`` (``python3 tools/step_check.py
BENCH XTRTOL [loose]``), run nominal at the three locked corners with the clock buffer in
place, with "loose" standing for chgtol 3e-14, abstol 1e-10 and vntol 1e-5
(``channel.LOOSE``). The bounds were 10 uV input-referred on every shorted bin (both trim
codes of the trim run and the shorted symbols of the corner run), 0.1 % on the carrier's
gain and 0.1 dB on the frame's SNDR. Bins are referred to the input through the reference
run's gain. The table below is written by ``tools/step_table.py``; its time points are the
accepted points of the trim run and of the main run. The 16-point frame ran at tt alone,
where its row is.

.. include:: step_control_table.rst

- **Trim runs.** At 8 points xtrtol 3 with the loose tolerances moved the trim bins by at most
  7.9 uV (fast_hot) and xtrtol 2 by 5.0 uV. With the 1 ns clock edges xtrtol 3 had moved a
  trim bin by 11.3 uV at fast_hot. The trims of the 8-point offset and frame benches take
  xtrtol 3 and the 16-point trims xtrtol 2 (4.1 uV), all with the loose tolerances. The
  model bench keeps xtrtol 2, the setting its row was compared with.
- **Offset corner runs.** At 8 points xtrtol 3 with the loose tolerances moved the shorted
  bins by at most 8.4 uV and the gain by 0.022 %, and took 9 to 14 % fewer Newton iterations
  than xtrtol 2 (21,459 against 24,964 in the corner run at slow_cold). At 16 points xtrtol 2
  moved them by at most 4.5 uV and the gain by 0.006 %. The 8-point offset bench takes
  xtrtol 3 and the 16-point one xtrtol 2, for both runs.
- **8-point frame.** Against xtrtol 1 at reltol 1e-4, the frame run at xtrtol 2 and reltol
  1e-3 read the SNDR 0.095, 0.071 and 0.196 dB low at tt, slow_cold and fast_hot, so it
  misses the 0.1 dB bound at fast_hot, where it had been within 0.055 dB with the 1 ns edges.
  Tighter settings did not close in on the reference: reltol 5e-4 at xtrtol 2 read 0.180 dB
  high at tt, 0.185 dB low at slow_cold and 0.400 dB low at fast_hot, and reltol 3e-4 read
  0.163 dB high, 0.056 dB low and 0.052 dB low, for about 47 % more iterations (hand runs of
  the frame bench with those options for the frame run alone, circuit of commit aa6e938,
  drawn cell extracted, other blocks schematic). The frame's SNDR therefore
  carries 0.2 to 0.4 dB of numerical scatter at these tolerances, against more than 13 dB of
  margin on its row. The frame run keeps xtrtol 2 at reltol 1e-3, within 0.25 dB (1 % of the
  row's limit) of the reference at every corner, and the 0.1 dB bound stays missed at
  fast_hot.
- **16-point frame.** At tt, xtrtol 5 with the loose tolerances moved the SNDR by 0.042 dB and
  the gain by 0.012 %, and cut the frame run from 263,914 to 120,253 Newton iterations. The
  frame run takes xtrtol 5 with the loose tolerances, and the trim run xtrtol 2. Its row is
  at tt alone, and ``make frame16-corners`` runs it at the extremes with settings that were
  not compared there.
- **What was not tried.** Per-corner settings, and any mismatch sample: every trial ran
  nominal, while the offset rows run 8 samples. A run that stalls still falls back to the
  reference settings and the solver ladder.
- **Runs.** The table comes from ``signoff sim tools/steps.toml`` of the benches in
  ``make step-check`` on the circuit of commit aa6e938, the first with 0.2 ns clock edges
  (drawn cell extracted, other blocks schematic), on a machine shared with other runs, so only time points and iterations are given. The
  settings tried with the 1 ns edges (xtrtol 1 and 5 with the loose tolerances, the frame
  at xtrtol 1 and reltol 1e-3) chose the same settings except the 8-point trims.

Channel run cost
----------------

A channel run's time is Newton iterations times the load of every device. A profile of the
trim deck of tt sample 1 from the clean-clone run of commit 264c088 (``perf`` over its first
60 s, xtrtol 2 with the loose tolerances) put 50 % of the CPU in the PSP model's evaluation
and loading, 14 % in the maths library's pow, log and exp (mostly for PSP), 4 % in the rppd
model (r3_cmc) and 24 % in ngspice itself. ngspice's own accounting of the whole deck gave
152 s of 180 s to loading the matrix and 3.4 s to solving it, 7.7 ms a Newton iteration. The
iterations gather at the clock edges, about 270 in each half period, while the quiet 20 ns
that follow take about six time points.

We tried every cut below on that deck, with the trim bins at codes 8 and 23 compared with the
deck as CI ran it (input-referred through the corner's gain). Only the Newton iterations are
compared, because the runs shared the machine.

.. list-table::
   :header-rows: 1

   * - Change
     - Newton iterations
     - Largest bin change (uV)
   * - none (xtrtol 2, loose tolerances)
     - 19,779
     - 0
   * - trapezoidal rule, xmu 0.45
     - 16,689
     - 15.7
   * - extracted capacitors under 0.1 fF left out (722 of 1489)
     - 19,736
     - 7.2
   * - gear with maxord 3
     - 19,779
     - 0
   * - ramp and reset cycles at xtrtol 7, then xtrtol 2 (stop and resume)
     - 18,732
     - 1.5
   * - ramp and reset cycles at xtrtol 4, then xtrtol 2
     - 18,605
     - 0.9
   * - clock pulse as a behavioural source, which sets no breakpoints
     - stopped at inp at 0.706 us on 'timestep too small'
     - none
   * - clk driven directly, no buffer (a reference only, the mismatch draws move)
     - 15,637
     - none

- **Clock buffer input edge.** The pulse source fed the clock buffer with 1 ns edges, slower
  than a clock-tree stage gives, and the buffer spent them in its high-gain region. With
  0.2 ns edges (``EDGE_S``, and the sequencer's output delay kept at 200 ps after the
  edge's 50 % point) the same trim deck took 15,792 Newton iterations against 19,779 and
  moved its trim bins by at most 8.6 uV. Over the first two mismatch samples of ``offset`` at
  each locked corner (``signoff sim signoff/lufdex.toml offset --samples 2``, commit
  aa6e938, against the clean-clone run of commit eea3202, both with the drawn cell extracted
  and the other blocks schematic) the trim runs took 15 to 20 %
  fewer iterations, and the corner runs 19 % fewer at tt, 10 to 14 % at fast_hot and under
  2 % at slow_cold. The row figures moved by at most 9.2 uV (trimmed_mv, tt sample 2), 5.4 uV
  (trimmed_bin2_mv), 2.4 uV (settle_mv) and 5.3 uV (untrimmed_mv), the gain by at most
  0.07 %, and one trim bin by 14.7 uV (tt sample 2, code 8, I) without changing a code.
  ``reset`` read 0.00056 % at tt against 0.00058 %, and ``power`` 0.650963 and 0.367849 mW
  against 0.650912 and 0.367836 mW. The power, reset and model decks take the same edges.
- **Non-overlap generators.** Each integrator's CMFB has its own non-overlap generator of
  twelve kit cells, and they switch at every edge. On hand-run copies of the same trim deck
  with the 0.2 ns edges (15,924 iterations; drawn cell extracted, other blocks schematic), generators with two delay inverters a phase instead of four took
  14,454, one generator of four shared by both integrators 16,356 (26 fewer devices to
  load), and one shared generator of two 14,895 (34 fewer). These change the CMFB's
  non-overlap and its phase wiring for at most a tenth of the run time, so they were not
  taken.
- **Reset cycles.** With 8 or 12 reset cycles instead of 16, the trim run and the corner run
  of sample 1 at each locked corner moved the trim bin at code 8 by up to 32 and 12.6 uV and
  the bin of symbol 0 by up to 24 and 8.4 uV (hand runs of the signoff decks through
  ``lufdex.channel``). The channel still settles at the microvolt level after 12 cycles, so
  the 16 cycles stand.
- **What settles in the reset cycles.** A hand run of the trim deck of tt sample 1 from the
  clean-clone run of commit eea3202 with reset held for 3.2 us (0.2 ns clock edges, drawn
  cell extracted, other blocks schematic, node voltages averaged over each clock period)
  shows what still moves. The output common-mode reference vcm_out, a divider of about 84 kohm
  with 1.5 pF, settles with a time constant of about 0.22 us and is still 5.0 mV from its
  final value when the 16 cycles end at 1.11 us, and the integrators' output common mode
  follows it (8.2 mV). The summing nodes and the multipliers' common-mode loops are 0.7 to
  0.9 mV off, the OTA bias 72 uV, the DAC reference du 5 to 8 uV and the coefficient lines
  12 uV. The bins see these only through mismatch, which is why fewer cycles move them by
  tens of microvolts and why ``offset_ready`` reads up to 0.028 mV. The OTA bias moves with
  vcm_out, because the CMFB's sampling capacitors hang between the two. With the vcm_out
  divider at half its resistance (13 rppd units of 25 um instead of 50 um, about 4 uW more),
  the same run left vcm_out 0.24 mV from its final value after 16 cycles, the output common
  mode 0.56 mV, the summing nodes 0.14 mV and the OTA bias 7.5 uV. After 12 cycles it left
  1.25 mV, 3.2 mV, 0.46 mV and 44 uV, and the level loop, 0.17 mV from its final value, then
  comes next. These runs gave no bins, and the divider is not changed yet.
- **Larger steps.** A larger xtrtol cuts time points but not iterations, because each point
  then takes more of them. The corner run at xtrtol 5 took as many iterations as at xtrtol 2
  (step control, above), and the reset cycles at xtrtol 7 saved 5 %.
- **What sets the cost.** The iterations at each edge come from the switching of the clock
  buffer, the kit cells of the two CMFB non-overlap generators, the sequencer's bridges and
  the chop and coefficient switches, and every iteration evaluates every PSP device of the
  channel. Of the changes that kept the bins within 10 uV, the clock buffer's input edge cut
  up to a fifth of the iterations and xtrtol 3 at 8 points a tenth, and no other more than
  10 %. The sign-off's time is set by the circuit time its rows need: 24 offset samples of two
  runs, three 8-point frames, six 16-point offset samples and the 16-point frame, each run
  with 16 reset cycles after power-up. The clean-clone runs of commits 2bf5409, 8f3689c,
  6bbc632 and 3b1ac6e, with the same circuit and benches, took 330, 243, 117 and 137
  core-minutes (Bench times). They gave the same figures, and every bench of more than a
  core-minute took 2.6 to 3.5 times less in the third than in the first, so the spread is the
  machines' speed. The fourth ran on the same processor model as the third, and each bench
  took up to a third longer there; what made that difference was not looked into. The third
  and fourth came under the 200 core-minutes of the budget, and the first two did not: on the
  slower machines the budget is out of reach with the present channel and benches, and the
  rows and samples are locked (``signoff/pending``, ci_time). A faster common-mode reference
  would let the channel wake in fewer reset cycles (what settles in the reset cycles, above),
  which is the largest cut left.

Sequencer bench and flow
------------------------

- **Self-checking bench.** ``tests/logic/lufdex_tb.sv`` runs the model with its nominal
  values through every bin of both lengths and checks each piece's coefficients against
  cos and -sin of 2 pi n k / N, the chop and its sign, reset and valid timing, a reset in
  mid-symbol and the model's bins against a DFT computed in the bench. The bins must agree
  within 0.25 mV plus 0.1 %, under a quarter of one trim unit's share of a bin, and the
  largest difference seen was 0.0102 mV (``python3 -m lufdex.logic``, model at its nominal
  values, the same runs as below). Mutants on copies (the phase
  restarting one piece late, valid in symbol 0, chop on the rising edge, C_I 1 % high in the
  model) were all caught. The planted fault takes the Q phase a quarter turn back, so the Q
  line carries +sin (1918 failures). These counts come from ``python3 -m lufdex.logic`` on
  patched copies of the RTL and the model, made while the bench was built (commit 21533af).
- **Reset test.** It counts outputs that are X or Z after reset, so it sees a register
  without reset only when its unknown value reaches an output. The chop register without
  reset gave 234 unknown outputs, and ``started`` 400, but ``phase`` without reset gave none,
  because the first edge after reset reloads it before any output reads it (the same runs on
  patched copies). That register has its reset all the same.
- **Flow.** The platform's slow and fast libraries are characterised at 1.08 V, 125 C and at
  1.32 V, -40 C, wider than the channel's 1.14 to 1.26 V and -20 to 85 C, so the slacks are on
  the safe side. The SDC assumes that rst_n comes from a register on the same clock, that
  10 ns of the 50 ns piece covers the logic on either side, and that each output drives one
  kit gate at the end of a 20 fF wire. The worst setup path is the chop register, which
  launches on the falling edge and is timed against half a period (13.93 ns at slow, 0.090 ns
  of hold at fast, from the flow's reports on the routed layout, ``signoff sim
  signoff/lufdex.toml flow`` at commit 76c84f7 and the same in the sign-off run of commit
  eea3202).

Real-number model
-----------------

``model/lufdex_model.sv`` is the channel in real numbers around its own ``lufdex_seq``. Each
coefficient line difference is V_c + (a/2) m minus V_c - (a/2) m, with m from the select and
the sign from neg XOR chop. The product current is the multiplier's measured DC transfer at
that line difference and length, interpolated in the input and between the levels, reversed
in chopped half pieces, plus the trim DAC's (2 code - 31) I_u and a residual current. Each
integrator adds the current as charge on C_I (1 + 1/A) and stops at its swing, and it is held
at zero while rst_int is high. The integration is exact over every interval between input
events, and the noise current is redrawn every 1 ns. Without ``+lufdex_params`` the model
takes the design values.

The bench ``model`` (``python3 -m lufdex.model``) makes its block runs at the corner, writes
the parameter file, trims and runs the transistor channel on the first four symbols of the
8-point frame, and runs the model on the same input, codes and clock. It then runs the model
alone over the whole frame at input levels from -48 to +24 dB in 3 dB steps.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Deck
     - Blocks and conditions
     - Parameters
   * - ``model_coeff``
     - both ``lufdex_coeff`` lengths with quad gate loads, every select at both signs
     - V_c, a, the four inner levels
   * - ``model_mult``
     - ``lufdex_mult`` (drawn cell extracted) on ``lufdex_bias``, DC sweep of the input at
       every level, codes 15 and 16, chop on and off
     - product tables, I_u
   * - ``model_path``
     - ``lufdex_coeff`` driving ``lufdex_mult`` through the bin-1 cosine sequence with chop
       in mid-piece, 0.1 V input
     - coefficient delay, residual current
   * - ``model_chain``
     - ``lufdex_mult`` at full scale into ``lufdex_integ``, +0.1 V then -0.1 V
     - share of the product current that reaches C_I
   * - ``model_integ``
     - ``lufdex_integ`` at 100 kHz, and its OTA open-loop in DC
     - C_I, OTA gain, swing (where the gain falls to 10)
   * - ``model_noise``
     - ``lufdex_mult`` with the input shorted, .noise at full-scale and zero coefficient
     - product current noise at the bin frequency

- **Static model was 0.77 dB high.** With the DC transfer, C_I and the OTA's DC gain alone, the
  model read an RMS bin of 167.1 mV against 153.0 mV from the transistors (``signoff sim
  signoff/lufdex.toml model --corner tt``, first version; model against the schematic with
  the drawn cell extracted).
- **Coefficient delay.** The line swap at every chop edge reaches the quad about 1 ns after
  the swap at its drains, which already reverses the output, so each half piece loses about
  2 ns of full product. The model delays the coefficient that the quad sees by a figure
  fitted to the half-piece charges of ``model_path``: 0.93 ns at 8 points and 1.22 ns at
  16 points (tt). It holds the lines' settling and the quad's own lag.
- **Summing-node share.** The OTA needs an input voltage to carry the integrating current
  (about 7 mV at 2.4 uA), and the multiplier's output conductance loses current at that
  voltage. ``model_chain`` gives 0.971 of the product current on C_I at 8 points and 0.985
  at 16 points (tt). A constant-current integrator run with its summing nodes held through
  10 Mohm could not show this, because their common mode then drifted to 1.2 V.
- **Residual current after the chop.** The multiplier in DC has none at nominal, but the
  chop's switching leaves 4.2 nA at 8 points in ``model_path``, which is about what the
  transistor channel's trim left (its shorted Q bin read -0.2 mV against -1.0 mV from the
  model without it, in a hand run with a bin-0 sequence and 50 mV of DC input).
- **Agreement.** With these, the model reads 155.0 mV against 153.0 mV, 0.11 dB (row
  model_agreement, at most 0.5 dB). The four compared symbols happen to carry the same
  bin-1 sign pair, so the figure is one symbol's gain four times over.
- **Dynamic range.** The model's SNDR over the whole frame peaks at 40.9 dB at the frame's own
  level and crosses 3 dB at -39.3 dB. Above the frame it falls to about 13.6 dB and stays
  there up to +24 dB, because clipped BPSK bins keep their sign. The curve therefore never
  crosses 3 dB at its high end, and the range ends at the largest input the channel is rated
  for, 0.3 V differential peak, which is +3.4 dB against the frame's 0.203 V peak. That gives
  dr_db = 42.7 dB (stretch row, at least 34 dB). It is an estimate from .noise, because the
  model's noise is a seeded random sequence sized from the multiplier's .noise density, and
  the OTA's noise is left out. The low end is set by the trimmed offset more than by noise.

.. image:: model_sndr_level.png

SNDR against input level of the model over the 16-symbol frame, with the transistor channel's
and the model's SNDR over the first four symbols (model bench in the clean-clone sign-off run
of commit eea3202, with the same figures as the bench's own run at commit a2a9f5e: model with
parameters from block runs on the schematic with the drawn cell extracted; transistor point
from the same circuit). Drawn by ``make model-plot`` from the run's folder.

Planted fault of the model
--------------------------

- **Bias shared by both multipliers.** Our first candidate wired the Q multiplier's bias to
  ``ib_mi``, so that each multiplier ran on half its current. It did not move the figure: the
  transistor channel read an RMS bin of 155.1 mV against 153.0 mV before, and bin_delta_db
  fell to 0.007 dB, while the SNDR over the four symbols fell from 43.7 to 31.6 dB (model
  bench at tt in a patched copy, drawn cell extracted). The degenerated transconductor keeps
  its gain at half current because the quad steers more, as at 16 points.
- **I multiplier on the Q lines.** ``tests/faults/mult_i_on_q_lines.patch`` wires the I
  multiplier's coefficient pins to cq_p and cq_n in ``lufdex_core``, which no block run
  includes. The I integrator then carries the Q bin, the transistor channel reads an RMS bin
  of 184.1 mV against the model's 155.0 mV, and bin_delta_db is 1.49 dB against 0.11 dB
  without the patch, so model_agreement fails (model bench at tt in a patched copy, drawn
  cell extracted). The SNDR over the four symbols stays at 48.2 dB, because they carry one
  sign pair and the fitted complex gain takes up the swap. It is the configuration's
  ``[[fault]]`` on model_agreement.

Power split
-----------

- **Ammeters in the power deck.** The power bench reads each block's share of the supply
  through a 0 V source in its supply, in a copy of lufdex_core whose blocks take their supply
  from extra pins (``lufdex/power.py``). With the ammeters in, both lengths stopped on
  'timestep too small' at the clock buffer's inner node under the deck's first options
  (reltol 1e-4, gmin 1e-10), at 0.885 us at 8 points and 1.46 us at 16 points, and an ammeter in
  the sequencer's supply stopped it at 0.145 us under every option of its ladder. The new
  branch equations change the numbers enough to move the stop that this deck has shown before
  (solver and corners, above). The sequencer's share is now what remains of the supply, and
  1 aF on every node (cshunt) comes first in the ladder. Both lengths then ran through, and the
  power moved by under 0.003 % (p8 0.650895 to 0.650912 mW, p16 0.367827 to 0.367836 mW,
  ``signoff sim signoff/lufdex.toml power --corner tt``, drawn cell extracted, other blocks
  schematic).
- **Its cost.** With cshunt the bench took 34.1 core-minutes in the sign-off run of commit
  eea3202 against 19.5 before (Bench times). The split could run outside CI as a
  recorded run, with the power bench back on its old deck (``signoff/pending``, ci_time).
