flock-vector receiver element
=============================

flock-vector is one element of a 0.4 to 0.8 GHz phased-array receiver in SKY130. It takes one antenna
signal and delivers zero-IF I and Q output currents that are rotated and scaled by an 8-bit code: 5 bits
of phase (32 steps of 11.25 degrees) and 3 bits of amplitude. A common-gate stage matches 50 ohm and drives
a 4-phase passive sampling mixer. Four charge-redistribution slices sample the mixer's baseband capacitors
in the windows in which those capacitors are disconnected from the RF node, and form the rotated I and Q
by the rational sine approximation 7/4 * a/(a + 3/4). A source-degenerated gm stage turns the slice outputs
into currents for a later four-element combiner. A current-mode divide-by-two makes the four 25% LO windows
from a master clock at twice the LO. There is no trim: one code table serves every part and corner.

Block diagram
-------------

::

                                                                    clk_p/clk_n (0.8-1.6 GHz)
                                                                           |
  rf_in --Cin--[cg_lna]--Cac--+-- mixer (4 switches) --bb0 bb90 bb180 bb270   [lo_gen] <-- rst_n
    50 ohm        ^           |                          |    |    |     |        | W0..W3
                  |         Rbias                        +----+--+-+-----+        v
             [cgm_bias]       |                                  |          [vm_drive] (gated drivers,
              start-up       vcm ----------------------- [vm_core: 4 slices] <--  mixer lines too)
                                                                 | z_ip z_in z_qp z_qn
  code[7:0], test_mode[1:0], --> [ctrl] -- wa[2:0] wb[2:0] sa sb -+
  strobe, rst_n                                                  |
                                                            [gm_stage] --> out_ip out_in out_qp out_qn

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rf_in
     - input
     - 50 ohm single-ended RF, 0.4 to 0.8 GHz, DC-blocked inside
   * - clk_p, clk_n
     - input
     - Differential master clock at 2 f_LO, 0.8 to 1.6 GHz, AC-coupled inside
   * - code[7:0]
     - input
     - Phase p = code[7:3], amplitude a = code[2:0], loaded on the strobe in normal mode
   * - test_mode[1:0]
     - input
     - 0 normal, 1 characterisation list of 64 states, 2 all 256 codes, 3 reserved (acts as normal)
   * - strobe
     - input
     - Loads the code (normal mode) or steps the sequencer, on its rising edge
   * - rst_n
     - input
     - Asynchronous reset of the control logic to code 0x07; holds the divider and all windows low
   * - out_ip, out_in, out_qp, out_qn
     - output
     - Drain currents of the gm stage into the combiner load
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 C
   * - RF input and LO frequency
     - 0.4 to 0.8 GHz
   * - Master clock
     - 0.8 to 1.6 GHz, differential, 0.4 V peak on each side from 50 ohm in the benches
   * - Load of each output (benches)
     - 1.2 kohm to vss with 0.2 pF
   * - Input level of the characterisation runs
     - -25 dBm available from 50 ohm

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V,
125 C, low R and C).

Electrical characteristics
--------------------------

