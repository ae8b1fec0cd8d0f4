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

* top-plate routes, 0.4 fF a unit
CR0 t0 vss 0.4f
CR1 t1 vss 0.8f
CR2 t2 vss 1.6f
CR3 t3 vss 3.2f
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
CR t vss 4.8f
.ends vm_fixed

* GATED DRIVER
* NAND and inverter, so the switch closes only in its window and only when its bit is set. The output
* stage grows with the gate line it drives (two slices' switch gates and about 6 fF of wire), so every
* group sees nearly the same edge. Short of size 2 the small groups' pulses narrow at ss_cold and
* 0.8 GHz, and their banks settle less than the large ones, which bends the phase steps.
.subckt vm_gate window enable out vdd vss size=1
.param wn={0.84*max(1, size/2)}
.param wq={1.26*max(1, size/2)}
.param wp={1.26*size}
.param wo={0.63*size}
XMP1 nx window vdd vdd sky130_fd_pr__pfet_01v8 w={wq} l=0.15 ad={0.29*wq} as={0.29*wq} pd={2*wq+0.58} ps={2*wq+0.58}
XMP2 nx enable vdd vdd sky130_fd_pr__pfet_01v8 w={wq} l=0.15 ad={0.29*wq} as={0.29*wq} pd={2*wq+0.58} ps={2*wq+0.58}
XMN1 nx window ns vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*wn+0.58} ps={wn}
XMN2 ns enable vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd={wn} ps={2*wn+0.58}
XMP3 out nx vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMN3 out nx vss vss sky130_fd_pr__nfet_01v8 w={wo} l=0.15 ad={0.29*wo} as={0.29*wo} pd={2*wo+0.58} ps={2*wo+0.58}
.ends vm_gate

* CONTROL BUFFER
* true and complement of one static control bit
.subckt vm_buffer in out outb vdd vss
XMP1 outb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN1 outb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP2 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMN2 out outb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends vm_buffer

* GATE LINES OF ONE PATH TIMING
* One set serves the same path of a plus and a minus slice, which share weights and windows, so the
* mirrored pair is switched by the same edges.
.subckt vm_drive k0 k1 k2 wsample wreset wshare s0 s1 s2 s3 h0 h1 h2 h3 hf rf vdd vss
XGS0 wsample vdd s0 vdd vss vm_gate size=2
XGS1 wsample k0 s1 vdd vss vm_gate size=2
XGS2 wsample k1 s2 vdd vss vm_gate size=3
XGS3 wsample k2 s3 vdd vss vm_gate size=4
XGH0 wshare vdd h0 vdd vss vm_gate size=2
XGH1 wshare k0 h1 vdd vss vm_gate size=2
XGH2 wshare k1 h2 vdd vss vm_gate size=3
XGH3 wshare k2 h3 vdd vss vm_gate size=4
XGHF wshare vdd hf vdd vss vm_gate size=6
XGRF wreset vdd rf vdd vss vm_gate size=6

* gate lines across the two slices of the pair
CS0 s0 vss 6f
CS1 s1 vss 6f
CS2 s2 vss 6f
CS3 s3 vss 6f
CH0 h0 vss 6f
CH1 h1 vss 6f
CH2 h2 vss 6f
CH3 h3 vss 6f
CHF hf vss 6f
CRF rf vss 6f
.ends vm_drive

* REDISTRIBUTION PATH
* One bank and its fixed capacitor. The bank samples the selected baseband node while s is high, the
* fixed capacitor resets to vcm while rf is high, and both share into z while h is high.
.subckt vm_path node_a node_b sel selb s0 s1 s2 s3 h0 h1 h2 h3 hf rf z vcm vss

* static sign switches
* 12 um keeps the bus near 100 ohm at ss_cold, since the whole bank charges through it within one window
XMSA node_a sel bus vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=13.2 ps=26.3
XMSB node_b selb bus vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=13.2 ps=26.3
CBUS bus vss 12f

* sample switches
* 0.42 um a unit (about 2.5 kohm on a 9 fF unit, 25 ps), scaled with the units so that their
* junctions and charge scale with the capacitance they serve
XMS0 bus s0 t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1 bus s1 t1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS2 bus s2 t2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMS3 bus s3 t3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3

* share switches
* same widths; drains on z are shared in layout, so their junctions are booked at half a drain
XMH0 t0 h0 z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42
XMH1 t1 h1 z vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.13 ps=2.26
XMH2 t2 h2 z vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.24 as=0.49 pd=1.97 ps=3.94
XMH3 t3 h3 z vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.49 as=0.97 pd=3.65 ps=7.3
XMHF tf hf z vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=0.73 as=1.46 pd=5.33 ps=10.7

* fixed-capacitor reset
XMRF vcm rf tf vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.7 ps=10.7

XBANK t0 t1 t2 t3 vss vm_bank
XFIX tf vss vm_fixed
.ends vm_path

