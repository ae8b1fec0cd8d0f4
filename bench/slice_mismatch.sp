slice_mismatch: one slice of vm_core at one full-amplitude state, input on one path at a time in both polarities

.param state=0
.param flo=600meg
.param tlo={1/flo}
* Every segment time below derives from tstart and tsegment, and the marker source carries them into slice.dat.
.param tstart=3n
* z takes about three LO cycles to answer a step, and its second cycle averages 91% of an I step and 84%
* of a Q step. Three-cycle segments read 0.34 degree below four-cycle ones (state 5, tt), mostly from the
* drift of z - vcm described below.
.param tsegment={3*tlo}
.param taverage={tlo}
.param tstop={tstart + 4*tsegment}
.param tedge=50p
* 50 mV differential on the driven pair, half on each node
.param half=25m

* bank settings of code {state, 7} in quadrant 0: the cosine bank is 7 - state, the sine bank is state
.param wa={7 - state}
.param wb={state}

* SUPPLY
Vdd vdd 0 {vdd}

* BLOCKS AROUND THE CORE
.include ip/cgm_bias.sp
.include ip/vm_drive.sp
.include ip/gm_stage.sp

* BIAS
Xbias vdd 0 vcm vbn_cg vbp_gm cgm_bias

* WINDOW LINES
* Trapezoids through the output resistance of lo_gen's last inverter stand in for lo_gen, whose start-up
* would otherwise take most of every run. Edges of 80 ps and 373 ps wide windows at half vdd are what
* lo_gen gives on its loaded lines at tt and 0.6 GHz.
.param tramp=80p
.param twidth=293p
Vw0 w0_src 0 pulse(0 {vdd} {0.25*tlo} {tramp} {tramp} {twidth} {tlo})
Vw1 w1_src 0 pulse(0 {vdd} {0.50*tlo} {tramp} {tramp} {twidth} {tlo})
Vw2 w2_src 0 pulse(0 {vdd} {0.75*tlo} {tramp} {tramp} {twidth} {tlo})
Vw3 w3_src 0 pulse(0 {vdd} {1.00*tlo} {tramp} {tramp} {twidth} {tlo})
Rw0 w0_src w0 100
Rw1 w1_src w1 100
Rw2 w2_src w2 100
Rw3 w3_src w3 100
CW0 w0 0 40f ; window line to the drivers, about 300 um
CW1 w1 0 40f
CW2 w2 0 40f
CW3 w3 0 40f

* DRIVERS
XDRV vdd 0 w0 w1 w2 w3 wa0 wa1 wa2 wb0 wb1 wb2 sa sb m0 m1 m2 m3 sap sab sbp sbb
+ ias iah1 iah2 iah3 iahf iarf iarb qbs qbh1 qbh2 qbh3 qbhf qbrf qbrb
+ ibs ibh1 ibh2 ibh3 ibhf ibrf ibrb qas qah1 qah2 qah3 qahf qarf qarb vm_drive

* mixer switch gates
* The channels sit at vcm as in the mixer, so the mixer lines carry their real load.
XMG0 vcm m0 vcm 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.9 ps=28.3
XMG1 vcm m1 vcm 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.9 ps=28.3
XMG2 vcm m2 vcm 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.9 ps=28.3
XMG3 vcm m3 vcm 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.9 ps=28.3

