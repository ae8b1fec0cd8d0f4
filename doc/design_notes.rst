Design notes
============

These notes keep the design failures met while building the element, each with its cause and
fix, and the operating-point and tolerance records that the reviews asked for. Every figure names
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

Run time of the sign-off
------------------------

The CI run of the version before this section took 104 minutes of wall time on eight cores and 620
CPU minutes. We profiled the step control on a short image deck at tt (code 0x07 from reset, one LO
cycle a phase, 18 ns, extracted core), run by hand through the sign-off header with ``rusage all``,
one setting changed at a time. Time points and iterations do not depend on the load of the machine,
and the CPU seconds are user time of the ngspice process.

.. list-table::
   :header-rows: 1

   * - Variant
     - Time points
     - Rejected
     - Iterations
     - CPU (s)
   * - as the deck stood
     - 6,631
     - 1,990
     - 22,703
     - 136
   * - d_cosim with irreversible = 0
     - 6,562
     - 1,964
     - 22,401
     - 136
   * - d_cosim delay 1 ns
     - 6,635
     - 2,008
     - 22,702
     - 137
   * - adc_bridge alone, ctrl and dac_bridge removed, the word as DC levels
     - 6,600
     - 1,999
     - 22,582
     - 136
   * - no XSPICE instance, the word as DC levels
     - 2,980
     - 866
     - 11,518
     - 67
   * - no XSPICE instance and one d_pullup on an unused digital node
     - 6,577
     - 1,976
     - 22,527
     - 133
   * - no XSPICE instance, trtol = 1
     - 6,577
     - 1,976
     - 22,527
     - 138
   * - as the deck stood, xtrtol = 7
     - 3,017
     - 884
     - 11,690
     - 72

None of the co-simulation's parts sets the step. A single d_pullup, which has no analog port, gives
exactly the time points, rejections and iterations of the deck without XSPICE at trtol = 1, and every
log of a whole-element run says "Reducing trtol to 1 for xspice 'A' devices". ngspice lowers trtol
from its default of 7 to 1 whenever the circuit holds an XSPICE instance, and ignores a larger trtol
given in the options, which is why a trtol of 20 had changed nothing. The control variable xtrtol
sets the value used instead. signoff/element.toml and the decks that the model bench runs now set it.

We chose the value on the band deck at ss_cold and 0.8 GHz, where the baseband nodes settle slowest,
with trtol 1 and three values of xtrtol side by side (band, extracted core, signoff sim). The
differences are those of each state's error against the trtol 1 run, as the rows take it, after the
common phase and gain are removed. The trtol 1 run took 13.5 CPU minutes. All four runs read 16 of 17
states (the miss was 0x20, then on the pending list).

.. list-table::
   :header-rows: 1

   * - Setting
     - Largest phase difference (deg)
     - Largest gain difference (dB)
     - Check state (deg)
     - CPU (min)
   * - xtrtol 4
     - 0.020
     - 0.0014
     - 0.022
     - 9.6
   * - xtrtol 5
     - 0.020
     - 0.0029
     - 0.011
     - 8.9
   * - xtrtol 7
     - 0.019
     - 0.0117
     - 0.033
     - 7.9

xtrtol 7 moved the gain of the a = 0 step by more than the 0.01 dB allowed, so the element runs use 5.
Every state of all three also turned by a common 0.09 to 0.18 degree and fell by a common 0.01 dB,
which no row sees, since every row removes the common phase and gain.

The constellation at tt then ran with trtol 1 and with xtrtol 5 side by side (constellation, tt,
extracted core). Every state's error moved by at most 0.010 degree (0xE7) and 0.0013 dB (0x60), the
phase check by 0.006 degree, and the states turned by a common 0.11 to 0.14 degree. The run took 33.4
CPU minutes against 58.2.

.. list-table::
   :header-rows: 1

   * - Figure
     - trtol 1
     - xtrtol 5
   * - phase_rms_deg
     - 0.7959
     - 0.7948
   * - gain_rms_db
     - 0.4282
     - 0.4285
   * - states_ok
     - 61
     - 61
   * - check_advance_deg
     - 89.146
     - 89.153
   * - CPU (min)
     - 58.2
     - 33.4

The band deck held its check state sixteen LO cycles. Its 90 degree advance, read from the trtol 1
and xtrtol 7 runs above with the run cut at each length, settles as follows at ss_cold and 0.8 GHz.

.. list-table::
   :header-rows: 1

   * - Hold (LO cycles)
     - 4
     - 6
     - 8
     - 10
     - 12
     - 14
   * - check_advance_deg
     - 59.7
     - 81.2
     - 87.0
     - 88.9
     - 89.5
     - 89.7

Ten cycles leave 1.1 degree of the 5.6 degree window. The band deck at that length and xtrtol 5 read
88.865 degrees, every other figure equal to the full-length run, in 8.3 CPU minutes against 8.9.

The slice runs of the core's configuration now use KLU. At tt and state 5, 20 seeded samples on the
extracted core read a sigma of 0.0840 degree against 0.0842 without it, every sample within 0.017
degree, and the four states without mismatch within 0.0001 degree. A run took 60 CPU seconds on
average against 83 (slice_mismatch, signoff sim, both configurations side by side on one thread each).
Shorter segments did not hold:

- Three segments driving (d, 0), (0, d) and (-d, -d), as the model's core run does, read state 5 at
  62.711 degrees against 61.712. vcm is still recovering from the first charging of the banks, and
  the three-drive solve charges the drift of z - vcm to the I response.
- With vcm held at vdd/4 and released on the flat part of its ripple the drift was gone, but the
  sigma read 0.1008 against 0.0842. The slice has a response that depends on the sign of the drive
  and differs from sample to sample, which the four segments (each pair driven at +d and -d) cancel
  and three drives cannot.
- Two-cycle segments read x and y 10 to 18% low, and state 5 between 59.99 and 62.13 degrees
  depending on where the edges fall in the LO cycle.

A slice run is bound by device evaluation, not by its length or its operating point. One sample
(slice_mismatch, tt, state 5, seed 2, extracted core, its run.sp rerun alone with rusage) spent 70% of its
CPU loading the 428 BSIM4 instances (262 of them in vm_drive), 10% factoring the matrix of 2,392
equations, 9% reading the kit's models in the header and 1% on the operating point. Its 3,210
accepted steps crowd around the sixteen window edges of each LO cycle. No numerical setting cut a run
by a fifth without moving a sample by more than 0.02 degree:

- bypass moved the sample by 0.025 degree for 0.2% fewer iterations; abstol 1e-10 and a 50 ps
  largest step held but saved 3%; window sources without breakpoints saved 3.5% and moved it 0.04.
- trtol 14 saved 14% and moved seed 5 by 0.024 degree; trtol 20 saved 19% (41.4 against 51.2 CPU s
  over six seeds) and moved seed 5 by 0.15 and seed 3 by 0.055, so its 20-seed proof was stopped.
  Halving trtol to 3.5 moved seed 5 by only 0.013, so 7 is near what the signals need.

The slice runs stay as they are, at 51 CPU seconds a run on average (slice_mismatch, signoff sim, tt,
state 5, 20 seeds).

A whole-element run is bound the same way. The short image deck at tt (36.8 ns, code 0x07 from reset,
extracted core, xtrtol 5, signoff sim and copies of its run.sp with one option changed) took 7,057
time points, 2,087 of them rejected on truncation error and none on Newton failures, 26,945
iterations and 133 CPU seconds. Device evaluation of the element's 584 BSIM4 instances took 75% of the
transient and the KLU factor 10%. The co-simulated ctrl now costs about 1% (DC levels in its place
changed nothing measurable), and the extracted core's capacitors cost nothing measurable against the
schematic core. The options we tried, with the largest change of the output over its last two LO
cycles against 0.1% allowed:

