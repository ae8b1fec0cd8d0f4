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

* SIGN DRIVER
* Break before make: each sign line rises only after the other has fallen below its NOR's trip point
* (about 0.8 V, under vcm + Vth of the sign switches), so the two sign switches of a path never conduct
* together and a flip never ties the two baseband nodes of a pair through the bus. Each line carries
* four 12 um switch gates and about 55 fF of route in the drawn core (extracted), some 130 fF; the
* plain control buffer (1.68 / 0.84 um) took several hundred ps to flip it, and both switches
* conducted for part of that.
.subckt vm_sign in p n vdd vss
* input inverter, minimum size: one NOR input
XMI1 inb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI2 inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NOR(inb, n) sets p; series pfets twice the width of a single one
XMA1 xa inb pa vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.25 as=0.49 pd=1.98 ps=3.94
XMA2 pa n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.25 pd=3.94 ps=1.98
XMA3 xa inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMA4 xa n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NOR(in, p) sets n
XMB1 xb in pb vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.25 as=0.49 pd=1.98 ps=3.94
XMB2 pb p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.25 pd=3.94 ps=1.98
XMB3 xb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB4 xb p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* two inverters each, fan-out about four: 1.68 / 3.36 um, then 6.72 / 13.44 um on the line
XMA5 ya xa vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMA6 ya xa vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMA7 p ya vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
XMA8 p ya vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
XMB5 yb xb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMB6 yb xb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMB7 n yb vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
XMB8 n yb vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
.ends vm_sign

* GATE LINES OF ONE PATH TIMING
* One set serves the same path of a plus and a minus slice, which share weights and windows, so the
* mirrored pair is switched by the same edges.
* Every bank group samples in every cycle, so one line serves the sample switches of all four groups,
* and another the always-on shares of the half-LSB unit and the fixed capacitor. Each driver was sized
* for about 7 fF of its line a unit of size, routes in the drawn core included (extracted, 10 to 55 fF a
* line), because a size-2 driver on the 28 fF line of the two-unit share left that group short of its
* share at ss_cold and moved the full-amplitude phases by up to 9 degrees (constellation, extracted).
* The sample and share switches are twice the width those sizes were chosen for. The slice lines fall 4 to
* 5 ps later with them, still 22 ps before the next mixer window opens at ff_hot (lo_timing), so the
* drivers were kept.
.subckt vm_lines k0 k1 k2 wsample wreset wshare wclear s h1 h2 h3 hf rf rb vdd vss
XGS wsample vdd s vdd vss vm_gate size=23
XGH1 wshare k0 h1 vdd vss vm_gate size=5
XGH2 wshare k1 h2 vdd vss vm_gate size=4
XGH3 wshare k2 h3 vdd vss vm_gate size=7
XGHF wshare vdd hf vdd vss vm_gate size=9
XGRF wreset vdd rf vdd vss vm_gate size=8
XGRB wclear vdd rb vdd vss vm_gate size=17 ; larger than its line needs, so that W1 carries the input of W2

* gate lines across the two slices of the pair
CS s vss 24f
CH1 h1 vss 6f
CH2 h2 vss 6f
CH3 h3 vss 6f
CHF hf vss 12f
CRF rf vss 6f
CRB rb vss 6f
.ends vm_lines


* WINDOW-LINE BALLAST
* The input devices of gated drivers of the given total size merged into one NAND with enable tied high,
* and the gate area of their output stages as its load, so the window line sees the same input and
* Miller swing as from the drivers it stands in for, at 5 devices.
.subckt vm_ballast window vdd vss size=46
.param wq={0.63*size}
.param wn={0.42*size}
.param wl={1.89*size}
XMP1 nx window vdd vdd sky130_fd_pr__pfet_01v8 w={wq} l=0.15 ad={0.29*wq} as={0.29*wq} pd={2*wq+0.58} ps={2*wq+0.58}
XMP2 nx vdd vdd vdd sky130_fd_pr__pfet_01v8 w={wq} l=0.15 ad={0.29*wq} as={0.29*wq} pd={2*wq+0.58} ps={2*wq+0.58}
XMN1 nx window ns vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*wn+0.58} ps={wn}
XMN2 ns vdd vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd={wn} ps={2*wn+0.58}
XMC vss nx vss vss sky130_fd_pr__nfet_01v8 w={wl} l=0.15 ad={0.29*wl} as={0.29*wl} pd={2*wl+0.58} ps={2*wl+0.58}
.ends vm_ballast

* DRIVERS OF THE VECTOR MODULATOR AND MIXER
.subckt vm_drive vdd vss w0 w1 w2 w3 wa0 wa1 wa2 wb0 wb1 wb2 sa sb m0 m1 m2 m3 sap sab sbp sbb
+ ias iah1 iah2 iah3 iahf iarf iarb
+ qbs qbh1 qbh2 qbh3 qbhf qbrf qbrb
+ ibs ibh1 ibh2 ibh3 ibhf ibrf ibrb
+ qas qah1 qah2 qah3 qahf qarf qarb

* control buffers
XBA0 wa0 a0 a0b vdd vss vm_buffer
XBA1 wa1 a1 a1b vdd vss vm_buffer
XBA2 wa2 a2 a2b vdd vss vm_buffer
XBB0 wb0 b0 b0b vdd vss vm_buffer
XBB1 wb1 b1 b1b vdd vss vm_buffer
XBB2 wb2 b2 b2b vdd vss vm_buffer
XBSA sa sap sab vdd vss vm_sign
XBSB sb sbp sbb vdd vss vm_sign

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

* mixer gate lines
* The mixer switches pass through the same gated stage as the slice switches, enable tied high, so that
* mixer and slice edges share one delay and the gap between windows stays lo_gen's own.
* Size 12 drives a 16 um switch gate and its 20 fF route with the edge of the smaller groups.
XGM0 w0 vdd m0 vdd vss vm_gate size=12
XGM1 w1 vdd m1 vdd vss vm_gate size=12
XGM2 w2 vdd m2 vdd vss vm_gate size=12
XGM3 w3 vdd m3 vdd vss vm_gate size=12
CM0 m0 vss 20f
CM1 m1 vss 20f
CM2 m2 vss 20f
CM3 m3 vss 20f

* gate lines
* ia: I path timing with weight wa (I+ and I- slices), qb: Q path timing with wb (I+ and I-),
* ib: I path timing with wb (Q+ and Q-), qa: Q path timing with wa (Q+ and Q-)
XDIA a0 a1 a2 w1 w1 w2 w3 ias iah1 iah2 iah3 iahf iarf iarb vdd vss vm_lines
XDQB b0 b1 b2 w2 w3 w0 w1 qbs qbh1 qbh2 qbh3 qbhf qbrf qbrb vdd vss vm_lines
XDIB b0 b1 b2 w1 w1 w2 w3 ibs ibh1 ibh2 ibh3 ibhf ibrf ibrb vdd vss vm_lines
XDQA a0 a1 a2 w2 w3 w0 w1 qas qah1 qah2 qah3 qahf qarf qarb vdd vss vm_lines

* window-line ballast
* In units of driver size, W1 carries two sample drivers (23), two fixed resets (8) and two bank clears
* (17), and W2 two share sets (25) and two sample drivers, 96 each. W0 and W3 carry 50, so each gets
* ballast of 46.
XBL0 w0 vdd vss vm_ballast size=46
XBL3 w3 vdd vss vm_ballast size=46
.ends vm_drive
