offset: output offset of the 64-state characterisation list with the RF source at zero, whole element at 0.6 GHz

.include ip/vm.sp
.include ip/element.sp
.include bench/ctrl_cosim.inc

.param flo=600meg
.param tlo={1/flo}
.param tstate={4*tlo}
.param trelease=2n
.param tfirst=20n
.param tlast={tfirst + 64*tstate}
* The 65th strobe brings back entry 0, held sixteen LO cycles so that a slow drift shows at its end.
.param tstop={tlast + 4*tstate}

* SUPPLY
Vdd vdd 0 {vdd}

* RF SOURCE
* zero amplitude, still 50 ohm to ground at rf_in
Vrf rf_src 0 0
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

.ic v(xdut.bb0)={vdd/4} v(xdut.bb90)={vdd/4} v(xdut.bb180)={vdd/4} v(xdut.bb270)={vdd/4} v(xdut.rf)={vdd/4}

.save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(strobe) v(xdut.vcm) v(xdut.rf)
.save v(xdut.bb0) v(xdut.bb90) v(xdut.bb180) v(xdut.bb270) v(xdut.z_ip) v(xdut.z_in) v(xdut.z_qp) v(xdut.z_qn)
.tran 20p {tstop}

.control
run

* DIFFERENTIAL AND COMMON-MODE NODES
* The Q baseband pair is bb270 - bb90, as in the rotation.
let out_i = v(out_ip) - v(out_in)
let out_q = v(out_qp) - v(out_qn)
let bb_i = v(xdut.bb0) - v(xdut.bb180)
let bb_q = v(xdut.bb270) - v(xdut.bb90)
let bb_cm = (v(xdut.bb0) + v(xdut.bb90) + v(xdut.bb180) + v(xdut.bb270))/4 - v(xdut.vcm)
let rf_cm = v(xdut.rf) - v(xdut.vcm)
let z_i = v(xdut.z_ip) - v(xdut.z_in)
let z_q = v(xdut.z_qp) - v(xdut.z_qn)
let z_cm = (v(xdut.z_ip) + v(xdut.z_in) + v(xdut.z_qp) + v(xdut.z_qn))/4 - v(xdut.vcm)
let vcm = v(xdut.vcm)
set wr_singlescale
set wr_vecnames
wrdata offset.dat out_i out_q v(strobe) bb_i bb_q bb_cm rf_cm z_i z_q z_cm vcm
.endc
.end
