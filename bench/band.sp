band: 16 codes loaded in normal mode and the phase check, whole element at one band edge

.include ip/vm.sp
.include ip/element.sp
.include bench/ctrl_cosim.inc

.param flo=400meg
.param tlo={1/flo}
* LO cycles a state is held; the scored average is the last two of them
.param hold=4
.param tstate={hold*tlo}
.param trelease=2n
.param tfirst=20n
.param tedge=50p
.param tcheck={tfirst + 16*tstate}
.param tstop={tcheck + max(10, hold)*tlo}
* -25 dBm available from 50 ohm is 17.8 mV peak across a matched load, so the open-circuit source is twice that
.param arf=35.6m
.csparam tlo={tlo}

* SUPPLY
Vdd vdd 0 {vdd}

* RF SOURCE
* Held at one phase, then advanced by 90 degrees with the check strobe
Brf rf_src 0 V = {arf}*cos(2*pi*{flo}*time + (time > {tcheck} ? pi/2 : 0))
Rrf rf_src rf_in 50

* MASTER CLOCK
Vclkp clk_src_p 0 sin(0 0.4 {2*flo})
Vclkn clk_src_n 0 sin(0 -0.4 {2*flo})
Rclkp clk_src_p clk_p 50
Rclkn clk_src_n clk_n 50

* TESTER
* 17 strobes. The check state is held ten LO cycles and the run ends with it. At ss_cold and 0.8 GHz,
* where the baseband nodes settle slowest, its 90 degree advance reads 87.1 degrees after eight cycles and
* 88.9 after ten (extracted core), so ten leave most of the 5.6 degree window.
Vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease + tedge} {vdd})
Vstrobe strobe 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {2*tlo} {tstate} 17)
Vmode1 test_mode1 0 0
Vmode0 test_mode0 0 0

* CODE BITS
* Codes 0x07, 0x27 ... 0xE7, then 0x20 to 0x27, then 0x07 for the phase check. Each bit changes half a
* state ahead of the strobe that loads it.
Vcode7 code7 0 pwl(0 0
+ {tfirst + 3.5*tstate} 0 {tfirst + 3.5*tstate + tedge} {vdd}
+ {tfirst + 7.5*tstate} {vdd} {tfirst + 7.5*tstate + tedge} 0)
Vcode6 code6 0 pwl(0 0
+ {tfirst + 1.5*tstate} 0 {tfirst + 1.5*tstate + tedge} {vdd}
+ {tfirst + 3.5*tstate} {vdd} {tfirst + 3.5*tstate + tedge} 0
+ {tfirst + 5.5*tstate} 0 {tfirst + 5.5*tstate + tedge} {vdd}
+ {tfirst + 7.5*tstate} {vdd} {tfirst + 7.5*tstate + tedge} 0)
Vcode5 code5 0 pwl(0 0
+ {tfirst + 0.5*tstate} 0 {tfirst + 0.5*tstate + tedge} {vdd}
+ {tfirst + 1.5*tstate} {vdd} {tfirst + 1.5*tstate + tedge} 0
+ {tfirst + 2.5*tstate} 0 {tfirst + 2.5*tstate + tedge} {vdd}
+ {tfirst + 3.5*tstate} {vdd} {tfirst + 3.5*tstate + tedge} 0
+ {tfirst + 4.5*tstate} 0 {tfirst + 4.5*tstate + tedge} {vdd}
+ {tfirst + 5.5*tstate} {vdd} {tfirst + 5.5*tstate + tedge} 0
+ {tfirst + 6.5*tstate} 0 {tfirst + 6.5*tstate + tedge} {vdd}
+ {tfirst + 15.5*tstate} {vdd} {tfirst + 15.5*tstate + tedge} 0)
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 pwl(0 {vdd}
+ {tfirst + 7.5*tstate} {vdd} {tfirst + 7.5*tstate + tedge} 0
+ {tfirst + 11.5*tstate} 0 {tfirst + 11.5*tstate + tedge} {vdd})
Vcode1 code1 0 pwl(0 {vdd}
+ {tfirst + 7.5*tstate} {vdd} {tfirst + 7.5*tstate + tedge} 0
+ {tfirst + 9.5*tstate} 0 {tfirst + 9.5*tstate + tedge} {vdd}
+ {tfirst + 11.5*tstate} {vdd} {tfirst + 11.5*tstate + tedge} 0
+ {tfirst + 13.5*tstate} 0 {tfirst + 13.5*tstate + tedge} {vdd})
Vcode0 code0 0 pwl(0 {vdd}
+ {tfirst + 7.5*tstate} {vdd} {tfirst + 7.5*tstate + tedge} 0
+ {tfirst + 8.5*tstate} 0 {tfirst + 8.5*tstate + tedge} {vdd}
+ {tfirst + 9.5*tstate} {vdd} {tfirst + 9.5*tstate + tedge} 0
+ {tfirst + 10.5*tstate} 0 {tfirst + 10.5*tstate + tedge} {vdd}
+ {tfirst + 11.5*tstate} {vdd} {tfirst + 11.5*tstate + tedge} 0
+ {tfirst + 12.5*tstate} 0 {tfirst + 12.5*tstate + tedge} {vdd}
+ {tfirst + 13.5*tstate} {vdd} {tfirst + 13.5*tstate + tedge} 0
+ {tfirst + 14.5*tstate} 0 {tfirst + 14.5*tstate + tedge} {vdd})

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

* The RF and baseband nodes reach vcm only through 40 kohm, so they start there.
.ic v(xdut.rf)={vdd/4} v(xdut.bb0)={vdd/4} v(xdut.bb90)={vdd/4} v(xdut.bb180)={vdd/4} v(xdut.bb270)={vdd/4}

.save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(strobe)
.tran 20p {tstop}

.control
run
let out_i = v(out_ip) - v(out_in)
let out_q = v(out_qp) - v(out_qn)
set wr_singlescale
set wr_vecnames
wrdata band.dat out_i out_q v(strobe)
echo "tlo = $&tlo" > band_timing.txt
shell python3 $ROOT/tools/cpu_time.py
.endc
.end
