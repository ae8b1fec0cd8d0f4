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
* The real loads, as in the timing deck: window wires, vm_drive with every bit set, vm_core with its
* baseband and output nodes at vcm, and the mixer switches.
Vcm vcm 0 {vdd/4}
CW0a w0a vss 40f
CW1a w1a vss 40f
CW2a w2a vss 40f
CW3a w3a vss 40f
Xdrva vdd vss w0a w1a w2a w3a vdd vdd vdd vdd vdd vdd vdd vdd m0a m1a m2a m3a sapa saba sbpa sbba
+ ias0a ias1a ias2a ias3a iah0a iah1a iah2a iah3a iahfa iarfa qbs0a qbs1a qbs2a qbs3a qbh0a qbh1a qbh2a qbh3a qbhfa qbrfa
+ ibs0a ibs1a ibs2a ibs3a ibh0a ibh1a ibh2a ibh3a ibhfa ibrfa qas0a qas1a qas2a qas3a qah0a qah1a qah2a qah3a qahfa qarfa vm_drive
Xvma vss vcm vcm vcm vcm vcm sapa saba sbpa sbba
+ ias0a ias1a ias2a ias3a iah0a iah1a iah2a iah3a iahfa iarfa qbs0a qbs1a qbs2a qbs3a qbh0a qbh1a qbh2a qbh3a qbhfa qbrfa
+ ibs0a ibs1a ibs2a ibs3a ibh0a ibh1a ibh2a ibh3a ibhfa ibrfa qas0a qas1a qas2a qas3a qah0a qah1a qah2a qah3a qahfa qarfa
+ vcm vcm vcm vcm vm_core
Xmixa vcm m0a m1a m2a m3a vcm vcm vcm vcm vcm vss mixer
CW0b w0b vss 40f
CW1b w1b vss 40f
CW2b w2b vss 40f
CW3b w3b vss 40f
Xdrvb vdd vss w0b w1b w2b w3b vdd vdd vdd vdd vdd vdd vdd vdd m0b m1b m2b m3b sapb sabb sbpb sbbb
+ ias0b ias1b ias2b ias3b iah0b iah1b iah2b iah3b iahfb iarfb qbs0b qbs1b qbs2b qbs3b qbh0b qbh1b qbh2b qbh3b qbhfb qbrfb
+ ibs0b ibs1b ibs2b ibs3b ibh0b ibh1b ibh2b ibh3b ibhfb ibrfb qas0b qas1b qas2b qas3b qah0b qah1b qah2b qah3b qahfb qarfb vm_drive
Xvmb vss vcm vcm vcm vcm vcm sapb sabb sbpb sbbb
+ ias0b ias1b ias2b ias3b iah0b iah1b iah2b iah3b iahfb iarfb qbs0b qbs1b qbs2b qbs3b qbh0b qbh1b qbh2b qbh3b qbhfb qbrfb
+ ibs0b ibs1b ibs2b ibs3b ibh0b ibh1b ibh2b ibh3b ibhfb ibrfb qas0b qas1b qas2b qas3b qah0b qah1b qah2b qah3b qahfb qarfb
+ vcm vcm vcm vcm vm_core
Xmixb vcm m0b m1b m2b m3b vcm vcm vcm vcm vcm vss mixer

.tran 1p {tstop} 0 2p

.control
save v(clk_p) v(clk_n) v(w0a) v(w2a) v(w0b) v(w2b)
run
set wr_singlescale
wrdata waves.txt v(clk_p) v(clk_n) v(w0a) v(w2a) v(w0b) v(w2b)
.endc
