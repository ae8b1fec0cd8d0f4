Design review
=============

The plan was reviewed before design work by reading and hand calculation, without simulation. The
table keeps each fault that held, with its failing case, its severity, the fix and the run that
covers it. A second review of the plan added the cases S1 to S4. The first cut was then reviewed
with two lo_gen runs on its real loads (F1 to F6), the changed plan once more (G1 to G4), and each
block was run once at the crossed corners (X1). Reviews of the landed element and of the plan changed
after it added H1 on the amplitude steps and H9 and J4 on the run time of CI. "Not built yet" means
the part that carries the check does not exist yet, and the item stands in the pending list.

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
     - model bench, beam_null_db at every corner with the image, and a test of the search on a
       small constellation with a known best set.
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
     - constellation at every corner; fitted C_Z/C of both slice pairs printed by the model bench
       at every corner.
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
     - logic bench (bench/logic_tb.sv), which steps both lists through their wraps and mode
       changes and resets in the middle of each.
   * - F1
     - The slice switches reached the window lines through a NAND and an inverter but the mixer
       switches did not, so sample pulses ended 72 to 126 ps late and the banks kept sampling
       bb180 and bb270 into the next mixer window.
     - serious
     - The mixer switches are driven through the same gated stage (vm_gate, enable tied high) in
       the new block vm_drive, so mixer and slice edges share one delay.
     - lo_timing bench in signoff/element.toml, rows lo_slice_margin and lo_slice_entry (not
       negative) at every corner and at 0.8 and 1.6 GHz master clock.
   * - F2
     - W2 carried 58.8 um of NAND input and W3 12.6 um, which moved the window centres by up to
       15 ps and gave about 2 degrees of I/Q phase imbalance.
     - serious
     - Ballast on W0 and W3 in vm_drive, and the bank clear sized so that W1 matches W2. Every
       line carries 133 fF at tt.
     - lo_timing rows lo_spacing (within 2 ps) and lo_gap (positive), every corner, both clocks.
   * - F3
     - Any imbalance ahead of the rotation gives the element an image that no one-phase
       constellation can see, and the array cannot null it.
     - serious
     - F1 and F2 fixed at their cause, then measured.
     - image run of the model bench (eight RF phases, least-squares fit with offset), image_db
       at every corner held by the project's own row image of signoff/element.toml (at most
       -35 dB; -40 dB is sought and recorded in the README), and beam_null_db with the image.
   * - F4
     - The lo_gen checks used equal 100 fF loads and a quarter-period order window, so a 15 ps
       delay on W2 passed.
     - moderate
     - The lo_gen checks run the lo_timing deck with the real loads and the 2 ps and zero-overlap
       limits.
     - tests/test_lo_timing.py applies tests/faults/lo_window_delay.patch (a 15 ps delay on W2)
       to a copy of the deck and requires the check to fail.
   * - F5
     - The gain figure included an output offset of 0.1 to 0.6 mV that depends on the code.
     - moderate
     - Its cause was the late sample pulses (F1) and the memory of F6. Both are removed in the
       circuit.
     - offset bench (make offset) at tt, ss_cold and ff_hot, and the constellation at tt with the
       RF phase advanced by 180 degrees (make constellation-180), in the design notes.
   * - F6
     - The output remembered the previous state beyond the four-cycle hold, so the band run at
       ss_cold and 0.8 GHz scored 16 of 17.
     - serious
     - Every bank group now samples every cycle and is cleared to vcm in an idle window, so the
       charge drawn from a baseband node no longer depends on the code or on the state before.
       On the extracted core every sign flip kicked the baseband pair apart, because each sign
       line ran beside one node of its pair (28.5 fF against 0.9 fF): the baseband nets now run
       between grounded tracks, and a break-before-make driver keeps the two sign switches of a
       path from conducting together. The order check at tt now moves a state by at most 0.13 dB
       and 0.48 degree with the order (0.80 dB and 0.90 degree before). Not fixed: 0.48 degree is
       above 0.3, and the a = 0 steps, about 0.97 dB low in either order at tt, miss their window
       with the memory added, so function_tt and function stay on the pending list.
     - band row at every corner; the 64 states at tt in list and in reverse order
       (bench/constellation_order.py), in the design notes.
   * - G1
     - Delaying only the slice lines would cost up to 40% of the mixer's conduction.
     - serious
     - Mixer and slice switches share the gated stage (F1).
     - lo_timing prints the mixer window width, 0.69 to 0.92 of half a master period.
   * - G2
     - No block run named for the model held the image's causes, and a two-phase fit turns offset
       into image.
     - moderate
     - The image run holds every block from lo_gen to gm_stage and fits wanted term, image and
       offset from eight phases.
     - model bench, which prints its image ratio and takes b from it, less the image its fitted
       banks make at 0x07.
   * - G3
     - Nothing in CI would catch F1 or F2 coming back.
     - moderate
     - The timing deck and the model bench's image run are benches of signoff/element.toml.
     - lo_timing rows and the image row.
   * - G4
     - On two cores CI would take over two hours.
     - moderate
     - The slice bench drives its window lines from sources with lo_gen's edges, runs three-cycle
       segments at reltol 1e-4 with 50 mV of drive, and the element runs use KLU. Every bench has
       a time-out for a machine 2.5 times slower.
     - Run times and their sum in the README. The CI run of 76fbb54 took 154 CPU minutes.
   * - X1
     - The sign-off corners leave out skewed silicon and the other pairings of supply,
       temperature and passives.
     - moderate
     - Each block's shortest bench was run at twelve crossings (make crossings, make
       crossings-band). No block stopped working. The band run missed 0x20 (a = 0) at seven
       crossings, the same miss as the function row then had at the sign-off corners (H1), so no
       row was added. The crossings were not run again after H1.
     - Crossing table in the design notes.
   * - H1
     - a = 0 read -2.05 dB at ss_cold, 0.8 GHz: half-LSB trunk beside fixed-capacitor trunks, switches
       sized for the MIM.
     - serious
     - Grounded tracks between trunks, one ballast target, sample and share switches doubled.
     - band_gain row.
   * - H9
     - CI took 104 minutes of wall time on eight cores against the 120-minute cut, and 620 CPU
       minutes. No setting of step control had been proven on the extracted core, the slice runs had
       no KLU, and the mixer slip reruns the whole model bench at every corner.
     - serious
     - The cause of the short steps was found by profiling: ngspice lowers trtol from 7 to 1 in any
       deck with an XSPICE instance, so every whole-element run took twice the time points. trtol 5
       is set back through xtrtol. The slice runs use KLU, p1db and the band's check state were
       shortened, and model_agree's whole-element run is split into two runs side by side, each
       with a proof run side by side. CI rounds -j up to a multiple of the planted faults, so the mixer
       slip reruns its three corners at once.
     - Proof runs in the design notes (Run time of the sign-off). CI prints its wall and CPU time,
       and the README keeps the CPU time of every bench. The CI run of 76fbb54 took 23 minutes and
       154 CPU minutes on a faster machine.
   * - J4
     - At 4 to 10 CPU seconds a simulated LO cycle and about 2,500 LO cycles of whole-element runs,
       200 CPU minutes cannot be reached by shorter decks alone.
     - serious
     - A cheaper LO cycle first (trtol back from 1 to 5, about a third fewer CPU minutes a
       whole-element run), then shorter decks. The bar is 60 minutes of wall time on eight cores,
       with 200 CPU minutes as the aim.
     - Same as H9.
