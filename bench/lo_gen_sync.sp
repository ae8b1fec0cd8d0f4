.param fclk=1.6e9 tlow=3e-9 trel=6.3e-9 tstop=11e-9

* SUPPLY AND MASTER CLOCK
* One pair of sources feeds both copies, as in an array on one master clock.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclkp clkp_src 0 sin(0 0.4 {fclk} 0 0 0)
Vclkn clkn_src 0 sin(0 0.4 {fclk} 0 0 180)
Rclkp clkp_src clk_p 50
Rclkn clkn_src clk_n 50
CWCLKP clk_p vss 50f ; clock line between the two elements
CWCLKN clk_n vss 50f

* RESET
* Both copies run from their opposite start states until tlow, then rst_n is held low and released at trel.
Vrst rst_src 0 pwl(0 {vdd} {tlow} {vdd} {tlow+50p} 0 {trel} 0 {trel+50p} {vdd})
Rrst rst_src rst_n 50

* TWO ELEMENTS
Xfirst clk_p clk_n rst_n w0a w1a w2a w3a vdd vss lo_gen
Xsecond clk_p clk_n rst_n w0b w1b w2b w3b vdd vss lo_gen

* OPPOSITE DIVIDER STATES
.ic v(xfirst.a_p)={vdd} v(xfirst.a_n)={vdd-0.45} v(xfirst.b_p)={vdd} v(xfirst.b_n)={vdd-0.45}
.ic v(xsecond.a_p)={vdd-0.45} v(xsecond.a_n)={vdd} v(xsecond.b_p)={vdd-0.45} v(xsecond.b_n)={vdd}

* WINDOW LOADS
Vcm vcm 0 0.45
XSW0A vcm w0a vcm vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.9 ps=28.3
XSW1A vcm w1a vcm vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.9 ps=28.3
XSW2A vcm w2a vcm vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.9 ps=28.3
XSW3A vcm w3a vcm vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.9 ps=28.3
XSW0B vcm w0b vcm vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.9 ps=28.3
XSW1B vcm w1b vcm vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.9 ps=28.3
XSW2B vcm w2b vcm vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.9 ps=28.3
XSW3B vcm w3b vcm vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.9 ps=28.3
CL0A w0a vss 100f
CL1A w1a vss 100f
CL2A w2a vss 100f
CL3A w3a vss 100f
CL0B w0b vss 100f
CL1B w1b vss 100f
CL2B w2b vss 100f
CL3B w3b vss 100f

.tran 1p {tstop} 0 2p

.control
save v(clk_p) v(clk_n) v(w0a) v(w2a) v(w0b) v(w2b)
run
set wr_singlescale
wrdata waves.txt v(clk_p) v(clk_n) v(w0a) v(w2a) v(w0b) v(w2b)
.endc
