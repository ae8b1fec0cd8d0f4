Front end into the mixer, input match and compression by transient
.param frf=600meg
.param pin_dbm=-30
.param settle=16n
.param cycles=8
.param period={1/frf}
.param edge=50p
.param vemf={sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}

* SUPPLY AND BLOCKS
Vdd vdd 0 {vdd}
XB vdd 0 vcm vbn_cg vbp_gm cgm_bias
XL vdd 0 rf_in rf vbn_cg cg_lna
XM rf w0 w1 w2 w3 bb0 bb90 bb180 bb270 vcm 0 mixer

* RF SOURCE
* 50 ohm at 0 V DC with the input at the LO frequency
Vrf emf 0 dc 0 sin(0 {vemf} {frf} 0 0 30)
Rsrc emf rf_in 50

* LO WINDOWS
* 25% windows with 50 ps edges and a 20 ps gap at the half-supply crossings
.param width={period/4-edge-20p}
Vw0 lo0 0 pulse(0 {vdd} {10p} {edge} {edge} {width} {period})
Vw1 lo1 0 pulse(0 {vdd} {10p+period/4} {edge} {edge} {width} {period})
Vw2 lo2 0 pulse(0 {vdd} {10p+period/2} {edge} {edge} {width} {period})
Vw3 lo3 0 pulse(0 {vdd} {10p+3*period/4} {edge} {edge} {width} {period})
Rw0 lo0 w0 50
Rw1 lo1 w1 50
Rw2 lo2 w2 50
Rw3 lo3 w3 50

* GM STAGE AT VCM
XG vdd 0 vcm vcm vcm vcm out_ip out_in out_qp out_qn vbp_gm gm_stage
Rl1 out_ip 0 1.2k
Rl2 out_in 0 1.2k
Rl3 out_qp 0 1.2k
Rl4 out_qn 0 1.2k

* The baseband nodes reach vcm only through the 40 kohm bias resistor (about 0.7 us), so they start there.
.ic v(bb0)={vdd/4} v(bb90)={vdd/4} v(bb180)={vdd/4} v(bb270)={vdd/4}

.csparam tstop={settle+cycles*period}

.control
save emf rf_in bb0 bb90 bb180 bb270 xl.drain xl.src @m.xl.xmcg.msky130_fd_pr__nfet_01v8[vdsat] @m.xl.xmsk.msky130_fd_pr__nfet_01v8[vdsat]
tran 2p $&tstop 0 4p
let cgmargin = v(xl.drain) - v(xl.src) - @m.xl.xmcg.msky130_fd_pr__nfet_01v8[vdsat]
let sinkmargin = v(xl.src) - @m.xl.xmsk.msky130_fd_pr__nfet_01v8[vdsat]
linearize emf rf_in bb0 bb90 bb180 bb270 cgmargin sinkmargin
wrdata wave.txt emf rf_in bb0 bb90 bb180 bb270 cgmargin sinkmargin
.endc