- noopiter, itl4 30 and gminsteps 0 left the run as it was, because the operating point is 1 to 2% of
  even this deck.
- abstol 1e-11 and vntol 1e-5 saved nothing. bypass saved about 11% and moved the output 0.09%, and on
  the band run at ss_cold and 0.8 GHz it moved 0x20 by 0.0149 dB against the 0.01 dB that xtrtol met,
  so it was not taken.
- chgtol sets the step. One decade looser halves the time points but moves the output 0.8%, with a
  common turn of 0.13 to 0.57 degree, while half the default moves it only 0.08%, so the default is
  the converged one.

What is left of the sign-off's run time is the number of simulated LO cycles times the evaluation of
every transistor in the element, so further savings must come from shorter or fewer runs.

A p1db deck with six-cycle holds and 16 steps (three 2 dB steps for the small-signal gain, two 4 dB
steps, then 2 dB steps to +4 dBm, 124 LO cycles against 168) was run against the deck as it stands
(p1db, extracted core, the new deck at xtrtol 5, the present one at trtol 1). It read -5.962 dBm at tt
against -5.765, -2.324 at ff_hot against -1.814 and -10.237 at ss_cold against -10.919, in 15 to 17
CPU minutes against 29 to 37. The ff_hot and ss_cold runs moved by more than the 0.3 dB allowed. The
cause is in the present deck, not in the shortening:

- The present deck takes the output offset over cycles 10 to 12 of its 12-cycle RF-off hold, while the
  offset left by the LO start still decays (it keeps 0.7 of its excess each LO cycle at tt and 0.8 at
  ss_cold). At tt it reads 0.14 mV there against 0.034 mV settled, against about 4.5 mV of output at
  -30 dBm, which tilts the small-signal gain. Scored from the new runs with a settled offset, the
  present figures are off by +0.24 dB at tt, +0.46 dB at ff_hot and -0.42 dB at ss_cold.
- Scored with the present deck's offset window, the new runs agree with the present deck within
  0.05 dB at tt and ff_hot, and read 0.26 dB higher at ss_cold, where the gain above compression
  also has a slow part that a six-cycle hold follows less well.
- The present deck at ss_cold with xtrtol 5 reads -10.921 dBm against -10.919 with trtol 1, every step
  within 0.005 dB, so the step control is not the cause.

The row holds at every corner with about 10 dB to spare either way. The new deck, with a 24-cycle
RF-off hold and a check that fails a run whose offset still moves by more than 0.05% of the least
output over the last LO cycle of that hold, is the one the sign-off runs from this version on. Its
figures move from the old deck's by -0.20 dB at tt, -0.51 at ff_hot and +0.68 at ss_cold. The
offset error above accounts for all of that at tt and ff_hot, and the six-cycle holds for 0.26 dB of
it at ss_cold. Its three runs took 44.5 CPU minutes (signoff sim, one corner at a time) against 60.9
for the old deck in the CI run of e1e944d.

The model bench's core and front-end runs were run at the step of the other decks (.tran 20p against
10p) side by side with the present ones (model, tt, extracted core). image_db stayed at -38.29 dB,
beam_null_db moved from 34.37 to 34.36, iip3_dbm stayed at 4.87 and the code table did not change. The
core run kept its time points (26,720 against 27,132), because truncation error at the LO edges sets
its step, so the change saves nothing there and was not taken into this version. The image run, the
only block run of the model bench with co-simulated ctrl, fell from 33,378 to 17,441 time points with
xtrtol (7 in that run), and the bench from 32 to 25 CPU minutes at tt.

- model_agree's core run cannot drop the three amplitude steps. Fitted on the eight full-amplitude
  codes alone, the half unit, C_Z and the unselected-group terms are not pinned (the two smallest
  singular values of the fit fall from 1.3e-3 to 1.8e-4), and phase_diff_rms_deg rises from 0.28 to
  0.46 degree on the same runs.
- Six-cycle holds in the image run read image_db at -38.03 dB against -38.29 at tt, too close to the
  row at ff_hot (-37.3 against -35), and save no wall time, since the core run is the longest block
  run at every corner.
- The planted mixer slip stays aimed at image_db. Its rerun of the model bench at the three corners
  read -24.22, -22.38 and -24.64 dB (tt, ss_cold, ff_hot) and took about 86 CPU minutes.

The model bench's block runs already ran side by side, and its longest ones set the wall time of
model_agree and of the mixer slip's rerun, which come last in CI. We split the core run and
model_agree's whole-element run in two, each run from its own reset. Proof runs at tt with both
split (signoff sim, extracted core, against the version before, one bench at a time):

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - image_db
     - -38.29
     - -38.29
   * - beam_null_db
     - 34.37
     - 34.38
   * - iip3_dbm
     - 4.87
     - 4.87
   * - cz_over_c_i, cz_over_c_q
     - 0.2990, 0.2980
     - 0.3002, 0.2997
   * - phase_diff_rms_deg (model_agree)
     - 0.2815
     - 0.2844
   * - model bench, wall time
     - 709 s
     - 672 s
   * - model_agree, wall time
     - 1051 s
     - 665 s

The beam codes did not change. The split costs 15 to 22% more CPU, because every run has its own start
(model 22.2 CPU minutes, model_agree 32.1).

- model_agree's whole-element run holds entries 0 to 15 in test mode 1, as the constellation run does,
  and entries 16 to 31 in a second run (agree_late) that loads them through the code pins right after
  entry 15. Entry 15 loaded after reset reads 0.19 degree off the same entry after entry 14, so the
  predecessor is needed. Entries 16 to 31 moved by at most 0.05 degree against the single run. This
  split stays.
- The core run's second run, from state 6, first loaded the wrong code at 0x3F: the bank-setting node
  ka sat at -9e-16 instead of 0, and floor() turned that into a wa0 of 3.6 V. Every floor of a
  whole-valued node in the deck now has a margin. The single run had the same hazard and happened to
  land on whole values.
- The core run is whole again. At ss_cold its second run was still settling from its start (CI run of
  e60fd1f against a run of the version before, model, ss_cold, extracted core): states 6 to 10 read
  0.25 to 2.5% off the whole run, falling by about half a state, the fit moved C_Z/C from 0.340 and
  0.325 to 0.356 and 0.344 and iq_half from 0.02 to 0.18, and beam_null_db from 36.58 to 36.73 dB.
  States 0 to 5 agreed within 0.06%. The rows held, but the fit took unsettled data, and a settling
  state ahead of the second run would have had to last about as long as the first run. With the core
  run whole again (model, ss_cold, signoff sim) every state's response lies within 0.06% of the
  version before, whose time points differ only through the deck's new floor margins (25,031 against
  25,038), C_Z/C reads 0.338 and 0.324 and beam_null_db 36.56 dB.
- The image run stays whole. Split into phases 0 to 3 and 4 to 7, each from its own start, it read
  image_db at -37.62 dB against -38.29. Phases 4 to 7 differed by 60 to 10 uV (0.75 to 0.13% of the
  8.2 mV output), decaying by about 0.6 a step, so each step still carries the RF phases held over
  some 16 LO cycles before it. The eight-cycle holds do not settle a slow mode, and moving the
  averaging window one LO cycle earlier moves image_db of the single run by 0.56 dB.
- The first phase of the image run follows the start-up held at that same phase, while every other
  phase follows a 45 degree step. A lag common to every step only turns the wanted term, but the
  first phase lacks it, and that difference reads as an image. Scored from the same run without the
  first phase, image_db reads -38.69, -38.61 and -38.45 dB with the window zero, one and two LO cycles
  earlier, against -38.29, -37.73 and -36.49 with it (model bench, tt, extracted core, post-processing
  of one run). The row is therefore judged on a figure about 0.4 dB pessimistic. The lag keeps about
  0.6 of itself from one step to the next, so a single 45 degree step ahead of the first phase would
  leave more than half of the difference. The first phase needs several steps of history, or a ninth step
  with the first left out of the fit. This is on the pending list (image_settling).

