Design notes
============

These notes keep the design failures met while building the first cut, each with its cause and
fix, and the operating-point and tolerance records that the review asked for. Every figure names
the run that made it. All runs are on the schematic netlist with the kit's models.

Operating points at the extreme corners
---------------------------------------

The table comes from ``make frontend-op`` (bench/frontend_op.py, DC operating point of cg_lna and
gm_stage with their loads). The margin is Vds - Vdsat of each signal device. The full table, with
gm, gmb and gds and the bias devices, is printed by the same target.

.. list-table::
   :header-rows: 1

   * - Corner
     - CG device Id (uA)
     - CG margin (V)
     - Sink margin (V)
     - gm input pair margin (V)
     - gm tail margin (V)
   * - tt
     - 2928
     - 0.849
     - 0.175
     - 0.628
     - 0.234
   * - ss_cold
     - 1889
     - 0.990
     - 0.092
     - 0.878
     - 0.175
   * - ff_hot
     - 4926
     - 0.462
     - 0.277
     - 0.312
     - 0.226
   * - ss_hot_low (ss, 1.62 V, 125 C)
     - 3205
     - 0.409
     - 0.126
     - 0.528
     - 0.129
   * - ff_hot_low (ff, 1.62 V, 125 C)
     - 4394
     - 0.342
     - 0.132
     - 0.276
     - 0.097
   * - ss_hot_low_rlow (ss, 1.62 V, 125 C, low R)
     - 5204
     - 0.243
     - 0.047
     - 0.507
     - 0.039

Every signal device is saturated at every corner. The thinnest margins are the current sink and
the gm-stage tails at 1.62 V and 125 C with low resistors, where the constant-gm current is
highest. The PMOS that feeds the CG gate replica (a bias device) reaches the edge of saturation at
ff_hot_low and ss_hot_low_rlow, which lowers the CG source a little.

Simulator tolerance
-------------------

``make constellation-reltol`` runs the constellation bench at tt twice side by side, at reltol 1e-4
and 1e-5, on the schematic netlist (with the phase-check state held eight LO cycles, as the deck
then stood). The figures agree well within the 0.05 degree and 0.01 dB that the review asked for.

.. list-table::
   :header-rows: 1

   * - Figure
     - reltol 1e-4
     - reltol 1e-5
     - Difference
   * - phase_rms_deg
     - 0.6389
     - 0.6381
     - 0.0008
   * - gain_rms_db
     - 0.2899
     - 0.2896
     - 0.0003
   * - states_ok
     - 65
     - 65
     - 0

The largest difference of any single state is 0.035 degree and 0.002 dB.

Open at ss_cold and 0.8 GHz
---------------------------

The band bench at ss_cold and 0.8 GHz scores 16 of 17 states. The first amplitude step (0x20), which
follows the full-amplitude state 0xE7, reads 1.66 dB low. Per-cycle averages of that state move by
about 0.5 mV between its third and fourth LO cycle and into the next state, against a 1.7 mV output,
so the output is not settled within the four-cycle hold. The mixer restores a baseband node by only
about a third of its error every cycle at that corner, and the new code reaches the output a cycle
after the strobe. We have not yet found which disturbance of the baseband nodes sets the slow part,
so the row stays on the pending list. A systematic output offset of 0.1 to 0.4 mV (RF off, tt,
depending on the code) also moves the smallest amplitude steps by up to 0.4 dB.

Design failures
---------------

Input stage and bias
~~~~~~~~~~~~~~~~~~~~

- **CG device in triode at 1.62 V and 125 C.** At 4 mA the constant-gm current reached 1.7 times
  typical at ss_hot_low_rlow, and the drop on R_CG left the CG device about 0.1 V into triode. We
  lowered the current to 3 mA and widened the device to W = 76 um, L = 0.25 um, so gm + gmb stays
  at 23 mS with R_CG at 150 ohm (frontend_op, all seven corners).
- **Replica mirror too narrow.** The PMOS feeding the CG gate replica sits about 0.4 V below vdd
  and dropped into triode, which pulled the CG source to 0.51 V. It was widened to W = 64 um and
  R_S set for 0.3 V.
- **Poor line regulation of the reference.** With L of 0.5 and 1 um the reference current moved
  2.8% per 0.1 V of supply. NMOS at L = 1 um and PMOS at L = 2 um brought it to 1.5%, and R_B was
  retuned to restore the current (bias_step, tt).
- **Slow baseband start in the block bench.** The baseband nodes reach vcm only through the
  mixer's 40 kohm bias resistor (about 0.7 us). Benches start them at vcm with ``.ic``.
- **Overshoot measure counted the line change.** The first bias_step measure took the ordinary
  1.5% line change as overshoot. It now counts only the excursion outside the span between the
  current before the step and the settled current.

LO generator
~~~~~~~~~~~~

- **Windows cut short.** The clock-low windows were first gated with latch A, which changes at
  the end of those windows, so W2 was chopped to 139 ps. Each clock phase is now paired with the
  latch that changes at the start of its window (clock low with B, clock high with A).
- **Clock-high windows 30 to 40 ps wider.** The release flop and enable latch loaded one clock
  phase only. They now have their own clock buffers.
- **Release race at ss_cold.** The release flop must free latch B before B's clock pair turns on,
  half a master period after the capture, and at ss_cold and 1.6 GHz only 46 ps remained. The
  converters ahead of the flop are kept at 150 uA for that reason, which is why lo_gen draws
  3.0 mA rather than the 2.5 mA booked (lo_gen current check, tt, 1.6 GHz).
- **Inconsistent start inside the flop's window.** A release landing in the flop's timing window
  could resolve the window enable and latch B on different edges, so W2 came first. This band is
  specified as the forbidden window of rst_n rather than removed (see the README).

