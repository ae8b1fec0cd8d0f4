.subckt gm_stage vdd vss z_ip z_in z_qp z_qn out_ip out_in out_qp out_qn vbp_gm

* I PAIR
* Each input drives the opposite output, so out_ip - out_in follows z_ip - z_in in sign
XMI1 out_in z_ip si1 si1 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=13.7 ; 16 fF of gate on z, own well at its source to drop the body effect
XMI2 out_ip z_in si2 si2 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=13.7
XRI si1 si2 vss sky130_fd_pr__res_high_po_0p35 l=1.5 ; R_DEG 2.3 kohm
XTI1 si1 vbp_gm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9 ; 4x the bias diode, wide for headroom at ss_cold and at 1.62 V hot
XTI2 si2 vbp_gm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9

* Q PAIR
XMQ1 out_qn z_qp sq1 sq1 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=13.7
XMQ2 out_qp z_qn sq2 sq2 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=13.7
XRQ sq1 sq2 vss sky130_fd_pr__res_high_po_0p35 l=1.5
XTQ1 sq1 vbp_gm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9
XTQ2 sq2 vbp_gm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9

* WIRE LOAD
CWI1 out_ip vss 20f ; output route to the combiner
CWI2 out_in vss 20f
CWQ1 out_qp vss 20f
CWQ2 out_qn vss 20f
.ends gm_stage