CI of e60fd1f (clean clone, empty HOME, both configurations side by side) took 78 minutes against 97
for e1e944d, and 542 CPU minutes against 519. The element's rows took 63 minutes and ended with the
constellation at ff_hot, whose 37.6 CPU minutes took 63 minutes of wall time while the slice runs and
the model's block runs shared the cores. model_agree took 13 minutes against 18. The planted faults
took 14 minutes against 25: signoff gives each fault's rerun its share of -j rounded down, so .ci/run
now rounds -j up to a multiple of the configuration's faults (9 for the element), and the mixer slip
reruns its three corners at once. Every figure equalled the run of e1e944d except p1db (the new deck),
beam_null_db at ss_cold (36.73 against 36.58 dB) and phase_diff_rms_deg (0.2844 against 0.2815).

CI of f9abd50, with the core run whole again, took 75 minutes and 488 CPU minutes. The element's rows
took 59 minutes and ended with the constellation at ff_hot (35.7 CPU minutes, 58 minutes of wall time)
and model_agree (16 minutes), and the faults took 14 minutes. Every figure equalled the run of
e1e944d except p1db, beam_null_db at ss_cold (36.56 against 36.58 dB) and phase_diff_rms_deg (0.2857
against 0.2815). The same decks read 3 to 11% more CPU in the more loaded run of e60fd1f.

The runs add up to 464 CPU minutes, 58 minutes on eight cores even packed without a gap, and the build
and tests take about four more. The two profiles above leave no numerical setting to take, so sixty
minutes needs fewer simulated LO cycles than the rows and corners now take, and ci_cpu_time stays on
the pending list with this run's figures.

CI of 76fbb54 ran on a faster machine with 8 cores and took 23 minutes and 154 CPU minutes, with the
benches at 148 CPU minutes. The decks that this version left unchanged (p1db, s11 and flow) took 0.35
to 0.43 of their CPU time in the run of f9abd50, so the machine, not the decks, made the difference.
That meets the 60 minutes and the 200 CPU minutes aimed at, and ci_cpu_time left the pending list. On
two cores of this speed the benches would take at least 74 minutes.

Memory of the previous state
----------------------------

The first cut scored 16 of 17 in the band run at ss_cold and 0.8 GHz, and at tt the a = 0 step read
0.8 dB low after a full-amplitude state of another quadrant. We held one state for eight LO cycles
and the next for twenty-four, and compared the same final state after two different predecessors
(scratch runs of the whole element at tt, schematic, code 0x20 after 0xE7 and after 0x27).

- The baseband nodes recover from a disturbance by a factor of about 0.47 per LO cycle at tt and
  0.6 GHz, slower than the 0.25 that R_CG C_BB alone gives, because the windows conduct for 22% of
  the cycle and the switch, Cac and the CG drain add to R_CG.
- Two disturbances reach them at a code change. The bank of every path came back from its share
  holding the old z and gave that charge to whichever node it sampled next. After a quadrant change
  that is the opposite node, so the kick is large. And the charge a node gave up every cycle
  depended on the code through the number of enabled units (1.85 units at a = 0, 9.6 at a = 7), so
  the loading itself stepped with the code.
- With both, the magnitude of 0x20 over its averaged cycles read 0.44 dB low after 0xE7 and
  0.12 dB low after 0x27, and its phase differed by 1.0 degree between the two.

We tried three changes, each with the same pair of runs (gain and phase of 0x20 over the last two
of its four cycles, against the same state held twenty cycles):

.. list-table::
   :header-rows: 1

   * - Attempt
     - After 0xE7
     - After 0x27
     - Difference
   * - first cut (C_BB 2 pF)
     - -0.44 dB, -0.56 deg
     - -0.12 dB, +0.41 deg
     - 0.32 dB, 0.97 deg
   * - C_BB 1 pF
     - -0.38 dB, -0.12 deg
     - -0.05 dB, +0.30 deg
     - 0.33 dB, 0.42 deg
   * - bank clear and every group sampling, C_BB 2 pF
     - -0.21 dB, -0.44 deg
     - +0.02 dB, +0.15 deg
     - 0.23 dB, 0.59 deg
   * - the same with C_BB 1 pF
     - -0.27 dB, -0.13 deg
     - +0.02 dB, +0.17 deg
     - 0.28 dB, 0.29 deg

The design now clears every bank group to vcm in an idle window (the I path in W3, the Q path in W1)
and lets every group sample in every cycle, whether its bit is set or not. Only the share switches
follow the code. A baseband node then gives up the same charge every cycle whatever the code or
the state before, so its level no longer steps at a code change. This costs a code-independent
1.6 dB of baseband signal at tt (89.6 to 74.9 mV on bb270 - bb90), which the common gain removes.
C_BB stays at 2 pF, since 1 pF only traded a larger kick for a faster recovery.

The order check (bench/constellation_order.py, make constellation-order) runs the 64 states at tt
in list order and in reverse order, loaded in normal mode, and compares every state's error. On the
design with the bank clear (schematic core without route estimates, drivers before their resize) it
gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - List order
     - Reverse order
   * - phase_rms_deg
     - 0.686
     - 0.626
   * - gain_rms_db
     - 0.236
     - 0.085
   * - states_ok
     - 65
     - 65
   * - 0x60, a = 0 after 0x27 (quadrant 0 to 1)
     - -0.785 dB
     - +0.015 dB
   * - 0xA0, a = 0 after 0x67 (quadrant 1 to 2)
     - -0.781 dB
     - +0.014 dB
   * - 0x47, after 0x3F (quadrant 1 to 2 of the phase list)
     - +1.21 deg
     - +0.31 deg

Every other state moves by less than 0.16 dB or 0.17 degree with the order, but the largest
differences are 0.80 dB and 0.90 degree, against the 0.2 dB and 0.3 degree that the review asked
for, so the check is not met. The dependence is on the signal of the state before, not on its code:
with the RF off the same states read under 0.03 mV (offset bench, tt). It appears only where the
sign switches flip (quadrant 0 to 1 and 1 to 2 in the list, where the strobe's phase in the LO cycle
is the same each time), and only on the first state after the flip. Two candidates remain, neither
confirmed: the bus between the sign switches and the sample switches, which carries its old node's
level onto the other node at a flip (37 fF extracted), and a flip that falls inside a sample window,
which throws a bank that is partly charged from one node onto the other. Selecting the sign at every
unit with its own pair of sample switches, gated with the window, would remove both. That changes the
gating of every sample line and the drawn core, and is not done. With the present design the band
run at ss_cold and 0.8 GHz scores 17 of 17 (band, ss_cold, 0.8 GHz, schematic before the driver
resize), and the sign-off runs of this version are in the README.

On the extracted core the same memory grew into misses of three rows (CI run of the version before
the sign driver and the channel order below): 59 of 65 states in the constellation at tt, 0.84 dB rms gain error at ss_cold, and 13
to 16 of 17 states in the band runs. Every miss is a state right after a quadrant change, up to 7.3
degrees on a k = 0 state and 1.4 to 2.6 dB low on the a = 0 steps. The extraction added 53 fF of
route to each sign line, which the sign buffer (1.68 and 0.84 um) drives together with four 12 um
switch gates, so a flip takes several hundred picoseconds and both sign switches of a path conduct
for part of it, which ties the two baseband nodes of a pair together through the bus. A trial with a
three-stage sign driver (6.7 and 13.4 um at its output) brought the band run at tt and 0.8 GHz from
13 to 16 states and from 4.20 to 2.59 degrees rms (band, tt, 0.8 GHz, extracted).

