ctrl through d_cosim: strobe, test modes and decoded control nets
.include $ROOT/bench/ctrl_cosim.inc

* SUPPLY AND CONTROL INPUTS
* Inputs have 100 ps edges behind 50 ohm. Strobes rise at 10, 30 ... 150 ns.
Vsup vdd 0 {vdd}
Vrst rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
Vstrobe strobe_src 0 pulse(0 {vdd} 10n 100p 100p 5n 20n)
Vmode1 test_mode1_src 0 pwl(0 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0)
Vmode0 test_mode0_src 0 pwl(0 0 80n 0 80.1n {vdd} 140n {vdd} 140.1n 0)
* code 0x4C, then 0xE3 from 20 ns and 0xB6 from 140 ns
Vcode7 code7_src 0 pwl(0 0 20n 0 20.1n {vdd})
Vcode6 code6_src 0 pwl(0 {vdd} 140n {vdd} 140.1n 0)
Vcode5 code5_src 0 pwl(0 0 20n 0 20.1n {vdd})
Vcode4 code4_src 0 pwl(0 0 140n 0 140.1n {vdd})
Vcode3 code3_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Vcode2 code2_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 140n 0 140.1n {vdd})
Vcode1 code1_src 0 pwl(0 0 20n 0 20.1n {vdd})
Vcode0 code0_src 0 pwl(0 0 20n 0 20.1n {vdd} 140n {vdd} 140.1n 0)
Rrst rst_src rst_n 50
Rstrobe strobe_src strobe 50
Rmode1 test_mode1_src test_mode1 50
Rmode0 test_mode0_src test_mode0 50
Rcode7 code7_src code7 50
Rcode6 code6_src code6 50
Rcode5 code5_src code5 50
Rcode4 code4_src code4 50
Rcode3 code3_src code3 50
Rcode2 code2_src code2 50
Rcode1 code1_src code1 50
Rcode0 code0_src code0 50

* LOADS
* Each control net drives one minimum inverter, as the modulator's input buffer does, and 20 fF of route.
.subckt load_inverter in vdd
Xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends load_inverter
Xlwa2 wa2 vdd load_inverter
Xlwa1 wa1 vdd load_inverter
Xlwa0 wa0 vdd load_inverter
Xlwb2 wb2 vdd load_inverter
Xlwb1 wb1 vdd load_inverter
Xlwb0 wb0 vdd load_inverter
Xlsa sa vdd load_inverter
Xlsb sb vdd load_inverter
Cwa2 wa2 0 20f
Cwa1 wa1 0 20f
Cwa0 wa0 0 20f
Cwb2 wb2 0 20f
Cwb1 wb1 0 20f
Cwb0 wb0 0 20f
Csa sa 0 20f
Csb sb 0 20f

.control
save vdd strobe wa2 wa1 wa0 wb2 wb1 wb0 sa sb
tran 50p 170n

* DECODED WORDS
* A word is wa * 32 + wb * 4 + sa * 2 + sb, sampled 8 ns after each strobe and once before the first.
let half = v(vdd) / 2
let word = (v(wa2) gt half) * 128 + (v(wa1) gt half) * 64 + (v(wa0) gt half) * 32
let word = word + (v(wb2) gt half) * 16 + (v(wb1) gt half) * 8 + (v(wb0) gt half) * 4
let word = word + (v(sa) gt half) * 2 + (v(sb) gt half)
meas tran ctrl_word_reset find word at=8n
meas tran ctrl_word_1 find word at=18n
meas tran ctrl_word_2 find word at=38n
meas tran ctrl_word_3 find word at=58n
meas tran ctrl_word_4 find word at=78n
meas tran ctrl_word_5 find word at=98n
meas tran ctrl_word_6 find word at=118n
meas tran ctrl_word_7 find word at=138n
meas tran ctrl_word_8 find word at=158n

* EDGE TIMING
* Delay from the strobe at 150 ns to the sb fall, through both bridges and the load
let level = half[0]
meas tran ctrl_delay_ns trig v(strobe) val=$&level rise=8 targ v(sb) val=$&level fall=2
let ctrl_delay_ns = ctrl_delay_ns * 1e9
print ctrl_delay_ns
.endc
