.subckt element rf_in clk_p clk_n rst_n wa0 wa1 wa2 wb0 wb1 wb2 sa sb out_ip out_in out_qp out_qn vdd vss

* BIAS AND FRONT END
XBIAS vdd vss vcm vbn_cg vbp_gm cgm_bias
XLNA vdd vss rf_in rf vbn_cg cg_lna
XMIX rf m0 m1 m2 m3 bb0 bb90 bb180 bb270 vcm vss mixer

* LO
XLO clk_p clk_n rst_n w0 w1 w2 w3 vdd vss lo_gen

* VECTOR MODULATOR AND OUTPUT
XDRV vdd vss w0 w1 w2 w3 wa0 wa1 wa2 wb0 wb1 wb2 sa sb m0 m1 m2 m3 sap sab sbp sbb
+ ias iah1 iah2 iah3 iahf iarf iarb qbs qbh1 qbh2 qbh3 qbhf qbrf qbrb
+ ibs ibh1 ibh2 ibh3 ibhf ibrf ibrb qas qah1 qah2 qah3 qahf qarf qarb vm_drive
XVM vss vcm bb0 bb90 bb180 bb270 sap sab sbp sbb
+ ias ias ias ias iahf iah1 iah2 iah3 iahf iarf iarb qbs qbs qbs qbs qbhf qbh1 qbh2 qbh3 qbhf qbrf qbrb
+ ibs ibs ibs ibs ibhf ibh1 ibh2 ibh3 ibhf ibrf ibrb qas qas qas qas qahf qah1 qah2 qah3 qahf qarf qarb
+ z_ip z_in z_qp z_qn vm_core
XGM vdd vss z_ip z_in z_qp z_qn out_ip out_in out_qp out_qn vbp_gm gm_stage

* WIRE LOAD
* window lines from lo_gen to the drivers of the mixer and the four slices, about 300 um each
CW0 w0 vss 40f
CW1 w1 vss 40f
CW2 w2 vss 40f
CW3 w3 vss 40f
CVCM vcm vss 60f
* routes from the core's z ports to the gm stage, outside the drawn core
CZIP z_ip vss 8f
CZIN z_in vss 8f
CZQP z_qp vss 8f
CZQN z_qn vss 8f
.ends element