The fourth attempt is now in the design: a break-before-make sign driver (vm_sign in vm_drive), two
cross-coupled NOR gates each followed by two inverters (6.72 and 13.44 um at the line), so that a
sign line rises only after the other has fallen below the NOR's trip point and the two sign
switches of a path never conduct together. It scores 16 of 17 with 2.74 degrees rms and 0.53 dB rms
(band, tt, 0.8 GHz, extracted), the same as the plain strong driver: the overlap is gone, and what
remains is not the overlap. The errors left are on the first state after each quadrant change,
+2.9, -4.7 and -4.6 degrees on 0x47, 0x87 and 0xC7, and -1.34 dB on 0x20 after 0xE7, the one miss.
A run that saved the baseband nodes (the band deck at tt and 0.8 GHz with the extracted core, run by
hand) found the cause. The averages over each LO cycle of bb0 - bb180 and bb90 - bb270 stay within
0.3 mV through every state, except at a quadrant change, where the pair whose sign flips jumps by
8 to 14 mV (of 51 mV) and recovers by about half each cycle; the jump is larger in one direction
of the flip than the other, so most of it does not scale with the signal. In the extracted core each
sign line ran beside one node of its pair in the global channel and not the other: 28.5 fF from sap
to bb0 against 0.9 fF to bb180, and 20.5 fF from sbp to bb90 against 0.5 fF to bb270. A flip of
1.8 V on sap then puts about 10 mV on one node alone. The layout script now gives the four baseband
nets the lowest rows of the channel, each between two grounded tracks, and every sign line now
couples 0.9 to 1.3 fF to each of the four nodes, equal within 0.1 fF (extracted, tt). With that, the
band run at tt and 0.8 GHz scores 17 of 17 with 0.43 degrees and 0.39 dB rms, against 16 of 17 with
2.74 degrees before (band, tt, 0.8 GHz, extracted). A kick of about 1.7 mV on bb0 - bb180 is left at
every quadrant change, which fits the charge of the sign bus (about 50 fF) moving to the other node;
it leaves 0x20 after 0xE7 at -0.96 dB against its 1 dB window. Sign selection at every unit, gated
with the window, would remove that bus too.

Runs of this version at the other corners, before its sign-off run (signoff sim, one bench at one
corner, extracted core):

.. list-table::
   :header-rows: 1

   * - Run
     - States
     - Phase rms (deg)
     - Gain rms (dB)
     - Misses
   * - constellation, ss_cold
     - 61 of 65
     - 1.11
     - 0.66
     - the four a = 0 steps, -1.27 to -1.70 dB
   * - constellation, ff_hot
     - 65 of 65
     - 1.07
     - 0.34
     - none
   * - band, tt, 0.4 GHz
     - 16 of 17
     - 0.37
     - 0.46
     - 0x20, -1.19 dB
   * - band, ss_cold, 0.4 / 0.8 GHz
     - 16 / 16 of 17
     - 0.32 / 1.69
     - 0.47 / 0.93
     - 0x20, -1.22 / -2.04 dB
   * - band, ff_hot, 0.4 / 0.8 GHz
     - 16 / 16 of 17
     - 0.55 / 0.50
     - 0.46 / 0.42
     - 0x20, -1.18 / -1.08 dB

Every miss left is an a = 0 step, and each of them follows a quadrant change in its list, so these
runs alone cannot tell a memory of the state before from a static error of the smallest amplitude.
At ss_cold the other amplitude steps also bend (-0.61 to +0.84 dB on 0x21 to 0x24 in the band run at
0.8 GHz), which points at the small groups' settling there.

The order check on this version (make constellation-order with the extracted core, tt, both runs
side by side, 115 minutes of wall time beside other runs) separates the two at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - List order
     - Reverse order
   * - phase_rms_deg
     - 0.754
     - 0.776
   * - gain_rms_db
     - 0.452
     - 0.408
   * - states_ok
     - 61
     - 65
   * - a = 0 steps 0x20, 0x60, 0xA0, 0xE0 (dB)
     - -1.02 to -1.10
     - -0.97 to -0.98
   * - 0x47, 0x87, 0xC7 (deg)
     - -0.04 to +0.05
     - +0.43 to +0.44
   * - largest difference with the order
     - 0.131 dB
     - 0.478 deg

The dependence on the state before is now within 0.2 dB on every amplitude step (0.80 dB before),
but 0.48 degree on the first full-amplitude state of a quadrant and on the last state of the one
before (0x3F, 0x7F, 0xBF, 0xFF), against 0.3 degree, so the check is still not met on phase. The
a = 0 steps read about 0.97 dB low in either order: that part of their miss is a static error of
the smallest amplitude, right at its 1 dB window, and the memory adds 0.05 to 0.13 dB to it in list
order, which is enough to miss four states of function_tt. The static error came from the coupling of
the half-LSB trunk to the fixed capacitor (amplitude steps at 0.8 GHz, below), and the constellation at
tt now scores 65 of 65.

Image of the element
--------------------

The image bench holds code 0x07 and steps the RF phase through eight values, sixteen LO cycles
each, and fits wanted term, image and output offset by least squares over the last quarter of every
hold. It reads -38.9, -43.7 and -37.5 dB at tt, ss_cold and ff_hot (image bench, extracted core,
CI run of this version), against the -40 dB the review sought. The review estimated about -33 dB
for the first cut. The four windows alone imply -43.1, -42.6 and -42.9 dB at a 0.8 GHz master
clock (window_image_db of lo_timing, same CI run), from the 10 to 12 ps (about 2%) difference of
window width between the two clock phases of lo_gen. The rest at tt and ff_hot fits the 4% larger
effective capacitance of the Q path inside every slice. Neither was changed. With mismatch the
windows alone imply -39.3 dB in the median sample and -32.8 dB in the worst (LO windows and their
loads, below).

Output offset
-------------

The offset bench (bench/offset.sp) is the constellation deck with the RF source at zero amplitude,
still behind its 50 ohm, and bench/offset.py averages every state as the constellation does. With
the mixer on gated drivers (F1 fixed) but before the bank clear, the offset at tt was (offset bench,
tt, schematic core):

.. list-table::
   :header-rows: 1

   * - States
     - I min / max / rms (mV)
     - Q min / max / rms (mV)
     - Magnitude max / rms (mV)
   * - quadrant 0
     - -0.089 / 0.022 / 0.026
     - -0.017 / 0.018 / 0.008
     - 0.089 / 0.027
   * - quadrant 1
     - -0.122 / 0.004 / 0.031
     - -0.058 / 0.016 / 0.018
     - 0.136 / 0.036
   * - quadrant 2
     - -0.011 / 0.063 / 0.018
     - -0.119 / 0.002 / 0.030
     - 0.135 / 0.035
   * - quadrant 3
     - -0.137 / 0.008 / 0.035
     - -0.058 / 0.001 / 0.016
     - 0.149 / 0.038
   * - all 64
     - -0.137 / 0.063 / 0.028
     - -0.119 / 0.018 / 0.020
     - 0.149 / 0.034

- The first cut's 0.1 to 0.6 mV came mostly from the late sample pulses of F1. Holding 0x07 for sixty
  cycles gives (0.016, -0.013) mV with the gated mixer lines against (-0.186, +0.302) mV without
  (scratch runs, tt, RF off).
- What remained was history, not the code. The largest offsets fell on the first state after the
  sign switches flip (0x47, 0x87, 0xC7) and on 0x27, where the 8-unit group switches on after a long
  idle, and those states still moved 0.06 to 0.08 mV between their third and fourth cycle. The
  same codes read about 0.001 mV on a later visit. It is the memory of the previous state described
  above, carried on the baseband nodes and passed on by the slices.
