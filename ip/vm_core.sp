* CAPACITOR BANK
* 2 x 2 um units, each its own instance so that each draws its own mismatch. The single unit is the
* half-LSB offset and is always on. Bottom plates sit on vss, top plates are switched.
.subckt vm_bank t0 t1 t2 t3 vss
XU0 t0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU1A t1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU1B t1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU2A t2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU2B t2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU2C t2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU2D t2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU3A t3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU3B t3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU3C t3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU3D t3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU3E t3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU3F t3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU3G t3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU3H t3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends vm_bank

* FIXED CAPACITOR
* 12 units, three quarters of the 16-unit full scale
.subckt vm_fixed t vss
XU0 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU1 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU2 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU3 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU4 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU5 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU6 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU7 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU8 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU9 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU10 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU11 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends vm_fixed

* REDISTRIBUTION PATH
* One bank and its fixed capacitor. Every bank group samples the selected baseband node while s is high,
* the fixed capacitor resets to vcm while rf is high, the selected groups and the fixed capacitor share into
* z while h is high, and the whole bank resets to vcm while rb is high.
.subckt vm_path node_a node_b sel selb s0 s1 s2 s3 h0 h1 h2 h3 hf rf rb z vcm vss

* static sign switches
* 12 um keeps the bus near 100 ohm at ss_cold, since the whole bank charges through it within one window
XMSA node_a sel bus vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
XMSB node_b selb bus vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2

* sample switches
* 0.84 um a unit, sized for the effective unit of about 23 fF (MIM, trunk and track) rather than the
* MIM alone. At 0.42 um the half-LSB unit charged to 0.64 of its input in a window at ss_cold and
* 0.8 GHz, against 0.72 for the two-unit group. Scaled with the units, so that junctions and charge
* scale too.
XMS0 bus s0 t0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS1 bus s1 t1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMS2 bus s2 t2 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMS3 bus s3 t3 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02

* share switches
* same widths; drains on z are shared in layout, so their junctions are booked at half a drain
XMH0 t0 h0 z vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.13 ps=2.26
XMH1 t1 h1 z vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.24 as=0.49 pd=1.97 ps=3.94
XMH2 t2 h2 z vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.49 as=0.97 pd=3.65 ps=7.3
XMH3 t3 h3 z vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=0.97 as=1.95 pd=7.01 ps=14.02
XMHF tf hf z vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=1.46 as=2.92 pd=10.37 ps=20.74

* fixed-capacitor reset
XMRF vcm rf tf vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.7 ps=10.7

* bank reset
* Each group starts its sample from vcm, and unselected groups sample too, so the charge a baseband node
* gives up every cycle depends neither on the code nor on the state before it.
XMB0 vcm rb t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB1 vcm rb t1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMB2 vcm rb t2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMB3 vcm rb t3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3

XBANK t0 t1 t2 t3 vss vm_bank
XFIX tf vss vm_fixed
.ends vm_path

* SLICE
* The I path samples in W1, shares in W2 and clears its bank in W3. The Q path samples in W2, resets its
* fixed capacitor in W3, shares in W0 and clears its bank in W1. z holds the I result over W2 and W3 and
* the Q result over W0 and W1.
.subckt vm_slice i_a i_b i_sel i_selb is0 is1 is2 is3 ih0 ih1 ih2 ih3 ihf irf irb
+ q_a q_b q_sel q_selb qs0 qs1 qs2 qs3 qh0 qh1 qh2 qh3 qhf qrf qrb z vcm vss
XPI i_a i_b i_sel i_selb is0 is1 is2 is3 ih0 ih1 ih2 ih3 ihf irf irb z vcm vss vm_path
XPQ q_a q_b q_sel q_selb qs0 qs1 qs2 qs3 qh0 qh1 qh2 qh3 qhf qrf qrb z vcm vss vm_path

* output capacitance
* The drawn top-plate routes and their grounded tracks add about 13 fF to every 9.2 fF unit, so the
* effective C is more than twice the MIM alone. Six units with the share-switch drains, wiring and the
* gm-stage gate give a fitted C_Z/C of 0.41 to 0.43 (model bench, tt and ss_cold, extracted), inside
* the 0.2 to 0.45 budget, where charge held on z cancels most of the error of the sine approximation.
XCZ1 z vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCZ2 z vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCZ3 z vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCZ4 z vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCZ5 z vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCZ6 z vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends vm_slice

* VECTOR MODULATOR CORE
.subckt vm_core vss vcm bb0 bb90 bb180 bb270 sap sab sbp sbb
+ ias0 ias1 ias2 ias3 iah0 iah1 iah2 iah3 iahf iarf iarb
+ qbs0 qbs1 qbs2 qbs3 qbh0 qbh1 qbh2 qbh3 qbhf qbrf qbrb
+ ibs0 ibs1 ibs2 ibs3 ibh0 ibh1 ibh2 ibh3 ibhf ibrf ibrb
+ qas0 qas1 qas2 qas3 qah0 qah1 qah2 qah3 qahf qarf qarb
+ z_ip z_in z_qp z_qn

* I+ and I- take wa on the I path and wb on the Q path, Q+ and Q- the other way round. The minus
* slices sample the opposite node of each pair.
XIP bb0 bb180 sap sab ias0 ias1 ias2 ias3 iah0 iah1 iah2 iah3 iahf iarf iarb
+ bb90 bb270 sbp sbb qbs0 qbs1 qbs2 qbs3 qbh0 qbh1 qbh2 qbh3 qbhf qbrf qbrb z_ip vcm vss vm_slice
XIN bb180 bb0 sap sab ias0 ias1 ias2 ias3 iah0 iah1 iah2 iah3 iahf iarf iarb
+ bb270 bb90 sbp sbb qbs0 qbs1 qbs2 qbs3 qbh0 qbh1 qbh2 qbh3 qbhf qbrf qbrb z_in vcm vss vm_slice
XQP bb0 bb180 sbp sbb ibs0 ibs1 ibs2 ibs3 ibh0 ibh1 ibh2 ibh3 ibhf ibrf ibrb
+ bb270 bb90 sap sab qas0 qas1 qas2 qas3 qah0 qah1 qah2 qah3 qahf qarf qarb z_qp vcm vss vm_slice
XQN bb180 bb0 sbp sbb ibs0 ibs1 ibs2 ibs3 ibh0 ibh1 ibh2 ibh3 ibhf ibrf ibrb
+ bb90 bb270 sap sab qas0 qas1 qas2 qas3 qah0 qah1 qah2 qah3 qahf qarf qarb z_qn vcm vss vm_slice
.ends vm_core
