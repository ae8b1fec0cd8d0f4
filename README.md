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

Every figure below is from the schematic netlist (kit models, junction areas and estimated wire loads), with the control logic running as RTL, from the CI run of `signoff run signoff/element.toml` on a clean clone of this version. The phase, gain and mismatch rows are held by the specification on the extracted core, which is not drawn yet, so they are met on the schematic only.

| Row | Limit | Bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| rms phase error, 32 states | at most 4.0 deg | constellation | 0.64 | 0.44 | 0.81 |
| rms gain error, amplitude steps | at most 0.8 dB | constellation | 0.29 | 0.28 | 0.30 |
| states within window (function_tt) | 65 at tt | constellation | 65 | 65 | 65 |
| states within window, 0.4 GHz (function) | 17 | band | 17 | 17 | 17 |
| states within window, 0.8 GHz (function) | 17 | band | 17 | **16** | 17 |
| mismatch phase sigma, 20 samples, worst of k = 0, 2, 5, 7 | at most 1 deg | slice_mismatch | 0.21 | | |
| worst S11, 0.4 to 0.8 GHz | at most -8 dB | s11 | -13.0 | -13.8 | -12.5 |
| input P1dB at 0.6 GHz | at least -20 dBm | p1db | -5.6 | -10.2 | -1.2 |
| supply power | at most 24 mW at tt | power | 15.0 | | |
| bias start-up | at most 1000 ns | bias_startup | 116 | 158 | 110 |
| bias overshoot after a supply step | at most 20 % | bias_step | 1.2 | 2.0 | 0.4 |
| beam-to-null ratio, model | at least 20 dB | model | not built | | |
| in-band IIP3, model (stretch) | at least -6 dBm | model | not built | | |
| model against transistors | at most 0.5 deg | model_agree | not built | | |
| logic bench, reset test, flow | 0 failures, no negative slack | logic, flow | not built | | |

The one miss is on the pending list with its cause (see the design notes). In the same run the phase check (RF phase advanced by 90 degrees) read 86.2, 88.8 and 85.0 degrees in the constellation at tt, ss_cold and ff_hot, against a window of 84.4 to 95.6 degrees, and 90.6 to 94.3 degrees in the band runs. At the four low-supply hot corners that no sign-off corner covers (1.62 V, 125 C, slow and fast silicon, both resistor extremes), `make rf-stress` gave S11 of -12.0 to -14.5 dB and P1dB of -13.0 to -7.0 dBm on the schematic before the last change to vcm and vm_core.

The constellation at tt (constellation bench, tt, schematic):

![constellation at tt](doc/constellation_tt.png)

## Set-up and use

Two commands do all the set-up on a fresh machine with the tools listed below. The first runs the main job, the 64-state constellation at tt, and writes its plot to doc/constellation_tt.png. The second runs the tests.

```
make constellation
make test
```

`make bench-NAME CORNER=ss_cold` runs one bench of the element at one corner (add `AT=flo=800meg` for the band bench). `make layout` draws the core into build/layout/vm_core.gds, `make layout-check` runs its DRC and LVS, and `make slice-mismatch` runs the core's mismatch row. `make signoff` runs the whole sign-off of both configurations, signoff/element.toml and signoff/vm_core.toml, which is what CI does after building everything from source.

The project needs these tools, which CI finds on its machine: ngspice 45 with XSPICE and its Icarus co-simulation library (d_cosim, ivlng), Icarus Verilog 13, Magic, Netgen and KLayout (for the drawn core's DRC, LVS and extraction), the SKY130 PDK under `$PDK_ROOT/sky130A`, Python 3 with numpy, matplotlib, pytest and gdstk (installed by the make targets from requirements.txt), and `signoff`. The `signoff` command is the project's sign-off tool. It runs every bench at the corners of the specification and holds each figure to its limit. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every failing item on the pending list, signoff/pending, which CI prints.

## Blocks

| Block | File | Function |
|---|---|---|
| cgm_bias | ip/cgm_bias.sp | Beta-multiplier constant-gm reference with start-up, resistor-defined gm-stage tail bias, vcm at vdd/4 |
| cg_lna | ip/cg_lna.sp | 20 pF series input MIM, common-gate NMOS at 3 mA with gm + gmb near 20 mS, R_CG of 150 ohm, 10 pF coupling to the mixer |
| mixer | ip/mixer.sp | Four NMOS switches, driven by vm_drive, and four 2 pF baseband capacitors, RF node biased at vcm through 40 kohm |
| vm_core | ip/vm_core.sp, layout/vm_core.py | The drawn core: four slices (I+, I-, Q+, Q-), each with an I and a Q path of a 1 + 2 + 4 + 8 unit bank and a 12-unit fixed capacitor, static sign switches, sample, share, reset and bank-clear switches, seven C_Z units on z |
| vm_drive | ip/vm_drive.sp | Control buffers and gated drivers (NAND and inverter) of vm_core and of the four mixer switches, one set for each path timing, and ballast that gives the four window lines equal loads |
| gm_stage | ip/gm_stage.sp | Two source-degenerated pfet_01v8_lvt pairs with split, resistor-defined tails |
| lo_gen | ip/lo_gen.sp | AC-coupled CML receiver, CML divide-by-two with reset retimed on clk_p, CML-to-CMOS, non-overlapping 25% windows, drivers |
| element | ip/element.sp | Top-level wiring of the analog blocks |
| ctrl | rtl/ctrl.sv | Code register, decoder, test-mode sequencer, registered outputs |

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

Run times of one bench at tt on one core, measured here while other runs shared the machine (so they are upper bounds). CI runs the corners and samples side by side on 8 cores.

| Bench | Run time at tt |
|---|---|
| constellation | about 20 min (about 500 ns of the whole element) |
| band | 7.5 min at 0.4 GHz, 4.7 min at 0.8 GHz |
| p1db | 11 min |
| s11 | 2.4 min |
| power | 1.5 min |
| slice_mismatch | 1.5 min a run, 80 runs (20 samples at four states) |
| bias_startup, bias_step | under 1 min |
| constellation at reltol 1e-5 (make constellation-reltol) | about 45 min |

CI (.ci/run: build, tests and the whole sign-off on a clean clone with an empty HOME) took 2598 s (43 minutes) on this machine with 8 cores, and ended in SIGNOFF OPEN with every open item on the pending list.

## Repository

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit for each block |
| layout/ | The gdstk script of the drawn core |
| rtl/ | ctrl and its co-simulation wrapper |
| bench/ | ngspice decks and their Python post-processing |
| flock/ | Corner headers, the ngspice runner, the plan's equations and the measurement code |
| tests/ | pytest tests and the Icarus testbench of ctrl |
| tools/ | Sizing tables and plots |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design review, design notes and plots |