- The common mode of the baseband nodes recovers slowly (from 3.7 to 0.5 mV with a time constant
  of about 23 ns after 0x07 to 0x00), but the differential output stays under 0.002 mV, so the
  40 kohm bias of the RF node is not a cause.

The bank clear and sampling by every group remove the idle units' stale charge, which was one of
the two causes. With them (offset bench, schematic core without route estimates, drivers before
their resize) the offset reads, in mV:

.. list-table::
   :header-rows: 1

   * - Corner
     - I min / max / rms
     - Q min / max / rms
     - Magnitude max / rms
     - Largest move, third to fourth cycle
   * - tt
     - -0.109 / 0.062 / 0.022
     - -0.104 / 0.012 / 0.017
     - 0.121 / 0.027
     - 0.079
   * - ss_cold
     - -0.050 / 0.021 / 0.009
     - -0.053 / 0.011 / 0.008
     - 0.057 / 0.012
     - 0.022

The largest values still fall on the first state after the sign switches flip. The ff_hot run was
stopped unfinished to free the machine for the sign-off run, so there is no offset table at ff_hot
after the bank clear.

The constellation at tt with the RF phase advanced by 180 degrees (make constellation-180, same
netlist) reads 0.695 degrees and 0.282 dB rms with 63 states, against 0.686 degrees, 0.236 dB and 65
states in list order with the normal phase (the order check's first run). The two misses are 0x60
and 0xA0, the a = 0 steps after a quadrant change, at -1.06 and -1.05 dB against the 1 dB window.
With the normal phase the same states read -0.79 and -0.78 dB, so the error of the first state after
a sign flip has a part that follows the signal and a part that does not. That fits the two
candidates above: the bus carries the signal of its old node, and the 12 um sign switches inject a
fixed charge when they toggle. Both land on the baseband nodes and decay by about half every LO
cycle. The function_tt row is therefore met only with about 0.2 dB to spare on those two states,
and depends on the RF phase of the bench.

LO windows and their loads
--------------------------

The window lines of lo_gen now drive only vm_drive, whose gated stages (NAND and inverter) feed both
the mixer switches (enable tied high, size 12) and the slice switches, so mixer and slice edges share
one delay and the gap between windows is lo_gen's own. The four lines carry equal loads: W2 holds two
share sets and two sample drivers, W1 two sample drivers, two fixed resets and two bank clears sized
like a sample driver, and W0 and W3 get two ballast NANDs each. A clock ballast on ckb_f in lo_gen
matches the load of the release flop on ck_f, which had made W1 and W3 6.5 ps narrower than W0 and
W2 (lo_timing, tt, 1.6 GHz, schematic).

The lo_timing bench holds lo_gen with vm_drive (every bit set), vm_core and the mixer switch gates as
loads and measures at vcm + Vth, with Vth taken from the deck's own operating point including the
body effect. Its figures before the bank clear was added (lo_timing, schematic, hand runs
of that version):

.. list-table::
   :header-rows: 1

   * - Corner, master clock
     - Slice margin (ps)
     - Entry margin (ps)
     - Spacing error (ps)
     - Smallest gap (ps)
     - Mixer window, share of half a period
   * - ss_cold, 0.8 GHz
     - 79.4
     - 86.1
     - 0.42
     - 88.3
     - 0.85
   * - ss_cold, 1.6 GHz
     - 85.9
     - 92.1
     - 0.85
     - 94.2
     - 0.69
   * - tt, 0.8 GHz
     - 46.9
     - 52.9
     - 0.54
     - 53.0
     - 0.91
   * - tt, 1.6 GHz
     - 47.4
     - 53.3
     - 0.59
     - 53.5
     - 0.82
   * - ff_hot, 0.8 GHz
     - 38.6
     - 37.3
     - 0.88
     - 42.5
     - 0.92
   * - ff_hot, 1.6 GHz
     - 38.6
     - 37.4
     - 0.91
     - 42.5
     - 0.86

With the bank clear, the merged drivers and the merged ballast the same bench reads as below
(lo_timing, schematic core, every corner and both clocks in one run). Every line carries about
133 fF at tt (125 at ss_cold, 139 at ff_hot), measured by charge with the line driven by a ramp.

.. list-table::
   :header-rows: 1

   * - Corner, master clock
     - Slice margin (ps)
     - Entry margin (ps)
     - Spacing error (ps)
     - Smallest gap (ps)
     - lo_gen current (mA)
   * - ss_cold, 0.8 GHz
     - 79.3
     - 72.9
     - 0.55
     - 88.1
     - 1.71
   * - ss_cold, 1.6 GHz
     - 85.7
     - 78.7
     - 0.93
     - 94.1
     - 2.51
   * - tt, 0.8 GHz
     - 46.9
     - 44.0
     - 0.53
     - 53.0
     - 2.15
   * - tt, 1.6 GHz
     - 47.3
     - 44.4
     - 0.61
     - 53.3
     - 3.11
   * - ff_hot, 0.8 GHz
     - 38.5
     - 32.7
     - 0.91
     - 42.3
     - 2.70
   * - ff_hot, 1.6 GHz
     - 38.5
     - 32.7
     - 0.94
     - 42.3
     - 3.83

Still open: the windows of the two clock phases differ in width by 4 to 5 ps at 1.6 GHz and 10 to 12
ps (about 2%) at 0.8 GHz. The likely cause is the trip point of the two single-ended clock
converters, which slower clock edges turn into a larger skew. It was not confirmed, and it is a
candidate for the remaining image.

Mismatch of the windows. The lo_timing bench now also prints window_image_db, the image ratio that the
four gated mixer windows imply on their own: each window passes the LO fundamental in proportion to
sin(pi f w) at its mean width w and turns it by its mean centre, and the image is what the four
phasors leave in the conjugate term. Twenty seeded samples at tt and a 0.8 GHz master clock (signoff
sim lo_timing --samples 20, lo_gen, vm_drive and mixer as schematics, vm_core extracted before the
channel change), against the same run without mismatch:

.. list-table::
   :header-rows: 1

   * - Figure
     - No mismatch
     - Median of 20
     - Worst of 20
   * - window-centre spacing error (ps)
     - 0.57
     - 2.76
     - 5.11
   * - spread of window widths (ps)
     - 11.3
     - 17.9
     - 35.7
   * - image implied by the windows (dB)
     - -43.1
     - -39.3
     - -32.8
   * - smallest gap (ps)
     - 50.6
     - 47.4
     - 44.9
   * - slice margin (ps)
     - 40.3
     - 36.9
     - 34.7

The gaps and slice margins stay positive in every sample, but the spacing error exceeds 2 ps in 14
of 20 samples, and 11 of 20 imply an image above -40 dB. The widths, not the centres, set most of it:
at 0.4 GHz a 560 ps window sits where sin(pi f w) still rises steeply, so a 36 ps difference between
windows is about a 5% difference in the fundamental that the two windows pass. Which devices of
lo_gen's divider and gating set the width spread was not traced, and nothing was resized for it.

Drawn core
----------

layout/vm_core.py draws vm_core (the four slices, their capacitor array and switches) with its own
devices. Each slice is one array of 6 rows by 9 columns of 2 x 2 um units in a ring of dummies, the I
path on rows 0, 2 and 4 and the Q path on rows 1, 3 and 5, each point-symmetric about its half-LSB
unit, with the six C_Z units in the bottom row either side of the centre column. The minus slices are
mirrors of the plus slices, and z and the shared-drain share switches sit at the slice centre. Every
unit has its own metal-4 trunk, with a grounded metal-4 track between any two neighbouring trunks, and
every track of the slice's own channel runs between grounded tracks. A ballast band under the array
tops up each group so that its capacitance to vss and to nodes outside its share is the same per unit
on both paths. In the global channel under the switches, the four baseband nets take the lowest rows,
each between two grounded tracks. The core measures 410 x 83 um and passes the kit's KLayout deck and
Magic with no error, and LVS matches 368 devices and 58 ports (make layout-check, signoff run
signoff/vm_core.toml --only drc,lvs).

Only capacitance to vss and to nodes outside a unit's share acts as part of that unit. Capacitance
between two plates that sample and share together holds equal and opposite charge, which drops out of
the sampled charge. The table gives both parts from the wiring capacitors of the extracted netlist at
tt, for the first drawing that landed and for the drawing now (the switch junctions, which scale with
the units, are not in it):

.. list-table::
   :header-rows: 1

   * - Group
     - Outside the share, per unit, I / Q (fF), landed drawing
     - Inside the share, I / Q (fF), landed drawing
     - Outside the share, per unit, I / Q (fF), now
     - Inside the share, I / Q (fF), now
   * - t0 (half-LSB unit)
     - 4.9 / 6.8
     - 5.1 / 4.0
     - 13.0 / 13.0
     - 0.7 / 0.7
   * - t1
     - 5.2 / 6.8
     - 9.6 / 8.2
     - 13.0 / 13.0
     - 1.2 / 1.3
   * - t2
     - 5.8 / 7.2
     - 16.5 / 14.9
     - 13.0 / 13.0
     - 2.5 / 3.0
   * - t3
     - 6.3 / 7.8
     - 28.7 / 24.8
     - 13.0 / 13.0
     - 4.0 / 4.5
   * - tf (fixed)
     - 8.8 / 9.8
     - 17.8 / 15.9
     - 13.0 / 13.0
     - 3.3 / 4.6

"Inside the share" is the group's capacitance to the other plates of its path and to z. What is left
of it is mostly to z (0.4 fF on t0, 2.1 fF on tf). The MIM adds 9.2 fF to every unit.

- **Ratios drifted with unequal routes.** The first drawing left the load per unit 55% apart between
  groups, and the extracted slice read 2.40 degrees rms over k = 0 to 7 against 0.74 on the
  schematic (slice bench, tt, no mismatch). Matching every group's load per unit within 1% fixed
  the ratios.
- **I and Q tracks coupled.** Equal loads alone moved every state by about +2.5 degrees, from 42 fF of
  coupling between I and Q tracks of the same group on adjacent rows. Grounded metal-4 shields and a
  channel split into blocks brought it to 10 fF.
- **C_Z diluted by the routes.** With the routes the effective C per unit is about 20 fF, so two C_Z
  units left C_Z at 0.17 C and states 2 and 5 read +3.8 and -3.0 degrees. Seven units give
  131.9 fF on z, 0.41 C on the I path and 0.39 C on the Q path in the core alone (extracted, tt),
  and the gm-stage gate adds about 0.05 C. The slice then reads -0.12, +2.47, -0.84 and +1.52
  degrees from ideal at k = 0, 2, 5 and 7 (slice bench, extracted, tt, no mismatch). Six units
  have served since the share switches were doubled (amplitude steps at 0.8 GHz, below).
- **Sign lines beside one baseband node.** Tracks packed freely put sap beside bb0 and sbp beside bb90
  in the global channel, 28.5 and 20.5 fF, with about 1 fF to the other node of each pair, so every
  sign flip kicked the pair apart (memory of the previous state, above). Each baseband net now has a
  row of its own between grounded tracks.
- **Q path heavier than the I path.** The landed drawing balanced each path to its own target, and
  the Q path's effective C came out about 4% above the I path's (337.6 against 323.3 fF), because the
  Q straps of the small groups crossed the I block of the channel. The ballast now has one target for
  both paths (13.0 fF a unit), and the image of code 0x07 fell from -38.3 to -53.8 dB at tt (model
  bench, extracted).
- **Half-LSB unit beside the fixed capacitor.** See the amplitude steps at 0.8 GHz below.
- **Spacing to the new grounded tracks.** The first drawing with them failed met4 spacing (0.25 um
  against 0.3) in two places: each unit's strap overhung its trunk by 0.05 um towards the grounded
  track beyond, and the 0.4 um landing pad of the outermost trunk stood beside the I-Q shield. The strap
  now ends flush with its trunk on that side (it keeps its via3 enclosure at the unit), and the space
  before the I-Q shield is widened by half the landing. The top row of the channel, at 0.6 um pitch,
  also put its landing pads 0.29 um from the band's met3 (met3.2, met3.3d), so the band starts 0.2 um
  higher (signoff run signoff/vm_core.toml --only drc,lvs).

Amplitude steps at 0.8 GHz
--------------------------

The band run at ss_cold and 0.8 GHz read 0.93 dB rms over its eight amplitude steps, with 0x20 (a = 0)
at -2.05 dB, against the 0.8 dB of the gain row, which the constellation measures at 0.6 GHz only
(band, ss_cold, 0.8 GHz, extracted, the drawing that first landed). The band deck now takes the hold
of a state in LO cycles (hold) and scores the last two cycles of every state, and the row band_gain of
signoff/element.toml holds its eight steps to 0.8 dB at both band edges and every corner. With every
state held twelve LO cycles the same run read 0.98 dB and 0x20 at -2.23 dB (make band-hold), so the
error was not the memory of the state before.

Scratch core runs separated the causes. They use a copy of the model bench's core deck that holds the
eight amplitude steps of p = 4 (vm_core with vm_drive, lo_gen and the gm stage, DC inputs through R_CG
and C_BB, three input segments a step, about 1.6 CPU minutes a run) and take each step's wanted term
from its solved 2 x 2 response. On the landed extracted core:

.. list-table::
   :header-rows: 1

   * - Corner, LO
     - a = 0 step, mean removed (dB)
     - RMS gain error, eight steps (dB)
   * - tt, 0.6 GHz
     - -0.99
     - 0.39
   * - ss_cold, 0.4 GHz
     - -1.10
     - 0.44
   * - ss_cold, 0.8 GHz
     - -1.86
     - 0.80
   * - ff_hot, 0.8 GHz
     - -0.84
     - 0.34

- About 1 dB is static. The half-LSB trunk ran between two fixed-capacitor trunks 0.7 um away, 3.9 fF
  of the unit's 20 fF on the I path and 2.9 fF on the Q path. The fixed capacitor sits at vcm while the
  half-LSB unit samples, and the two share together, so that charge drops out. The ballast had
  balanced each group's total capacitance, which is the wrong quantity (table above).
- The rest, at ss_cold and 0.8 GHz, is settling. The sample line is above vcm + Vth for about 170 ps
  there, and the half-LSB unit moved 0.64 of the way from its cleared level to the baseband node in
  that time, the two-unit group 0.72 (same deck with the nodes saved, a = 0). At a = 0 the half-LSB unit
  shares alone, so the step loses that difference. The switches were 0.42 um a unit, sized for the MIM
  alone (about 9 fF), while the unit with its trunk is about 20 fF.

Each attempt changed the landed extracted netlist by text and ran the same deck at ss_cold and 0.8 GHz.
Switch widths were scaled with their junction areas, and the drivers were left as they were.

.. list-table::
   :header-rows: 1

   * - Change
     - a = 0 step (dB)
     - RMS gain error (dB)
   * - none
     - -1.86
     - 0.80
   * - sample switches doubled
     - -1.22
     - 0.52
   * - share switches doubled
     - -1.25
     - 0.51
   * - sample and bank-clear switches doubled
     - -1.18
     - 0.51
   * - sample, bank-clear and fixed-reset switches doubled
     - -1.45
     - 0.62
   * - sample and share switches doubled
     - -0.55
     - 0.24
   * - sample, share, bank-clear and fixed-reset switches doubled
     - -0.77
     - 0.32
   * - sample and share switches doubled, half-LSB to fixed-capacitor coupling moved to vss
     - +0.08
     - 0.16

Moving only that coupling to vss at tt and 0.6 GHz took a = 0 from -0.99 to -0.05 dB. Doubling the
clear and reset switches as well did not help, and why was not traced.

The drawn core now has:

- a grounded metal-4 track between any two neighbouring trunks (trunk pitch 1.3 um against 1.0),
  which stops under the strap of the longer trunk and runs down to the higher of the two landings;
- one row per net in the slice's own channel with a grounded track between any two rows (0.6 um
  pitch), and 2 um between the ballast plates of two groups, where 0.4 um had coupled 0.5 fF;