The source column says which netlist made each figure: "extracted" is the whole element with vm_core
extracted from its layout (capacitance only) and every other block as a schematic with junction areas and
estimated wire loads, with the control logic as RTL; "model" is the real-number model with its parameters
fitted from block runs at that corner. Misses are in bold.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source and run
   * - RMS phase error, 32 full-amplitude states
     - at most 4.0 deg
     - 0.32
     - 0.46
     - 0.50
     - extracted, 0.6 GHz LO; constellation bench, CI run of 76fbb54
   * - RMS gain error, 32 amplitude steps
     - at most 0.8 dB
     - 0.22
     - 0.13
     - 0.17
     - extracted, 0.6 GHz LO; constellation bench, CI run of 76fbb54
   * - RMS gain error, eight amplitude steps at 0.4 / 0.8 GHz
     - at most 0.8 dB
     - 0.24 / 0.12
     - 0.19 / 0.36
     - 0.20 / 0.23
     - extracted; band bench, CI run of 76fbb54
   * - States within their window, 64-state list and phase check
     - 65 at tt
     - 65
     - 65
     - 65
     - extracted, 0.6 GHz LO; constellation bench, CI run of 76fbb54
   * - States within their window, band run at 0.4 / 0.8 GHz
     - 17
     - 17 / 17
     - 17 / 17
     - 17 / 17
     - extracted; band bench, CI run of 76fbb54
   * - Phase sigma from mismatch, one slice, 20 samples
     - at most 1 deg
     - 0.050
     -
     -
     - extracted, 0.6 GHz LO; slice_mismatch bench, CI run of 76fbb54
   * - Worst S11, 0.4 to 0.8 GHz
     - at most -8 dB
     - -12.9
     - -13.7
     - -12.4
     - extracted; s11 bench, CI run of 76fbb54
   * - Input P1dB at 0.6 GHz
     - at least -20 dBm
     - -5.9
     - -9.9
     - -2.3
     - extracted; p1db bench, CI run of 76fbb54
   * - Supply power, 0.8 GHz LO
     - at most 24 mW at tt
     - 23.2
     -
     -
     - extracted; power bench, CI run of 76fbb54
   * - Bias start-up time
     - at most 1000 ns
     - 116
     - 158
     - 110
     - schematic; bias_startup bench, CI run of 76fbb54
   * - Bias overshoot after a supply step
     - at most 20 %
     - 1.2
     - 2.0
     - 0.4
     - schematic; bias_step bench, CI run of 76fbb54
   * - Image over wanted term, code 0x07
     - at most -35 dB
     - -53.8
     - -50.5
     - -50.6
     - extracted, 0.6 GHz LO; model bench (image run), CI run of 76fbb54
   * - Beam at 30 deg over null at -15 deg, four elements
     - at least 20 dB
     - 45.9
     - 44.6
     - 44.0
     - model with the image, 0.6 GHz LO; model bench, CI run of 76fbb54
   * - In-band IIP3 (stretch)
     - at least -6 dBm
     - 4.9
     - 0.1
     - 11.5
     - model of cg_lna and the mixer, 0.6 GHz LO; model bench, CI run of 76fbb54
   * - Model against transistors, 32 full-amplitude states
     - at most 0.5 deg at tt
     - 0.27
     -
     -
     - model and extracted, 0.6 GHz LO; model_agree bench, CI run of 76fbb54
   * - C_Z/C of the I and Q slices (fitted, no limit)
     - 0.2 to 0.45 budgeted
     - 0.41 / 0.41
     - 0.43 / 0.43
     - 0.40 / 0.40
     - extracted, 0.6 GHz LO; model bench, CI run of 76fbb54

The rows marked 0.6 GHz LO were run at that LO frequency only. At 0.8 GHz the amplitude steps are held by
the band run's gain row (0.36 dB over the eight steps at p = 4 at ss_cold), and the band run's eight
full-amplitude states read 0.57 degree rms there, against 0.46 degree over the 32 states at 0.6 GHz. The
image and the beam-to-null ratio were not run at 0.8 GHz.

The a = 0 steps read -0.51 to -0.57 dB at tt (constellation) and -0.80 dB at ss_cold and 0.8 GHz (band), where
part of the error is the memory of the state before (control and timing, below).

The model's figures come from its fit at each corner. The code table (0x07, 0xA7, 0x6D, 0x0E) was
searched once on the nominal constellation and is the same at every corner and for every part. The
IIP3 is that of the front end's fitted compression alone (the gm stage is not in it), from two tones
through the fitted curve.

Control and timing
------------------

A code is loaded on the rising edge of strobe in normal mode (test_mode 0). In test mode 1 the strobe
steps through the 64-state characterisation list (the 32 full-amplitude codes {p, 7}, then the eight
amplitude steps {8q + 4, a} in each quadrant q), and in test mode 2 through all 256 codes. The first strobe
after reset or after any change of test_mode presents entry 0 of the selected list, and both lists wrap.
All control bits leave one register on the same strobe edge.

Code {p, a}, with p = 8q + k, sets the sine bank to s = floor((2k + 1)(a + 1)/16) and the cosine bank to
a - s. A bank at setting m transfers F(m) = 7/4 (m + 1/2)/(m + 13/2), and the ideal output I + jQ is
F(a - s) + jF(s) turned by q times 90 degrees. The gain rows compare each amplitude step's magnitude with
this ideal after removing the mean dB error.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Strobe period, fastest in the benches (four LO cycles at 0.8 GHz)
     - 5 ns
   * - Strobe period constrained in the flow
     - 4 ns
   * - code and test_mode: latest change after a strobe, held after it
     - 2.0 ns, 0.5 ns
   * - rst_n release before the first strobe
     - at least 2.0 ns
   * - Strobe to control bits, budget (one LO cycle at 0.8 GHz)
     - 1.25 ns
   * - Worst setup slack, slow / fast Liberty, 5% derate
     - **-0.48** / 0.62 ns
   * - Worst hold slack, slow / fast Liberty
     - 0.14 / 0.27 ns
   * - Routing and DRC violations
     - 0

The slack figures come from the flow bench (stock OpenROAD flow for sky130hd, ss_n40C_1v60 and
ff_100C_1v95 Liberty, routed netlist with its parasitics, CI run of 76fbb54). The one
failing path is strobe to the control bits at the slow corner: the clock tree that the stock flow
builds (0.51 to 0.57 ns) and the flop's clock-to-output delay into 20 fF (0.83 to 0.93 ns) exceed the
1.25 ns budget. All paths from code, test_mode and the sequencer's registers meet 4 ns.

