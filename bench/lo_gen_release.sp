.param fclk=1.6e9 trel=2.3e-9 tstop=7e-9

* SUPPLY AND MASTER CLOCK
* Sources at 0.4 V peak behind 50 ohm, in anti-phase.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclkp clkp_src 0 sin(0 0.4 {fclk} 0 0 0)
Vclkn clkn_src 0 sin(0 0.4 {fclk} 0 0 180)
Rclkp clkp_src clk_p 50
Rclkn clkn_src clk_n 50

* RESET
Vrst rst_src 0 pwl(0 0 {trel} 0 {trel+50p} {vdd})
Rrst rst_src rst_n 50

* DEVICE UNDER TEST
Xlo clk_p clk_n rst_n w0 w1 w2 w3 vdd vss lo_gen

* WINDOW LOADS
* One mixer switch gate with drain and source at vcm, plus the gated-driver inputs and line of the vector modulator.
Vcm vcm 0 0.45
XSW0 vcm w0 vcm vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.9 ps=28.3
XSW1 vcm w1 vcm vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.9 ps=28.3
XSW2 vcm w2 vcm vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.9 ps=28.3
XSW3 vcm w3 vcm vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.9 ps=28.3
CL0 w0 vss 100f
CL1 w1 vss 100f
CL2 w2 vss 100f
CL3 w3 vss 100f

.tran 1p {tstop} 0 2p

.control
save v(clk_p) v(clk_n) v(w0) v(w1) v(w2) v(w3)
run
set wr_singlescale
wrdata waves.txt v(clk_p) v(clk_n) v(w0) v(w1) v(w2) v(w3)
.endc