- ballast sized to one target of 13.0 fF a unit outside the share, for both paths;
- sample and share switches of 0.84 um a unit, with the drivers unchanged;
- six C_Z units instead of seven. The doubled share switches put twice the drain junction on z, and
  with seven units the fitted C_Z/C read 0.45, 0.47 and 0.44 at tt, ss_cold and ff_hot (model bench,
  extracted), above the 0.2 to 0.45 budget. With six it reads 0.41 at tt and 0.43 at ss_cold.

The extracted couplings inside a share fell to 0.17 fF between the half-LSB unit and the fixed
capacitor (3.9 before), 1.1 fF between the four- and eight-unit groups (11.2) and 0.9 fF between the
eight-unit group and the fixed capacitor (12.2), I path, tt. The same scratch core runs on this
drawing:

.. list-table::
   :header-rows: 1

   * - Corner, LO
     - a = 0 step (dB)
     - RMS gain error (dB)
   * - tt, 0.6 GHz
     - -0.26
     - 0.12
   * - ss_cold, 0.4 GHz
     - -0.28
     - 0.13
   * - ss_cold, 0.8 GHz
     - -0.31
     - 0.16
   * - ff_hot, 0.8 GHz
     - -0.23
     - 0.13

Runs of the whole element with this drawing before its CI run (signoff sim, one bench at one corner,
extracted core):