Vector modulator
~~~~~~~~~~~~~~~~

- **Run time of the whole element.** With a gated driver (NAND and inverter) for every switch of
  every slice, vm_core held about 600 MOSFETs and a 28 ns element run took 144 s at tt. The plus
  and minus slices of a pair take the same weights and windows, so one set of gate lines now
  drives the same path of both. This halves the drivers, keeps the pair switched by the same
  edges, and brought the same run to 77 s.
- **Gate lines short of the rail at ss_cold.** With one driver size for every group, the gate
  lines of the fixed capacitors (two 5 um switches and their wire) reached only 1.40 V of 1.62 V
  within a window at ss_cold and 0.8 GHz, and the small groups' pulses narrowed to 212 ps. The
  banks then settled unequally, so the step from k = 0 to k = 4 read 36 degrees at ss_cold against
  40 at tt (slice_mismatch deck at 0.8 GHz, states 0 and 4), and the band run at ss_cold and
  0.8 GHz scored 11 states. The driver's output stage now scales with its gate line (sizes 2 to
  6), and all gate pulses lie within 233 to 243 ps at ss_cold (vm_core with ideal 0.8 GHz windows).
  The sign switches were widened from 4 to 12 um at the same time, because they carry the whole
  bank's charge.
- **Output capacitance below its budget.** The phase errors of the first constellation run
  (constellation, tt) followed the shape of the bare approximation at about two thirds of its size,
  which a charge-sharing calculation matches at C_Z of about 0.12 C, half the low end of the 0.2 to
  0.45 budget. Two MIM units were added on each z node, which gives about 0.25 C and follows the
  unit's corner.
- **Common mode of z.** Charge injection of the NMOS share and reset switches leaves z about 50 to
  75 mV below vcm. It is common to all four slices and cancels in the differential outputs; the
  added C_Z halves it.

Baseband settling and start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Phase check short of 90 degrees.** The first full constellation run scored 64 states at tt
  because the last state, with the RF phase advanced by 90 degrees, read an advance of 75 degrees.
  A baseband node keeps about a third of its old value every LO cycle (R_CG C_BB against a quarter
  period), which is harmless for a code change of a few percent but not for a step of the whole
  vector. The phase-check state was first held for eight LO cycles, which read 92 degrees at tt
  (constellation, tt) but 84 degrees in the band run at ss_cold and 0.8 GHz, where a node keeps up
  to two thirds of its error every cycle. With sixteen cycles the band run there reads 92.5 degrees
  (band, ss_cold, 0.8 GHz), so both benches now hold the phase-check state sixteen LO cycles.
- **Phase check still short at 0.6 GHz (open).** With sixteen cycles the constellation reads 86.2,
  88.8 and 85.0 degrees at tt, ss_cold and ff_hot (CI run, schematic), about as with eight, so the
  rest does not settle out. A longer hold at tt and 0.8 GHz levels off at 87 degrees with the
  magnitude 6% low, which points to a steady I/Q imbalance of about 3% ahead of the rotation. The
  check passes, but with only 0.7 degree to spare at ff_hot.
- **vcm dip when the LO starts.** The resets of the fixed capacitors draw charge from vcm, which
  dipped about 24 mV and recovered with the 84 ns time constant of its 5.6 kohm divider and 15 pF.
  In the band run at ss_cold and 0.8 GHz the first state read 6.5 degrees worse than its
  neighbours. The divider was lowered to 1.4 kohm of source resistance (0.24 mA), and the benches
  release rst_n at 2 ns and give the first strobe at 20 ns.
- **First stray window.** The first run of the constellation post-processing failed because the
  last averaging window, taken from the strobe period, ran 25 ps past the data. Windows now end at
  the next strobe, or at the end of the run for the last state.

Control logic and measurement
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **d_cosim delay.** The d_cosim instance has its own 1 ns default delay on top of the bridges'.
  Setting it to 10 ps brought the strobe-to-output delay to 70 ps at all three corners.
- **Unknown outputs in the reset test.** The Icarus testbench first set rst_n low in its
  declaration, so no falling edge occurred and the outputs stayed X. It now drives rst_n from X to
  0.
- **fT too high in the sizing tables.** BSIM4's Cgg output leaves out overlap and fringe
  capacitance, which put fT 1.6 times high at L = 0.15 um. Cgg now comes from the gate current of
  a one-point AC run.
- **Wrong gm/ID point for pfet_01v8 at L = 0.15 um.** Its gm/ID curve is not monotonic, and a
  search from the peak found a crossing in weak inversion. The search now starts at the
  strong-inversion end.
- **p1db read 0.5 dB optimistic.** The first deck held each power step six cycles with the
  RF-off hold just before the first step, and the first step read 0.4 dB low, which pulled the
  small-signal reference down. Eight-cycle holds (the first one twelve) fixed it (p1db, tt).
- **Averaging windows crossed into the next step.** In the p1db post-processing they first ended
  halfway to the next step's first sample. They now end at the last sample inside the step.
- **Marker levels in the slice bench.** A marker that went back to earlier levels made edge samples
  read as the wrong segment. It now rises in half steps and never returns.
- **Single-ended slice output moved with vcm.** The slice bench observes one slice, so the vcm dip
  after LO start pushed state 0 to -13 degrees. It now takes z against vcm.
- **Simulator noise in the slice bench.** At reltol = 1e-4 a 13 ps shift of the start moved the
  phase of state 5 by 1.1 degrees, because the slice response is about 1 mV. The slice deck runs at
  reltol = 1e-5, where the same shift moves it 0.12 degrees.
- **Stale rows in the tables.** ngspice's appendwrite setting carried over into later wrdata
  calls. It is now set only around the loop, and old files are deleted first.