* SLICE
* The I path samples in W1 and shares in W2, the Q path samples in W2, resets in W3 and shares in W0,
* so z holds the I result over W2 and W3 and the Q result over W0 and W1.
.subckt vm_slice i_a i_b i_sel i_selb is0 is1 is2 is3 ih0 ih1 ih2 ih3 ihf irf
+ q_a q_b q_sel q_selb qs0 qs1 qs2 qs3 qh0 qh1 qh2 qh3 qhf qrf z vcm vss
XPI i_a i_b i_sel i_selb is0 is1 is2 is3 ih0 ih1 ih2 ih3 ihf irf z vcm vss vm_path
XPQ q_a q_b q_sel q_selb qs0 qs1 qs2 qs3 qh0 qh1 qh2 qh3 qhf qrf z vcm vss vm_path

* output capacitance
* Junctions, the gm-stage gate and wiring give C_Z of only about 0.12 C. Two more units bring it to
* about 0.25 C, inside the 0.2 to 0.45 budget, where charge held on z halves the error of the sine
* approximation. Being MIM, they follow the unit's corner.
XCZ1 z vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCZ2 z vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
CZW z vss 8f ; route to the gm stage
.ends vm_slice

* VECTOR MODULATOR CORE
.subckt vm_core vdd vss vcm bb0 bb90 bb180 bb270 w0 w1 w2 w3 wa0 wa1 wa2 wb0 wb1 wb2 sa sb z_ip z_in z_qp z_qn

* control buffers
XBA0 wa0 a0 a0b vdd vss vm_buffer
XBA1 wa1 a1 a1b vdd vss vm_buffer
XBA2 wa2 a2 a2b vdd vss vm_buffer
XBB0 wb0 b0 b0b vdd vss vm_buffer
XBB1 wb1 b1 b1b vdd vss vm_buffer
XBB2 wb2 b2 b2b vdd vss vm_buffer
XBSA sa sap sab vdd vss vm_buffer
XBSB sb sbp sbb vdd vss vm_buffer

* control wiring across the four slices
CWA0 a0 vss 20f
CWA1 a1 vss 20f
CWA2 a2 vss 20f
CWB0 b0 vss 20f
CWB1 b1 vss 20f
CWB2 b2 vss 20f
CWSA sap vss 20f
CWSAB sab vss 20f
CWSB sbp vss 20f
CWSBB sbb vss 20f

* gate lines
* ia: I path timing with weight wa (I+ and I- slices), qb: Q path timing with wb (I+ and I-),
* ib: I path timing with wb (Q+ and Q-), qa: Q path timing with wa (Q+ and Q-)
XDIA a0 a1 a2 w1 w1 w2 ias0 ias1 ias2 ias3 iah0 iah1 iah2 iah3 iahf iarf vdd vss vm_drive
XDQB b0 b1 b2 w2 w3 w0 qbs0 qbs1 qbs2 qbs3 qbh0 qbh1 qbh2 qbh3 qbhf qbrf vdd vss vm_drive
XDIB b0 b1 b2 w1 w1 w2 ibs0 ibs1 ibs2 ibs3 ibh0 ibh1 ibh2 ibh3 ibhf ibrf vdd vss vm_drive
XDQA a0 a1 a2 w2 w3 w0 qas0 qas1 qas2 qas3 qah0 qah1 qah2 qah3 qahf qarf vdd vss vm_drive

* slices
* I+ and I- take wa on the I path and wb on the Q path, Q+ and Q- the other way round; the minus
* slices sample the opposite node of each pair.
XIP bb0 bb180 sap sab ias0 ias1 ias2 ias3 iah0 iah1 iah2 iah3 iahf iarf
+ bb90 bb270 sbp sbb qbs0 qbs1 qbs2 qbs3 qbh0 qbh1 qbh2 qbh3 qbhf qbrf z_ip vcm vss vm_slice
XIN bb180 bb0 sap sab ias0 ias1 ias2 ias3 iah0 iah1 iah2 iah3 iahf iarf
+ bb270 bb90 sbp sbb qbs0 qbs1 qbs2 qbs3 qbh0 qbh1 qbh2 qbh3 qbhf qbrf z_in vcm vss vm_slice
XQP bb0 bb180 sbp sbb ibs0 ibs1 ibs2 ibs3 ibh0 ibh1 ibh2 ibh3 ibhf ibrf
+ bb270 bb90 sap sab qas0 qas1 qas2 qas3 qah0 qah1 qah2 qah3 qahf qarf z_qp vcm vss vm_slice
XQN bb180 bb0 sbp sbb ibs0 ibs1 ibs2 ibs3 ibh0 ibh1 ibh2 ibh3 ibhf ibrf
+ bb90 bb270 sap sab qas0 qas1 qas2 qas3 qah0 qah1 qah2 qah3 qahf qarf z_qn vcm vss vm_slice
.ends vm_core
