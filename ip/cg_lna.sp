.subckt cg_lna vdd vss rf_in rf_out vbn_cg

* INPUT COUPLING
* Four 53 x 53 um plates give 20 pF at the low cap corner, with their bottom plates on the pad side
XCIN1 src rf_in sky130_fd_pr__cap_mim_m3_1 w=53 l=53
XCIN2 src rf_in sky130_fd_pr__cap_mim_m3_1 w=53 l=53
XCIN3 src rf_in sky130_fd_pr__cap_mim_m3_1 w=53 l=53
XCIN4 src rf_in sky130_fd_pr__cap_mim_m3_1 w=53 l=53
CBIN rf_in vss 140f ; metal-3 bottom plate, 11,200 um2
CWIN rf_in vss 50f ; pad route

* COMMON-GATE STAGE
* 3 mA rather than 4 mA, so that the drop on R_CG still leaves the CG device saturated at 1.62 V and 125 C with low-R silicon.
XMCG drain gate src vss sky130_fd_pr__nfet_01v8 w=76 l=0.25 nf=10 ad=11.0 as=13.2 pd=78.9 ps=94.7 ; gm + gmb of 23 mS at 3 mA
XRCG vdd drain sky130_fd_pr__res_generic_po w=10 l=31 ; R_CG 150 ohm, 10 um wide for 3 mA
CWD drain vss 40f ; R_CG body and route to Cac

* CURRENT SINK
XMSK src vbn vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.35 nf=40 ad=46.4 as=48.7 pd=332 ps=348 ; 80x the bias diode, Vdsat 0.14 V
XRBN vbn_cg vbn vss sky130_fd_pr__res_high_po_0p35 l=2 ; with XCBN, filters RF coupled through the sink's Cgd
XCBN vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* GATE BIAS REPLICA
* The replica is a 1/38 slice of the CG device at its current density, so the CG source sits at I_R x R_S, about 0.3 V
XMA pg vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1/80 of the sink
XMPA pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9
XMPB gate pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=16 ad=9.28 as=10.4 pd=68.6 ps=77.2 ; wide for a low Vdsat, as the CG gate sits within 0.5 V of vdd
XMR gate gate srep vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one 1/38 slice of the CG device
XRS srep vss vss sky130_fd_pr__res_high_po_0p35 l=2.8 ; R_S, 3.5 kohm
XCG gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; RF ground for the gate

* OUTPUT COUPLING
XCAC rf_out drain sky130_fd_pr__cap_mim_m3_1 w=70 l=70 ; Cac 10 pF, top plate on the mixer side
CBAC drain vss 60f ; bottom plate of Cac
.ends cg_lna
