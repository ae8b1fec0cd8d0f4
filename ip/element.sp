.subckt element rf_in clk_p clk_n rst_n wa0 wa1 wa2 wb0 wb1 wb2 sa sb out_ip out_in out_qp out_qn vdd vss

* BIAS AND FRONT END
XBIAS vdd vss vcm vbn_cg vbp_gm cgm_bias
XLNA vdd vss rf_in rf vbn_cg cg_lna
XMIX rf m0 m1 m2 m3 bb0 bb90 bb180 bb270 vcm vss mixer

* LO
XLO clk_p clk_n rst_n w0 w1 w2 w3 vdd vss lo_gen

* VECTOR MODULATOR AND OUTPUT
XVMOD vdd vss vcm w0 w1 w2 w3 wa0 wa1 wa2 wb0 wb1 wb2 sa sb m0 m1 m2 m3 bb0 bb90 bb180 bb270
+ z_ip z_in z_qp z_qn vm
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
