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
* The real loads, as in the timing deck: window wires, vm_drive with every bit set, vm_core with its
* baseband and output nodes at vcm, and the mixer switches.
Vcm vcm 0 {vdd/4}
CW0 w0 vss 40f
CW1 w1 vss 40f
CW2 w2 vss 40f
CW3 w3 vss 40f
Xdrv vdd vss w0 w1 w2 w3 vdd vdd vdd vdd vdd vdd vdd vdd m0 m1 m2 m3 sap sab sbp sbb
+ ias0 ias1 ias2 ias3 iah0 iah1 iah2 iah3 iahf iarf qbs0 qbs1 qbs2 qbs3 qbh0 qbh1 qbh2 qbh3 qbhf qbrf
+ ibs0 ibs1 ibs2 ibs3 ibh0 ibh1 ibh2 ibh3 ibhf ibrf qas0 qas1 qas2 qas3 qah0 qah1 qah2 qah3 qahf qarf vm_drive
Xvm vss vcm vcm vcm vcm vcm sap sab sbp sbb
+ ias0 ias1 ias2 ias3 iah0 iah1 iah2 iah3 iahf iarf qbs0 qbs1 qbs2 qbs3 qbh0 qbh1 qbh2 qbh3 qbhf qbrf
+ ibs0 ibs1 ibs2 ibs3 ibh0 ibh1 ibh2 ibh3 ibhf ibrf qas0 qas1 qas2 qas3 qah0 qah1 qah2 qah3 qahf qarf
+ vcm vcm vcm vcm vm_core
Xmix vcm m0 m1 m2 m3 vcm vcm vcm vcm vcm vss mixer

.tran 1p {tstop} 0 2p

.control
save v(clk_p) v(clk_n) v(w0) v(w1) v(w2) v(w3)
run
set wr_singlescale
wrdata waves.txt v(clk_p) v(clk_n) v(w0) v(w1) v(w2) v(w3)
.endc
