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
- **Common mode of z.** Charge injection of the NMOS share and reset switches leaves z about
  50 mV below vcm (vm_core block run with ideal windows, tt). It is common to all four slices and
  cancels in the differential outputs.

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
- **Stale rows in the tables.** ngspice's appendwrite setting carried over into later wrdata
  calls. It is now set only around the loop, and old files are deleted first.