- band at ss_cold and 0.8 GHz: 0.36 dB with 0x20 at -0.80 dB, and with twelve-cycle holds 0.25 dB
  with 0x20 at -0.39 dB (make band-hold), 17 of 17 states in both;
- constellation at tt: 0.32 degree and 0.22 dB rms, 65 of 65 states, the a = 0 steps at -0.51 to
  -0.57 dB;
- lo_timing: every slice line falls 1 to 5 ps later than before, and the smallest slice margin is
  22.3 ps (ff_hot, 0.8 GHz clock);
- power at tt: 23.24 mW against 22.59, from the larger switch gates;
- model at tt: image of code 0x07 at -53.8 dB against -38.3, beam-to-null ratio 45.9 dB.

The CI run of 76fbb54 met band_gain at both edges and every corner (0.12 to 0.36 dB), function_tt
and function, and every row that held before.

Crossed corners
---------------

Each block's shortest bench was run once at twelve crossings of process, supply, temperature and
passives that the sign-off corners leave out (make crossings, schematic, before the bank clear).
Slow silicon with low R and C runs cold at 1.62 V, where low R raises the tail and sink currents with
the least headroom. Fast silicon with high R and C runs hot at 1.98 V, with the lowest constant-gm
current and the longest R_CG C_BB against the fastest edges. sf and fs take typical passives at both
supply and both temperature extremes.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Worst crossing and figure
     - Limit
     - Result
   * - cgm_bias
     - bias_startup
     - ss_cold 158.3 ns, ss_cold_rlow 153.9 ns
     - 1000 ns
     - 12 of 12 pass
   * - cgm_bias
     - bias_step
     - ss_cold 1.99%
     - 20%
     - 12 of 12 pass
   * - cg_lna
     - frontend_op
     - sf, 1.62 V, -40 C: sink margin 0.085 V
     - saturated
     - 12 of 12 pass
   * - gm_stage
     - frontend_op
     - ff, 1.62 V, 125 C: tail margin 0.120 V
     - saturated
     - 12 of 12 pass
   * - lo_gen
     - lo_timing at 1.6 GHz on the real loads, as the lo_gen speed check runs it
     - fs, 1.98 V, -40 C: smallest gap 36.6 ps; sf, 1.62 V, -40 C: window 0.78 of half a period
     - spacing within 2 ps, gap and margins positive, window 0.6
     - 12 of 12 pass
   * - cg_lna
     - s11
     - ss_cold_rlow -10.6 dB
     - -8 dB
     - 12 of 12 pass
   * - element
     - power
     - fs, 1.98 V, 125 C: 31.6 mW; 15.7 mW at ss_cold
     - 24 mW at tt only
     - printed, no limit at a crossing
   * - vm_core, vm_drive, mixer
     - band at 0.8 GHz, extracted core
     - ss_cold, ss_cold_rlow and fs, 1.62 V, -40 C: 0x20 at -2.0 dB
     - 17 states
     - 5 of 12 pass, every miss is 0x20 (a = 0)

No block stopped working. The band run missed its row at seven crossings, each time by one state,
the a = 0 step 0x20 right after the quadrant change from 0xE7, read 1.1 to 2.0 dB low against its
1 dB window; it reads -0.04 to -0.97 dB at the other five. That was the same miss as the function row
then had at the sign-off corners, so no crossing was added as a row of its own. The band row comes
from bench/crossings.py --bench band --band --core with the extracted core as it stood before the
amplitude steps were mended (above), and was not run again after (66 minutes of wall time and 241 CPU
minutes on six workers). The lo_gen row
comes from a later run with the final drivers and the bank clear (make crossings, lo_speed alone).
The s11 and power rows come from a run with the sign driver of this version and the extracted core
before the channel order changed (bench/crossings.py --bench s11 --bench power --core, 24 minutes of
wall time and 129 CPU minutes on six workers). At 1.98 V the supply power exceeds 24 mW at five
crossings (24.7 to 31.6 mW); the specification holds power at tt only, so this is recorded and not
judged.

Model of the element
--------------------

The model (model/element.sv) evaluates the steady state of the charge-sharing sequence for every
code: the I path shares into z in W2 and the Q path in W0, each with its fixed capacitor reset to vcm,
and z keeps its charge in between, so C_Z = 0 leaves the bare rational approximation (3.0 degrees
rms, test of the model). Each slice pair and path has its own half-LSB, 2, 4 and 8 unit groups, and
the fixed capacitors stay at 12 units, which sets the unit. The front end is G(A) = GAIN (1 + c2 A^2 +
c4 A^4), and the imbalance b ahead of the banks gives the image. The model bench fits all of these at
its corner from three block runs, evaluates the 256 codes through ctrl in Icarus, and holds the one
code table of the beam search (0x07, 0xA7, 0x6D, 0x0E, 50.8 to 64.8 dB on the nominal constellations
at C_Z/C of 0.2, 0.3 and 0.45) against the fitted model.

- **Core run.** vm_core with vm_drive, lo_gen and the gm stage, at the fifteen codes of quadrant 0 in
  the characterisation list, with DC inputs on the baseband nodes through their 2 pF capacitors and
  R_CG. Three segments a code (I pair driven, Q pair driven, both negative) give the response of
  each slice pair to x and y and the offset, against x and y as the banks sample them at the end
  of W1 and W2.
- **Front-end run.** cg_lna and the mixer at 0.6 GHz from -30 to 0 dBm, with 25% gate pulses of 40 ps
  edges through 100 ohm, baseband phasor against amplitude.
- **Image run.** The image deck at eight LO cycles a phase. b ahead of the banks is the measured ratio
  less the image that the fitted banks make at 0x07 themselves, so the model gives the measured
  image back at that code.