The whole-element benches hold each state for four LO cycles and measure the last two, so a strobe may
come every 5 ns at a 0.8 GHz LO. A state is not fully settled by then: at ss_cold and 0.8 GHz the a = 0 step
that follows a full-amplitude state reads -0.80 dB over the last two cycles of a four-cycle hold and
-0.39 dB over the last two of a twelve-cycle hold (make band-hold).

After power-up the RF node charges to vcm through the 40 kohm bias resistor and the 10 pF coupling
capacitor (0.4 us), so the outputs are not valid until several of those time constants after the supply
and clock are up. The benches start the RF and baseband nodes at vcm, so none of them covers that start.

Mismatch gives the outputs a DC offset, which was not simulated. Without mismatch the offset at code 0x07
is 0.02 to 0.06 mV (image run of the model bench, CI run of 76fbb54), against about 1.5 mV for an a = 0
step. A zero-IF measurement of the constellation cancels the offset, for example by reading each state at
two RF phases 180 degrees apart.

Reset release: all elements of an array share the master clock and must see the release of rst_n inside
one window, so that their dividers start on the same clk_p edge. The release (rst_n crossing vdd/2) is
taken by a rising edge of clk_p when it comes no later than 90 ps after that edge and no earlier than
260 ps after the edge before it. W0 is the first window, and it opens on the falling edge of clk_p after
the capturing edge. These figures come from the lo_gen release characterisation (make lo-gen-window) at
tt, ss_cold and ff_hot at 0.8 and 1.6 GHz, with 30 ps of margin on each side.

Power by block
--------------

At tt, 0.8 GHz LO, code 0x07, -25 dBm input (tools/power_by_block.py: the power bench with each block on
its own supply, extracted core):

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
   * - cgm_bias
     - 0.67
   * - cg_lna
     - 5.47
   * - lo_gen
     - 6.12
   * - vm_drive and vm_core
     - 9.49
   * - gm_stage
     - 1.49
   * - Total
     - 23.24

The total agrees with the power bench at tt (23.2 mW). Most of the vector modulator's share is the
switching of its gate lines, which pulse in every cycle whatever the code.

Curves
------

Constellation at tt, the 64 states of the characterisation list normalised by their common rotation
(constellation bench, tt, extracted core, CI run of 76fbb54):

.. image:: constellation_tt.png

Amplitude steps, gain error against the plan's ideal with the mean removed (constellation bench, extracted
core, CI run of 76fbb54):

.. image:: amplitude_steps.png

S11 at 0.4, 0.6 and 0.8 GHz (s11 bench, extracted core, CI run of 76fbb54). The bench measures the three
frequencies in one transient with the LO running, so the curve has three points a corner:

.. image:: s11.png

Gain compression at 0.6 GHz, whole element at code 0x07 (p1db bench, extracted core, CI run of 76fbb54):

.. image:: compression.png

Beam pattern of the code table on each corner's fitted model, image included, as the lower and upper
bound over the arrival phase of the wave (model bench at tt, ss_cold and ff_hot, extracted core,
CI run of 76fbb54). The vertical lines mark the beam at 30 degrees and the null at -15
degrees:

.. image:: beam_pattern.png

Layout of vm_core (layout/vm_core.py, make layout-plot):

.. image:: vm_core_layout.png

Noise figure estimate
---------------------

This is an estimate: ngspice has no periodic noise analysis and its devices are silent in transient.
cg_lna from a 50 ohm source into the RF bias resistor of the mixer gives a noise figure of 9.6 dB with
2.95 dB of voltage gain from the source EMF to the RF node (.noise at 0.6 GHz, tt, schematic,
tools/noise_estimate.py). Each path then samples kT/C onto its bank once a cycle (27 units
of about 22 fF with their routes, 83 uV rms a sample), which folds into the band below f_LO/2. Referred
to the source through the same gain this adds about 4.1 dB, for an estimate of 13.7 dB at tt. The
estimate leaves out the mixer switches, the gm stage and the averaging over the four slices.

What was not run
----------------

- No noise was simulated with the switching running; the noise figure above is an estimate.
- S11 was measured at 0.4, 0.6 and 0.8 GHz only.
- The IIP3 and the beam-to-null ratio come from the model. No two-tone run and no run of four elements
  on transistors was made.
- Mismatch was run on one slice of the drawn core (slice_mismatch) and on lo_gen's window timing (20
  samples at tt); the whole element was not run with mismatch.
- Only vm_core is drawn. Every other block is a schematic with junction areas and estimated wire
  loads, and the element's top level has no layout.
- The whole-element benches run ctrl as RTL with 10 ps delays. The routed ctrl was timed by static
  timing analysis only (flow bench), and its gate-level netlist was not simulated with the analog
  blocks.
- The crossed corners (twelve combinations of process, supply, temperature and passives) were run on
  the short benches and on the band run only, not on the constellation, p1db or model benches, and
  before the drawn core took its present form.
