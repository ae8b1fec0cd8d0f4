Design review
=============

The plan was reviewed before design work by reading and hand calculation, without simulation. The
table keeps each fault that held, with its failing case, its severity, the fix and the run that
covers it. A second review of the plan added the cases S1 to S4. "Not built yet" means the part
that carries the check does not exist in this first cut, and the item stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A code table searched on the ideal constellation leaves the beam-to-null ratio near 20 dB
       once the output capacitance is modelled.
     - serious
     - One table, searched on the nominal constellation (model equations, C_Z/C of 0.2, 0.3 and
       0.45), best smallest ratio among sets within 3 dB of the full beam.
     - Not built yet (model bench, beam_null_db at every corner).
   * - R2
     - The divide-by-two wakes in either state, so elements of one array get a random 0 or 180
       degree LO phase.
     - serious
     - rst_n holds the divider in one state and is retimed by a flop on clk_p.
     - lo_gen sync check (two copies from opposite states, W0 edges compared).
   * - R3
     - Q = bb90 - bb270 conjugates the RF phase, which puts the beam and null at mirrored angles.
     - serious
     - Q = bb270 - bb90 with the slice table to match, and a last state with the RF phase
       advanced by 90 degrees.
     - constellation and band benches (phase check counted in states_ok).
   * - R4
     - A static CMOS divider has no margin at a 1.6 GHz master clock at ss_cold.
     - serious
     - Current-mode receiver and divider, CML-to-CMOS stage, windows as the AND of the master
       clock and the divider outputs.
     - lo_gen speed check at 1.6 GHz, ss_cold; band bench at 0.8 GHz.
   * - R5
     - A gm-stage tail mirrored from the constant-gm reference drives the pair into triode at
       ff_hot, and the tails lack headroom at ss_cold.
     - serious
     - Resistor-defined tail current, vcm near 0.45 V, 1.2 kohm bench load, headroom checked at
       both extremes.
     - Operating-point table in the design notes; p1db at every corner; constellation at ff_hot.
   * - R6
     - rf_in DC-coupled to the CG source lets a grounded 50 ohm source set the CG current.
     - moderate
     - 20 pF series MIM at rf_in inside cg_lna.
     - s11 and p1db with a DC-grounded 50 ohm source.
   * - R7
     - The power of lo_gen and of the switching was undercounted.
     - moderate
     - 5 mA booked for LO generation and switching.
     - power bench at 0.8 GHz on a full-amplitude code.
   * - R8
     - The loading term of the gain budget was 2 to 2.5 times low.
     - moderate
     - Gain budget rebooked at 0.6 dB, half-LSB unit routed like the others.
     - band bench (amplitude steps at 0.4 and 0.8 GHz, every corner).
   * - R9
     - C_Z/C cannot be held in 0.25 to 0.375 over corners.
     - moderate
     - Budget over 0.2 to 0.45, shared-drain share switches, minimum gm-stage input.
     - constellation at every corner; fitted C_Z of the model bench not built yet.
   * - R10
     - ctrl as standard cells would double the 64-state run.
     - moderate
     - ctrl runs as RTL through d_cosim; planted faults aim at short benches.
     - Run times of every bench in the README.
   * - R11
     - The default relative tolerance is close to the smallest signal on z.
     - moderate
     - reltol = 1e-4 in every run.
     - One constellation run at tt with reltol = 1e-5, in the design notes.
   * - S1
     - Elements released from an asynchronous reset on either side of a master-clock edge start
       one master period apart, which inverts I and Q.
     - serious
     - Setup and hold of the rst_n release against the rising edge of clk_p are specified for
       every element of an array (see the datasheet table in the README).
     - lo_gen release check at both ends of the window, every corner.
   * - S2
     - At 1.62 V and 125 C the CG device leaves saturation, a pairing no sign-off corner has.
     - serious
     - CG current lowered to 3 mA with a wider device, so gm + gmb stays near 20 mS; sized at
       1.62 V and 125 C for slow and fast silicon with both resistor extremes.
     - Block check and whole-element s11 and p1db at the four low-supply hot corners
       (make rf-stress).
   * - S3
     - A fast supply ramp can start the beta multiplier through coupling even with a dead
       start-up circuit.
     - moderate
     - bias_startup also starts the loop from its forced zero-current state at full supply, and
       reports the worse start time.
     - bias_startup at every corner.
   * - S4
     - The sequencer's first code after reset or a mode change was undefined, so a tester could
       assign every measurement to the wrong code.
     - moderate
     - The first strobe after reset or after any change of test_mode presents entry 0, each
       later strobe advances by one, and the list wraps.
     - Icarus test of ctrl (tests/rtl), which steps both lists through their wrap and a mode
       change.
