# flock-vector

flock-vector is one element of a 0.4 to 0.8 GHz phased-array receiver, designed at transistor level in SKY130 for 1.62 to 1.98 V and -40 to 125 C. Its core is a switched-capacitor vector modulator with 5 bits of phase and 3 bits of amplitude, merged into a 4-phase passive sampling mixer. A common-gate stage matches the 50 ohm input, four charge-redistribution slices rotate and scale the baseband samples by the rational sine approximation 7/4 * a/(a + 3/4), and a source-degenerated gm stage delivers zero-IF I and Q currents to a later four-element combiner. Every bank group samples in every cycle and is cleared to vcm in an idle window, so the load on the baseband nodes depends neither on the code nor on the state before it. A current-mode divide-by-two makes the four 25% LO windows from a master clock at twice the LO. There is no trim.

```
                                                                   clk_p/clk_n (0.8-1.6 GHz)
                                                                          |
 rf_in --Cin--[cg_lna]--Cac--+-- mixer (4 switches, W0..W3) --bb0 bb90 bb180 bb270     [lo_gen] <-- rst_n
   50 ohm        ^           |                                  |    |    |     |      CML /2, 25% windows
                 |         Rbias                                +----+--+-+-----+          |
            [cgm_bias]       |                                          |                  |
             start-up       vcm -------------------------------- [vm_core: 4 slices] <-- [vm_drive] <-- W0..W3
                                                                        | z_ip z_in z_qp z_qn     (gated drivers,
                                                                        |                          mixer lines too)
 code[7:0], test_mode[1:0], ---> [ctrl (SV)] --- wa[2:0] wb[2:0] sa sb --+
 strobe, rst_n                                                          |
                                                                   [gm_stage] --> out_ip out_in out_qp out_qn
```

## Results

The datasheet (doc/datasheet.rst) gives the element's ports, conditions, electrical table at the three corners, timing, power by block and curves. The figures below come from the CI run (.ci/run) of 76fbb54 on a clean clone, with vm_core extracted from its layout (capacitance only) and every other block as a schematic with junction areas and estimated wire loads, and the control logic running as RTL. Misses are in bold and stand on the pending list with their cause.

| Row | Limit | Bench | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| rms phase error, 32 states | at most 4.0 deg | constellation | extracted, 0.6 GHz LO | 0.32 | 0.46 | 0.50 |
| rms gain error, amplitude steps | at most 0.8 dB | constellation | extracted, 0.6 GHz LO | 0.22 | 0.13 | 0.17 |
| states within window (function_tt) | 65 at tt | constellation | extracted, 0.6 GHz LO | 65 | 65 | 65 |
| states within window, 0.4 / 0.8 GHz (function) | 17 | band | extracted | 17 / 17 | 17 / 17 | 17 / 17 |
| mismatch phase sigma, 20 samples, worst of k = 0, 2, 5, 7 | at most 1 deg | slice_mismatch (signoff/vm_core.toml) | extracted, 0.6 GHz LO | 0.050 | | |
| worst S11, 0.4 to 0.8 GHz | at most -8 dB | s11 | extracted | -12.9 | -13.7 | -12.4 |
| input P1dB at 0.6 GHz | at least -20 dBm | p1db | extracted | -5.9 | -9.9 | -2.3 |
| supply power | at most 24 mW at tt | power | extracted | 23.2 | | |
| bias start-up | at most 1000 ns | bias_startup | schematic | 116 | 158 | 110 |
| bias overshoot after a supply step | at most 20 % | bias_step | schematic | 1.2 | 2.0 | 0.4 |
| beam-to-null ratio | at least 20 dB | model | model, 0.6 GHz LO | 45.9 | 44.6 | 44.0 |
| in-band IIP3 (stretch) | at least -6 dBm | model | model, 0.6 GHz LO | 4.9 | 0.1 | 11.5 |
| model against transistors | at most 0.5 deg at tt | model_agree | model and extracted, 0.6 GHz LO | 0.27 | | |
| logic bench failures, unknown outputs after reset | 0, 0 | logic | RTL | 0, 0 | | |
| routing and DRC violations of ctrl | 0 | flow | routed | 0 | | |
| worst setup / hold slack of ctrl at the slow and fast Liberty | at least 0 ns | flow | routed | **-0.48** / 0.14 | | |

The project's own rows:

