.subckt cgm_bias vdd vss vcm vbn_cg vbp_gm

* BETA MULTIPLIER
* M2 is four fingers of M1 (K = 4), so the gm of M1 is 1/R_B in square law
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; L = 1 keeps the line sensitivity down
XM2 vp vbn src vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7
XRB src vss vss sky130_fd_pr__res_high_po_0p35 l=5.65 ; R_B, 6.2 kohm, sets 19 uA a branch and 3 mA in the CG stage
XM3 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=18.3 ps=27.5 ; wide lvt, Vsg below 0.9 V at ss_cold
XM4 vbn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=18.3 ps=27.5

* START-UP
* With the loop off, vbn is low, so su rises and XM7 pulls current from vp into vbn. Running, vbn holds su low.
XM5 su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak pull-up, about 1 uA
XM6 su vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7 vp su vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CONSTANT-GM OUTPUT
* Twice the branch current into a low-density diode, so the 80x sink in cg_lna carries 3 mA at a small Vdsat
XM8 vbn_cg vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9
XM9 vbn_cg vbn_cg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1/80 of the cg_lna sink

* GM STAGE TAIL REFERENCE
* (vdd - Vsg)/R keeps the tail current low at ss_cold, where the tails have the least headroom
XM10 vbp_gm vbp_gm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2 ; 1/4 of a gm_stage tail
XRGM vbp_gm vss vss sky130_fd_pr__res_high_po_0p35 l=20.5 ; 20 kohm, 48 uA at tt

* COMMON-MODE DIVIDER
* Four equal units of about 1.9 kohm, so vcm is exactly vdd/4 whatever the sheet resistance. The
* 1.4 kohm source keeps the dip from the switched-capacitor resets near 6 mV and recovers it in about
* 20 ns after the LO starts.
XRV1 vdd v1 vss sky130_fd_pr__res_high_po_1p41 l=7.07
XRV2 v1 v2 vss sky130_fd_pr__res_high_po_1p41 l=7.07
XRV3 v2 vcm vss sky130_fd_pr__res_high_po_1p41 l=7.07
XRV4 vcm vss vss sky130_fd_pr__res_high_po_1p41 l=7.07
* 15 pF holds vcm against the per-cycle resets of the fixed capacitors
XCV1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCV2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCV3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* WIRE LOAD
CWCG vbn_cg vss 50f ; route to the cg_lna sink
CWGM vbp_gm vss 60f ; route to four gm_stage tails
CWCM vcm vss 150f ; mixer bias and four slices
.ends cgm_bias