The held values of z did not follow the bare sequence in the drawing that first landed. In the core run
at a = 0, z moved by a third of its value during W1 and W3, when nothing shares into it (core run, tt,
extracted core). Its extracted netlist showed why: z couples 0.5 to 1.9 fF to each top plate of its slice and to
the sampling bus, and the top plates of the groups couple 4 to 12 fF to one another (the 4 and 8
unit groups of a path 11.2 fF, the 8 unit group and the fixed capacitor 12.2 fF). Every group samples
in every cycle, so the top plates of the groups left out of the share still swing with the input
and pull on the sharing network. A fit of unit counts and C_Z from the held values gave C_Z/C of 0.66,
a half-LSB unit of 0.5 to 0.7 and a model that missed the transistors by 3.1 degrees rms (first
attempt, below). The model therefore carries an unselected-group term for each of the 2, 4 and 8
unit groups of a path, and the fit matches the cycle-average responses of the core run by damped
Gauss-Newton through Icarus. It then agreed with the whole element within 0.29 degrees rms over the
32 full-amplitude states (core run at tt against the constellation of the CI run of a504c4f). With the
drawing now, the model_agree bench, which repeats both runs, reads 0.27 degrees (CI run of 76fbb54).

The fitted parameters are effective ones, because the coupling terms trade against them. On the drawing
that first landed the half-LSB unit came out at 0.02 to 0.53 units, the 8-unit group at 5.5 to 6.7 and
C_Z/C at 0.28 to 0.34 (model bench at the three corners). Its core run alone reproduced the static
error of the a = 0 steps, 1.1 dB in vm_core itself without the mixer and without any memory of the
state before. The cause was the half-LSB trunk's coupling to the fixed capacitor, not the unselected
groups (amplitude steps at 0.8 GHz, above). With every trunk between grounded tracks the half-LSB unit
comes out at 0.72 to 0.96 units, the 8-unit group at 7.2 to 7.9 and C_Z/C at 0.40 to 0.43, inside the
0.2 to 0.45 of the budget (model bench at the three corners, CI run of 76fbb54).

Control logic timing
--------------------

ctrl goes through the stock OpenROAD flow for sky130hd (flow/run.py) with strobe at 4 ns, faster than
the benches' fastest strobe of 5 ns, and a 5% derate. Every control bit must settle within one LO
cycle at 0.8 GHz (1.25 ns) of the strobe, so that the baseband nodes still settle in the first two LO
cycles of a four-cycle state. The first RTL missed 4 ns by 4.17 ns at the slow corner: the multiplier
of the sine index and the sequencer's decode of the next list entry took about 6 ns. The decoder is
now a table of the two bank settings, a register holds the next list entry, and the bits that reset
to 1 are stored inverted in flops that reset to 0. An equivalence run of the old and new RTL over
400,000 random strobes, mode changes and resets found no difference, and the logic bench passes.

All input and register paths now meet 4 ns, and hold is met. Strobe to the control bits still misses
its 1.25 ns by 0.48 ns at the slow corner (flow bench, ss_n40C_1v60):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst setup slack (ns)
     - Limiting path
   * - table decoder, stock settings
     - -0.763
     - output; code -0.744
   * - next entry register resets to 0, area mapping, larger clock clusters
     - -0.709
     - output
   * - no clock tree (pre-tree hook), no port buffers
     - -0.327
     - code -0.327, output -0.311
   * - area mapping, no output buffers, buf_8 clock tree, reset budget
     - -0.520
     - output
   * - as above, utilization 50 and density 0.7 (kept)
     - -0.478
     - output sa
   * - as above with no clock tree
     - -0.277
     - code -0.277, output -0.222

The stock flow always builds a root and two leaf buffers on strobe (0.51 to 0.57 ns), and the fastest
flop takes 0.83 to 0.93 ns into 20 fF at the slow corner, against 1.095 ns left after the derate. Even
with no clock tree and no wire, the bits that reset to 1 miss by up to 0.02 ns. Closing it needs the
control bits retimed nearer the slices or a budget tied to the LO rather than to the strobe, both
changes to the analog side, so the row stays on the pending list.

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
  0.45 budget. Two MIM units were added on each z node, which gave about 0.25 C on the schematic.
  The drawn core needs seven (see the drawn core below).
- **Bank charge carried into the next state.** See the memory of the previous state above. Every
  bank group now samples every cycle and is cleared to vcm in an idle window.
- **Sign lines routed beside one baseband node.** On the extracted core every quadrant change
  kicked the baseband pair apart by 8 to 14 mV, from 28.5 and 20.5 fF between a sign line and one
  node of its pair, and the first state after the change missed by up to 7.3 degrees. The baseband
  nets now run between grounded tracks, and the sign lines have a break-before-make driver (memory
  of the previous state, above).
- **Drivers sized for schematic lines.** The gate drivers were sized for two slices' switch gates
  and about 6 fF of wire, but the drawn core puts 10 to 55 fF of route on each line. The size-2
  driver of the two-unit share then left that group short of its share at ss_cold. The full-amplitude
  phases alternated with bit 0 of the bank setting by up to 9 degrees, and the run read 5.14 degrees
  rms, 1.90 dB rms and 36 states (constellation, ss_cold, extracted). In the slice bench at ss_cold,
  k = 1 and k = 6 read -2.1 and +7.1 degrees from ideal. Every driver is now sized for about 7 fF of
  its line per unit of size. The same slice runs then read -0.4 and +1.6 degrees at ss_cold and +0.5
  and +1.1 degrees at tt (slice bench, extracted, no mismatch). The window lines grew to 96 units of
  driver input, with a ballast of 46 on W0 and W3, and lo_timing still holds every margin above
  27 ps and the spacing within 1.43 ps at ss_cold and ff_hot (lo_timing, both clocks).
- **Run time of the split drivers.** Moving the mixer onto gated drivers and adding the window-line
  ballast made the power run 1.6 times slower (power, tt, schematic, 379 s against 237 s side by
  side on a loaded machine). The ballast is now one merged NAND a set (5 devices instead of 24),
  the four sample lines of a path timing share one driver and the half-LSB and fixed shares another,
  since all of them pulse in every cycle. KLU brought a further 29% (power, tt, 229 s against
  321 s of CPU).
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

Model
~~~~~

- **Unit counts from held values.** The first fit solved the held values of z after each share for
  the hold fraction and share fraction of every path and bank setting, and fitted binary groups to
  them. At a = 0 the hold fraction came out at 0.67 to 0.77 against 0.26 at full scale, the fitted
  C_Z/C at 0.66, and the model's phases missed the transistors by 3.1 degrees rms with 2.6 degrees of
  their own (core run, tt, extracted core, against the constellation of the CI run of a504c4f). The
  held values are moved by the coupling of the top
  plates to z. The fit now matches cycle-average responses, with an unselected-group term.
- **Fixed capacitor and gain free.** With the Q path's fixed capacitor free the fit put it at 18.9
  units and the half-LSB unit at -0.1. With a common gain free it fitted the core run better (rms
  misfit 0.0008 against 0.0015) and agreed worse with the whole element (0.47 against 0.28 degrees
  rms). Both are held now: the fixed capacitors at 12 units, and the gain at one, with x and y read
  at the sampling instant so that the charge the banks draw from the baseband capacitors does not
  enter.

- **Planted slip for the model.** The first slip tried was the half-LSB unit of the I path of the I
  slices never sharing (its share gate on vss). The fitted unit fell from 0.48 to -0.24 and the image
  rose to -30.9 dB at tt, but the beam-to-null ratio only fell from 35.4 to 32.4 dB, since the one
  code table does not lean on that unit, and the core run took over 36 CPU minutes instead of about
  12 (model bench, tt, first core deck). CI reruns a fault's row at every corner after everything
  else, so the planted slip is now the bb90 mixer switch drawn as one 4 um finger instead of four,
  which leaves the core run alone and puts the image at -24.2 dB at tt (image run alone, extracted
  core), against the image row's -35 dB.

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