| Row | Bound | Bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| rms gain error of the eight amplitude steps, 0.4 / 0.8 GHz (band_gain) | at most 0.8 dB | band | 0.24 / 0.12 | 0.19 / 0.36 | 0.20 / 0.23 |
| slice line open before the next mixer window (lo_slice_margin), 0.8 / 1.6 GHz clock | at least 0 ps | lo_timing | 35.8 / 37.1 | 76.8 / 96.2 | 22.3 / 22.7 |
| slice line opens after the previous window (lo_slice_entry) | at least 0 ps | lo_timing | 53.9 / 54.9 | 95.1 / 108.3 | 39.0 / 39.3 |
| window-centre spacing error (lo_spacing) | at most 2 ps | lo_timing | 0.58 / 0.67 | 0.66 / 1.45 | 0.93 / 0.99 |
| smallest gap between windows (lo_gap) | at least 0 ps | lo_timing | 50.6 / 51.8 | 90.3 / 103.2 | 38.7 / 39.1 |
| image implied by the four windows alone (window_image_db, printed, no bound) | none | lo_timing | -43.1 / -44.8 | -42.6 / -41.5 | -42.9 / -45.2 |
| image ratio (image), eight RF phases of eight LO cycles, 0.6 GHz LO | at most -35 dB, below -40 dB sought | model | -53.8 | -50.5 | -50.6 |

Every figure above is from the same CI run. The rows marked 0.6 GHz LO were run at that LO frequency only, and the amplitude steps at 0.4 and 0.8 GHz are held by band_gain. The image and the beam-to-null ratio were not run at 0.8 GHz. The drawn core passes the kit's KLayout deck and Magic with no error and matches its schematic (368 devices, 58 ports), and `signoff run signoff/vm_core.toml` ends in SIGNOFF PASS. Every trunk of the capacitor array and every track of a slice's own channel runs between grounded tracks, the ballast gives every group of both paths the same capacitance a unit to vss and to nodes outside its share, and the sample and share switches are sized for the unit with its routes. The a = 0 steps, which had read 1 to 2 dB low from the half-LSB trunk's coupling to the fixed capacitor and from unsettled switches, now read -0.51 to -0.57 dB at tt (constellation), and -0.80 dB at ss_cold and 0.8 GHz (band). The design notes (amplitude steps at 0.8 GHz) give the analysis and the attempts.

The model (model/element.sv) evaluates the charge-sharing sequence for all 256 codes with parameters fitted at each corner from three block runs: vm_core with its drivers at fifteen codes, cg_lna with the mixer over input power, and the element at code 0x07 over eight RF phases. Its equations carry a term for the groups left out of the share, which coupled to the sharing network in the drawing that first landed. One code table (0x07, 0xA7, 0x6D, 0x0E), searched over all 256^3 sets on the nominal constellation, serves every corner.

The constellation at tt (constellation bench, tt, extracted core, CI run of 76fbb54):

![constellation at tt](doc/constellation_tt.png)

The beam pattern of the code table on the fitted model at each corner (model bench, extracted core, CI run of 76fbb54):

![beam pattern](doc/beam_pattern.png)

The layout of the core (doc/vm_core_layout.png, made by `make layout-plot`):

![vm_core layout](doc/vm_core_layout.png)

## Set-up and use

Two commands do all the set-up on a fresh machine with the tools listed below. The first runs the main job, the 64-state constellation at tt, and writes its plot to doc/constellation_tt.png. The second runs the tests.

```
make constellation
make test
```

`make bench-NAME CORNER=ss_cold` runs one bench of the element at one corner (add `AT=flo=800meg` for the band bench), and `make band-hold` runs the band bench at ss_cold and 0.8 GHz with every state held four and twelve LO cycles side by side. `make bench-model CORNER=tt` runs the model bench, `make model-corners` runs it at the three corners side by side, `make logic` runs the logic bench and its reset test, and `make flow` takes ctrl through the stock OpenROAD flow into build/flow. `make datasheet-plots` redraws the datasheet's curves from a sign-off run and the model runs, and `make power-by-block` and `make noise-estimate` make its power and noise figures. `make layout` draws the core into build/layout/vm_core.gds, `make layout-check` runs its DRC and LVS, and `make slice-mismatch` runs the core's mismatch row. `make signoff` runs the whole sign-off of both configurations, signoff/element.toml and signoff/vm_core.toml, which is what CI does after building everything from source.

