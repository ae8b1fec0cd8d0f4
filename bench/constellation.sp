constellation: 64-state characterisation list and the phase check, whole element at 0.6 GHz

.include ip/vm.sp
.include ip/element.sp
.include bench/ctrl_cosim.inc

.param flo=600meg
.param tlo={1/flo}
.param tstate={4*tlo}
.param trelease=2n
.param tfirst=20n
.param tcheck={tfirst + 64*tstate}
* The phase check moves the whole baseband vector, and a baseband node keeps up to two thirds of its old
* value every LO cycle (ss_cold at 0.8 GHz), so that state is held for sixteen LO cycles rather than four.
.param tstop={tcheck + 4*tstate}
* -25 dBm available from 50 ohm is 17.8 mV peak across a matched load, so the open-circuit source is twice that
.param arf=35.6m

* SUPPLY
Vdd vdd 0 {vdd}

* RF SOURCE
* Held at one phase, then advanced by 90 degrees for the last state
Brf rf_src 0 V = {arf}*cos(2*pi*{flo}*time + (time > {tcheck} ? pi/2 : 0))
Rrf rf_src rf_in 50

* MASTER CLOCK
Vclkp clk_src_p 0 sin(0 0.4 {2*flo})
Vclkn clk_src_n 0 sin(0 -0.4 {2*flo})
Rclkp clk_src_p clk_p 50
Rclkn clk_src_n clk_n 50

* TESTER
Vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease + 50p} {vdd})
Vstrobe strobe 0 pulse(0 {vdd} {tfirst} 50p 50p {2*tlo} {tstate} 65)
Vmode1 test_mode1 0 0
Vmode0 test_mode0 0 {vdd}
Vcode7 code7 0 0
Vcode6 code6 0 0
Vcode5 code5 0 0
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0

* ELEMENT AND LOAD
Xdut rf_in clk_p clk_n rst_n wa0 wa1 wa2 wb0 wb1 wb2 sa sb out_ip out_in out_qp out_qn vdd 0 element
Rlip out_ip 0 1.2k
Rlin out_in 0 1.2k
Rlqp out_qp 0 1.2k
Rlqn out_qn 0 1.2k
Clip out_ip 0 0.2p
Clin out_in 0 0.2p
Clqp out_qp 0 0.2p
Clqn out_qn 0 0.2p

* The baseband and RF nodes reach vcm (vdd/4) only through the 40 kohm bias resistor, so they start there.
.ic v(xdut.bb0)={vdd/4} v(xdut.bb90)={vdd/4} v(xdut.bb180)={vdd/4} v(xdut.bb270)={vdd/4} v(xdut.rf)={vdd/4}

.save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(strobe)
.tran 20p {tstop}

.control
run
let out_i = v(out_ip) - v(out_in)
let out_q = v(out_qp) - v(out_qn)
set wr_singlescale
set wr_vecnames
wrdata constellation.dat out_i out_q v(strobe)
shell python3 $ROOT/tools/cpu_time.py
.endc
.end
