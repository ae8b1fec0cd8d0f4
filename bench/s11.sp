s11: input reflection of the whole element at 0.4, 0.6 and 0.8 GHz, code 0x07 from reset

.include ip/vm.sp
.include ip/element.sp
.include bench/ctrl_cosim.inc

* FREQUENCY PLAN
* One transient steps the RF and the master clock together through the three frequencies, because the LO must
* run at the RF frequency (three simultaneous tones would meet a single LO) and one run starts up only once.
.param f1=400meg
.param f2=600meg
.param f3=800meg
.param cycles=8
.param t1={cycles/f1}
.param t2={t1 + cycles/f2}
.param tstop={t2 + cycles/f3}
.param trelease=3n
* -30 dBm available from 50 ohm is 20 mV of open-circuit peak
.param arf=20m

* SUPPLY
Vdd vdd 0 {vdd}

* FREQUENCY MARKER
* Each segment holds a whole number of cycles, so restarting the phase at its start keeps both sources continuous.
Bfrf f_rf 0 V = time < {t1} ? {f1/1g} : (time < {t2} ? {f2/1g} : {f3/1g})
Bphase phase 0 V = time < {t1} ? {f1}*time : (time < {t2} ? {f2}*(time - {t1}) : {f3}*(time - {t2}))

* RF SOURCE
* DC-grounded 50 ohm source
Brf rf_src 0 V = {arf}*sin(2*pi*v(phase))
Rrf rf_src rf_in 50

* MASTER CLOCK
Bclkp clk_src_p 0 V = 0.4*sin(4*pi*v(phase))
Bclkn clk_src_n 0 V = -0.4*sin(4*pi*v(phase))
Rclkp clk_src_p clk_p 50
Rclkn clk_src_n clk_n 50

* TESTER
* Normal mode with no strobe, so the code stays at its reset value
Vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease + 50p} {vdd})
Vstrobe strobe 0 0
Vmode1 test_mode1 0 0
Vmode0 test_mode0 0 0
Vcode7 code7 0 0
Vcode6 code6 0 0
Vcode5 code5 0 0
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 {vdd}
Vcode1 code1 0 {vdd}
Vcode0 code0 0 {vdd}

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

* The baseband and RF nodes reach vcm only through 40 kohm, so they start there.
.ic v(xdut.bb0)={vdd/4} v(xdut.bb90)={vdd/4} v(xdut.bb180)={vdd/4} v(xdut.bb270)={vdd/4} v(xdut.rf)={vdd/4}

.save v(f_rf) v(rf_in) i(brf)
.tran 20p {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata s11.dat v(f_rf) v(rf_in) i(brf)
shell python3 $ROOT/tools/cpu_time.py
.endc
.end