The project needs these tools, which CI finds on its machine: ngspice 45 with XSPICE and its Icarus co-simulation library (d_cosim, ivlng), Icarus Verilog 13, Magic, Netgen and KLayout (for the drawn core's DRC, LVS and extraction), the SKY130 PDK under `$PDK_ROOT/sky130A`, OpenROAD-flow-scripts under `$FLOW_HOME` with its OpenROAD and Yosys (for the flow bench on ctrl), Python 3 with numpy, matplotlib, pytest and gdstk (installed by the make targets from requirements.txt), and `signoff`. The `signoff` command is the project's sign-off tool. It runs every bench at the corners of the specification and holds each figure to its limit. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every failing item on the pending list, signoff/pending, which CI prints.

## Blocks

| Block | File | Function |
|---|---|---|
| cgm_bias | ip/cgm_bias.sp | Beta-multiplier constant-gm reference with start-up, resistor-defined gm-stage tail bias, vcm at vdd/4 |
| cg_lna | ip/cg_lna.sp | 20 pF series input MIM, common-gate NMOS at 3 mA with gm + gmb near 20 mS, R_CG of 150 ohm, 10 pF coupling to the mixer |
| mixer | ip/mixer.sp | Four NMOS switches, driven by vm_drive, and four 2 pF baseband capacitors, RF node biased at vcm through 40 kohm |
| vm_core | ip/vm_core.sp, layout/vm_core.py | The drawn core: four slices (I+, I-, Q+, Q-), each with an I and a Q path of a 1 + 2 + 4 + 8 unit bank and a 12-unit fixed capacitor, static sign switches, sample, share, reset and bank-clear switches, six C_Z units on z |
| vm_drive | ip/vm_drive.sp | Control buffers, break-before-make sign drivers, and gated drivers (NAND and inverter) of vm_core and of the four mixer switches, one set for each path timing, and ballast that gives the four window lines equal loads |
| gm_stage | ip/gm_stage.sp | Two source-degenerated pfet_01v8_lvt pairs with split, resistor-defined tails |
| lo_gen | ip/lo_gen.sp | AC-coupled CML receiver, CML divide-by-two with reset retimed on clk_p, CML-to-CMOS, non-overlapping 25% windows, drivers |
| vm | ip/vm.sp | vm_drive and vm_core wired as the element uses them |
| element | ip/element.sp | Top-level wiring of the analog blocks |
| ctrl | rtl/ctrl.sv | Code register, decoder, test-mode sequencer, registered outputs |
| model | model/element.sv | Real-number model of the element: front end G(A), imbalance b, and the charge-sharing sequence of every code with fitted groups, C_Z and unselected-group terms |

In the whole-element benches ctrl runs as RTL in Icarus through ngspice's d_cosim, and its outputs drive the input buffers of vm_drive. vm_core is simulated as extracted from its layout (capacitance only) in every bench of signoff/element.toml and signoff/vm_core.toml. The make targets that drive ngspice directly (offset, order, crossings, rf-stress, reltol and the lo_gen checks) simulate its schematic, which has no route estimates.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | input | 50 ohm single-ended RF, 0.4 to 0.8 GHz, DC-blocked inside |
| clk_p, clk_n | input | Differential master clock at 2 f_LO, 0.8 to 1.6 GHz, AC-coupled inside |
| code[7:0] | input | Phase p = code[7:3], amplitude a = code[2:0], loaded on the strobe in normal mode |
| test_mode[1:0] | input | 0 normal, 1 characterisation list of 64 states, 2 all 256 codes, 3 reserved (acts as normal) |
| strobe | input | Loads the code (normal mode) or steps the sequencer, on its rising edge |
| rst_n | input | Asynchronous reset of ctrl to code 0x07; holds the divider and all windows low |
| out_ip, out_in, out_qp, out_qn | output | Drain currents of the gm stage into the combiner load |
| vdd, vss | supply | 1.62 to 1.98 V |

## Sequencer

The first strobe after reset or after any change of test_mode presents entry 0 of the selected list, and each later strobe advances by one. Both lists wrap. The characterisation list holds the 32 full-amplitude codes {p, 7} for p = 0 to 31, then the eight amplitude steps {8q + 4, a} for a = 0 to 7 in each quadrant q.

## Reset release

All elements of an array must share the master clock and see the release of rst_n inside the same window, so that their dividers start on the same clk_p edge. The release (rst_n crossing vdd/2) is taken by a rising edge of clk_p (the zero crossing of clk_p - clk_n) when it comes no later than 90 ps after that edge and no earlier than 260 ps after the edge before it. A release from 90 to 260 ps after an edge may be taken by either edge. W0 is the first window, and it opens on the falling edge of clk_p that follows the capturing edge. These figures come from the lo_gen release characterisation (make lo-gen-window) at tt, ss_cold and ff_hot at 0.8 and 1.6 GHz, with 30 ps of margin on each side.

## Run times

CPU time of every bench in the CI run of 76fbb54 on a clean clone, from the runs' own logs, made by `python3 tools/cpu_table.py build/signoff/element build/signoff/vm_core`. Every deck prints the user and system time of its ngspice process (tools/cpu_time.py), and the model, logic and flow benches those of their children, so the figures grow little with the load of the machine. The decks that this version left unchanged (p1db, s11 and flow) took 0.35 to 0.43 of their CPU time in the CI run of f9abd50, so the machine of that run was about 2.5 to 3 times slower than this one.

| Bench | Runs | Longest run (CPU min) | Sum (CPU min) |
|---|---|---|---|
| constellation | 3 | 10.6 (ff_hot) | 29.6 |
| slice_mismatch | 80 | 0.4 (tt_state_0_sample_3) | 27.4 |
| model | 3 | 7.6 (ff_hot) | 21.1 |
| fault mixer_switch_finger | 3 | 7.1 (ff_hot) | 18.1 |
| band | 6 | 3.6 (ff_hot_flo_400meg) | 17.6 |
| p1db | 3 | 5.2 (ff_hot) | 14.7 |
| model_agree | 1 | 8.5 (tt) | 8.5 |
| flow | 1 | 5.3 (tt) | 5.3 |
| s11 | 3 | 1.3 (ff_hot) | 3.6 |
| lo_timing | 6 | 0.2 (tt_fclk_800meg) | 1.0 |
| power | 1 | 0.7 (tt) | 0.7 |
| bias_step | 3 | 0.0 (tt) | 0.1 |
| bias_startup | 3 | 0.0 (ss_cold) | 0.0 |
| fault bias_startup_open | 3 | 0.0 (tt) | 0.0 |
| fault ctrl_quadrant_sign | 1 | 0.0 (tt) | 0.0 |
| logic | 1 | 0.0 (tt) | 0.0 |
| Sum | | | 147.8 |

A model run is the sum of its block runs, which run side by side: the core run, the front-end run and the image run. model_agree runs the core run beside the constellation deck cut at 16 states and a run of entries 16 to 31 loaded after entry 15 (bench/agree_late.sp), which costs about a fifth more CPU for the second start and shortens the last of the long runs.

Every whole-element deck runs at trtol 5 (xtrtol in signoff/element.toml), because ngspice otherwise lowers trtol to 1 in any deck with an XSPICE instance, and the co-simulated ctrl is one. That alone had doubled their time points. The design notes (run time of the sign-off) keep the profile, the proof runs and the profiles of a slice run and a whole-element run, in which the evaluation of the transistors takes 70 to 75% of the CPU and no numerical setting we tried saves a fifth without moving a figure.

CI (.ci/run: build, tests and the sign-off of both configurations side by side) ran on a clean clone of 76fbb54 with an empty HOME. It took 1352 s (23 minutes) on this machine with 8 cores and printed 154 CPU minutes for itself (user and system of everything it waited for). The element's rows took 1048 s and its three planted faults 260 s, and vm_core's rows 516 s beside them. The element ended in SIGNOFF OPEN with only setup_slack open, which is on the pending list, and its three planted faults caught, and vm_core in SIGNOFF PASS. That is within the 60 minutes on eight cores and the 200 CPU minutes aimed at. The benches' 148 CPU minutes would still take at least 74 minutes on two cores of this speed.

Each bench's time-out (minutes in signoff/element.toml and signoff/vm_core.toml) covers 2.5 times its longest loaded run in the CI run of 9fb5052 or later: 205 minutes for constellation, 140 for p1db, 150 for model_agree, 120 for band, 90 for model, 60 for s11, 30 for power and flow, and 10 for a slice_mismatch run, whose longest took 3.9 minutes of wall time in the CI run of e1e944d.

The runs outside CI, on the machine of the CI run of f9abd50 under similar load, all made before the step-control change:

| Run | Time |
|---|---|
| offset bench | 68 to 84 min a corner |
| order check (make constellation-order, extracted core) | two runs side by side, 115 min of wall time and 158 CPU minutes |
| constellation with the RF phase advanced by 180 degrees | about 80 min |
| lo_gen check at the twelve crossings | 4.8 CPU minutes |
| band at the twelve crossings (make crossings-band) | 66 min of wall time, 241 CPU minutes on six workers |
| s11 and power at the twelve crossings | 129 CPU minutes |
| lo_timing with 20 mismatch samples | 14.5 CPU minutes |
| model bench at the three corners (make model-corners) | about 20 min of wall time |
| power by block (make power-by-block) | about 3 min |
| band at ss_cold and 0.8 GHz, four- and twelve-cycle holds (make band-hold, this machine) | 2.0 and 4.6 CPU minutes |


## Repository

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit for each block |
| layout/ | The gdstk script of the drawn core |
| rtl/ | ctrl and its co-simulation wrapper |
| model/ | The real-number model of the element and its 256-state testbench |
| flow/ | The stock OpenROAD flow's configuration and constraints for ctrl, and its driver |
| bench/ | ngspice decks, their Python post-processing, the model bench and the logic bench |
| flock/ | Corner headers, the ngspice runner, the plan's equations, the measurement code, and the model's fits and beam search |
| tests/ | pytest tests, typed-in cases and the planted faults |
| tools/ | Sizing tables, plots, the power split and the noise estimate |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, design review, design notes and plots |
