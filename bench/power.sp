power: supply power of the whole element at f_LO = 0.8 GHz, full-amplitude code 0x07 from reset

.include ip/vm.sp
.include ip/element.sp
.include bench/ctrl_cosim.inc

.param flo=800meg
.param tlo={1/flo}
.param tbegin={12*tlo}
.param tstop={tbegin + 8*tlo}
.param trelease=3n
* -25 dBm available from 50 ohm is 35.6 mV of open-circuit peak
.param arf=35.6m
.csparam tbegin={tbegin}
.csparam tstop={tstop}
.csparam vsupply={vdd}

* SUPPLY
Vdd vdd 0 {vdd}

* RF SOURCE
Vrf rf_src 0 sin(0 {arf} {flo})
Rrf rf_src rf_in 50

* MASTER CLOCK
Vclkp clk_src_p 0 sin(0 0.4 {2*flo})
Vclkn clk_src_n 0 sin(0 -0.4 {2*flo})
Rclkp clk_src_p clk_p 50
Rclkn clk_src_n clk_n 50

* TESTER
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

.save i(vdd)
.tran 20p {tstop}

.control
* A failed meas leaves the positive placeholder in place, which no supply that sources current can give.
let idd_avg = 1
run
meas tran idd_avg avg i(vdd) from=$&tbegin to=$&tstop
if idd_avg < 0
  let power_mw = -idd_avg*vsupply*1e3
  print power_mw
else
  echo "Error: supply current not measured"
  quit 1
end
shell python3 $ROOT/tools/cpu_time.py
.endc
.end
