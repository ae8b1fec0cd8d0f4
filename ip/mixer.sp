.subckt mixer rf w0 w1 w2 w3 bb0 bb90 bb180 bb270 vcm vss

* RF NODE BIAS
* 40 kohm is far above the 150 ohm R_CG source, so it costs no signal, and with Cac of 10 pF it sets a 0.4 MHz corner.
XRBIAS rf vcm vss sky130_fd_pr__res_high_po_0p35 l=39

* SWITCHES
* W/L 16/0.15 gives about 30 ohm at vdd - vcm of gate drive, a fifth of R_CG, so the switch barely adds to the window's RC.
XM0 rf w0 bb0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.9 ps=28.3
XM1 rf w1 bb90 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.9 ps=28.3
XM2 rf w2 bb180 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.9 ps=28.3
XM3 rf w3 bb270 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.9 ps=28.3

* BASEBAND CAPACITORS
* 31.6 x 31.6 um is 2 pF, so R_CG C_BB is about 0.3 ns, comparable to one window.
XCBB0 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCBB1 bb90 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCBB2 bb180 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCBB3 bb270 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* WIRE LOAD
* RF star to four switches, and each baseband bus out to its four banks
CWRF rf vss 40f
CWB0 bb0 vss 30f
CWB1 bb90 vss 30f
CWB2 bb180 vss 30f
CWB3 bb270 vss 30f
.ends mixer