* BASEBAND SOURCES
* Each node sees R_CG and C_BB as the mixer presents them. The sources ride on vcm, so the pair that is
* not driven stays at vcm. Segment 1 drives bb0 up and bb180 down, segment 2 the reverse. Segments 3 and 4
* do the same on bb90 and bb270, since the Q path of the I+ slice samples bb90 when sb is set.
Vbb0 bb0_src vcm pwl(0 {half} {tstart + tsegment} {half} {tstart + tsegment + tedge} {-half}
+ {tstart + 2*tsegment} {-half} {tstart + 2*tsegment + tedge} 0)
Vbb180 bb180_src vcm pwl(0 {-half} {tstart + tsegment} {-half} {tstart + tsegment + tedge} {half}
+ {tstart + 2*tsegment} {half} {tstart + 2*tsegment + tedge} 0)
Vbb90 bb90_src vcm pwl(0 0 {tstart + 2*tsegment} 0 {tstart + 2*tsegment + tedge} {half}
+ {tstart + 3*tsegment} {half} {tstart + 3*tsegment + tedge} {-half})
Vbb270 bb270_src vcm pwl(0 0 {tstart + 2*tsegment} 0 {tstart + 2*tsegment + tedge} {-half}
+ {tstart + 3*tsegment} {-half} {tstart + 3*tsegment + tedge} {half})
Rbb0 bb0_src bb0 150
Rbb90 bb90_src bb90 150
Rbb180 bb180_src bb180 150
Rbb270 bb270_src bb270 150
XCBB0 bb0 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCBB90 bb90 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCBB180 bb180 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCBB270 bb270 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* AVERAGING MARKER
* Level n over the last LO cycle of segment n and n + 1/2 after it, 1/2 before the first. The
* marker only rises in half steps, so an edge never passes through the level of another window.
Vmark mark 0 pwl(0 0.5
+ {tstart + tsegment - taverage} 0.5 {tstart + tsegment - taverage + 1p} 1
+ {tstart + tsegment} 1 {tstart + tsegment + 1p} 1.5
+ {tstart + 2*tsegment - taverage} 1.5 {tstart + 2*tsegment - taverage + 1p} 2
+ {tstart + 2*tsegment} 2 {tstart + 2*tsegment + 1p} 2.5
+ {tstart + 3*tsegment - taverage} 2.5 {tstart + 3*tsegment - taverage + 1p} 3
+ {tstart + 3*tsegment} 3 {tstart + 3*tsegment + 1p} 3.5
+ {tstart + 4*tsegment - taverage} 3.5 {tstart + 4*tsegment - taverage + 1p} 4
+ {tstop} 4 {tstop + 1p} 4.5)
Rmark mark 0 1k

* CONTROL BITS
Vwa2 wa2 0 {vdd*floor(wa/4)}
Vwa1 wa1 0 {vdd*(floor(wa/2) - 2*floor(wa/4))}
Vwa0 wa0 0 {vdd*(wa - 2*floor(wa/2))}
Vwb2 wb2 0 {vdd*floor(wb/4)}
Vwb1 wb1 0 {vdd*(floor(wb/2) - 2*floor(wb/4))}
Vwb0 wb0 0 {vdd*(wb - 2*floor(wb/2))}
Vsa sa 0 {vdd}
Vsb sb 0 {vdd}

* CORE AND GM STAGE
Xvm 0 vcm bb0 bb90 bb180 bb270 sap sab sbp sbb
+ ias ias ias ias iahf iah1 iah2 iah3 iahf iarf iarb qbs qbs qbs qbs qbhf qbh1 qbh2 qbh3 qbhf qbrf qbrb
+ ibs ibs ibs ibs ibhf ibh1 ibh2 ibh3 ibhf ibrf ibrb qas qas qas qas qahf qah1 qah2 qah3 qahf qarf qarb
+ z_ip z_in z_qp z_qn vm_core
Xgm vdd 0 z_ip z_in z_qp z_qn out_ip out_in out_qp out_qn vbp_gm gm_stage
CZIP z_ip 0 8f ; route from the core to the gm stage
CZIN z_in 0 8f
CZQP z_qp 0 8f
CZQN z_qn 0 8f
Rlip out_ip 0 1.2k
Rlin out_in 0 1.2k
Rlqp out_qp 0 1.2k
Rlqn out_qn 0 1.2k
Clip out_ip 0 0.2p
Clin out_in 0 0.2p
Clqp out_qp 0 0.2p
Clqn out_qn 0 0.2p

* The floating nodes carry a charge error that moves z by about 30 uV from run to run at reltol=1e-4.
* With 50 mV of drive the path response is about 5 mV, so that error is under 0.1 degree at state 5
* (0.09 degree against a run at 1e-5 with 10 mV), at half the run time.

.save v(z_ip) v(vcm) v(mark)
.tran 20p {tstop + 100p}

* z is taken against vcm, which is still recovering from the first charging of the banks. It starts the
* first segment about 50 mV low and rises about 2 mV a cycle. z follows it to about 97%, so z - vcm still
* drifts by about 0.05 mV a cycle.
.control
run
let z = v(z_ip) - v(vcm)
let marker = v(mark)
set wr_singlescale
set wr_vecnames
wrdata slice.dat z marker
shell python3 $ROOT/tools/cpu_time.py
.endc
.end
