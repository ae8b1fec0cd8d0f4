Front-end operating points and block supply currents
* SUPPLY PER BLOCK
Vdd vdd 0 {vdd}
Vsb vdd vdd_bias 0
Vsl vdd vdd_lna 0
Vsg vdd vdd_gm 0

* BLOCKS
XB vdd_bias 0 vcm vbn_cg vbp_gm cgm_bias
XL vdd_lna 0 rf_in rf vbn_cg cg_lna
XM rf 0 0 0 0 bb0 bb90 bb180 bb270 vcm 0 mixer
XG vdd_gm 0 vcm vcm vcm vcm out_ip out_in out_qp out_qn vbp_gm gm_stage
Rsrc rf_in 0 50

* GM STAGE LOAD
Rl1 out_ip 0 1.2k
Rl2 out_in 0 1.2k
Rl3 out_qp 0 1.2k
Rl4 out_qn 0 1.2k
Cl1 out_ip 0 0.2p
Cl2 out_in 0 0.2p
Cl3 out_qp 0 0.2p
Cl4 out_qn 0 0.2p

.control
op
echo "device xl.xmcg $&@m.xl.xmcg.msky130_fd_pr__nfet_01v8[id] $&@m.xl.xmcg.msky130_fd_pr__nfet_01v8[vgs] $&@m.xl.xmcg.msky130_fd_pr__nfet_01v8[vds] $&@m.xl.xmcg.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xl.xmcg.msky130_fd_pr__nfet_01v8[gm] $&@m.xl.xmcg.msky130_fd_pr__nfet_01v8[gmbs] $&@m.xl.xmcg.msky130_fd_pr__nfet_01v8[gds]"
echo "device xl.xmsk $&@m.xl.xmsk.msky130_fd_pr__nfet_01v8[id] $&@m.xl.xmsk.msky130_fd_pr__nfet_01v8[vgs] $&@m.xl.xmsk.msky130_fd_pr__nfet_01v8[vds] $&@m.xl.xmsk.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xl.xmsk.msky130_fd_pr__nfet_01v8[gm] $&@m.xl.xmsk.msky130_fd_pr__nfet_01v8[gmbs] $&@m.xl.xmsk.msky130_fd_pr__nfet_01v8[gds]"
echo "device xl.xmr $&@m.xl.xmr.msky130_fd_pr__nfet_01v8[id] $&@m.xl.xmr.msky130_fd_pr__nfet_01v8[vgs] $&@m.xl.xmr.msky130_fd_pr__nfet_01v8[vds] $&@m.xl.xmr.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xl.xmr.msky130_fd_pr__nfet_01v8[gm] $&@m.xl.xmr.msky130_fd_pr__nfet_01v8[gmbs] $&@m.xl.xmr.msky130_fd_pr__nfet_01v8[gds]"
echo "device xl.xma $&@m.xl.xma.msky130_fd_pr__nfet_01v8[id] $&@m.xl.xma.msky130_fd_pr__nfet_01v8[vgs] $&@m.xl.xma.msky130_fd_pr__nfet_01v8[vds] $&@m.xl.xma.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xl.xma.msky130_fd_pr__nfet_01v8[gm] $&@m.xl.xma.msky130_fd_pr__nfet_01v8[gmbs] $&@m.xl.xma.msky130_fd_pr__nfet_01v8[gds]"
echo "device xl.xmpb $&@m.xl.xmpb.msky130_fd_pr__pfet_01v8_lvt[id] $&@m.xl.xmpb.msky130_fd_pr__pfet_01v8_lvt[vgs] $&@m.xl.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xl.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat] $&@m.xl.xmpb.msky130_fd_pr__pfet_01v8_lvt[gm] $&@m.xl.xmpb.msky130_fd_pr__pfet_01v8_lvt[gmbs] $&@m.xl.xmpb.msky130_fd_pr__pfet_01v8_lvt[gds]"
echo "device xg.xmi1 $&@m.xg.xmi1.msky130_fd_pr__pfet_01v8_lvt[id] $&@m.xg.xmi1.msky130_fd_pr__pfet_01v8_lvt[vgs] $&@m.xg.xmi1.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xg.xmi1.msky130_fd_pr__pfet_01v8_lvt[vdsat] $&@m.xg.xmi1.msky130_fd_pr__pfet_01v8_lvt[gm] $&@m.xg.xmi1.msky130_fd_pr__pfet_01v8_lvt[gmbs] $&@m.xg.xmi1.msky130_fd_pr__pfet_01v8_lvt[gds]"
echo "device xg.xmi2 $&@m.xg.xmi2.msky130_fd_pr__pfet_01v8_lvt[id] $&@m.xg.xmi2.msky130_fd_pr__pfet_01v8_lvt[vgs] $&@m.xg.xmi2.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xg.xmi2.msky130_fd_pr__pfet_01v8_lvt[vdsat] $&@m.xg.xmi2.msky130_fd_pr__pfet_01v8_lvt[gm] $&@m.xg.xmi2.msky130_fd_pr__pfet_01v8_lvt[gmbs] $&@m.xg.xmi2.msky130_fd_pr__pfet_01v8_lvt[gds]"
echo "device xg.xti1 $&@m.xg.xti1.msky130_fd_pr__pfet_01v8_lvt[id] $&@m.xg.xti1.msky130_fd_pr__pfet_01v8_lvt[vgs] $&@m.xg.xti1.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xg.xti1.msky130_fd_pr__pfet_01v8_lvt[vdsat] $&@m.xg.xti1.msky130_fd_pr__pfet_01v8_lvt[gm] $&@m.xg.xti1.msky130_fd_pr__pfet_01v8_lvt[gmbs] $&@m.xg.xti1.msky130_fd_pr__pfet_01v8_lvt[gds]"
echo "device xg.xti2 $&@m.xg.xti2.msky130_fd_pr__pfet_01v8_lvt[id] $&@m.xg.xti2.msky130_fd_pr__pfet_01v8_lvt[vgs] $&@m.xg.xti2.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xg.xti2.msky130_fd_pr__pfet_01v8_lvt[vdsat] $&@m.xg.xti2.msky130_fd_pr__pfet_01v8_lvt[gm] $&@m.xg.xti2.msky130_fd_pr__pfet_01v8_lvt[gmbs] $&@m.xg.xti2.msky130_fd_pr__pfet_01v8_lvt[gds]"
echo "device xg.xmq1 $&@m.xg.xmq1.msky130_fd_pr__pfet_01v8_lvt[id] $&@m.xg.xmq1.msky130_fd_pr__pfet_01v8_lvt[vgs] $&@m.xg.xmq1.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xg.xmq1.msky130_fd_pr__pfet_01v8_lvt[vdsat] $&@m.xg.xmq1.msky130_fd_pr__pfet_01v8_lvt[gm] $&@m.xg.xmq1.msky130_fd_pr__pfet_01v8_lvt[gmbs] $&@m.xg.xmq1.msky130_fd_pr__pfet_01v8_lvt[gds]"
echo "device xg.xmq2 $&@m.xg.xmq2.msky130_fd_pr__pfet_01v8_lvt[id] $&@m.xg.xmq2.msky130_fd_pr__pfet_01v8_lvt[vgs] $&@m.xg.xmq2.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xg.xmq2.msky130_fd_pr__pfet_01v8_lvt[vdsat] $&@m.xg.xmq2.msky130_fd_pr__pfet_01v8_lvt[gm] $&@m.xg.xmq2.msky130_fd_pr__pfet_01v8_lvt[gmbs] $&@m.xg.xmq2.msky130_fd_pr__pfet_01v8_lvt[gds]"
echo "device xg.xtq1 $&@m.xg.xtq1.msky130_fd_pr__pfet_01v8_lvt[id] $&@m.xg.xtq1.msky130_fd_pr__pfet_01v8_lvt[vgs] $&@m.xg.xtq1.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xg.xtq1.msky130_fd_pr__pfet_01v8_lvt[vdsat] $&@m.xg.xtq1.msky130_fd_pr__pfet_01v8_lvt[gm] $&@m.xg.xtq1.msky130_fd_pr__pfet_01v8_lvt[gmbs] $&@m.xg.xtq1.msky130_fd_pr__pfet_01v8_lvt[gds]"
echo "device xg.xtq2 $&@m.xg.xtq2.msky130_fd_pr__pfet_01v8_lvt[id] $&@m.xg.xtq2.msky130_fd_pr__pfet_01v8_lvt[vgs] $&@m.xg.xtq2.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xg.xtq2.msky130_fd_pr__pfet_01v8_lvt[vdsat] $&@m.xg.xtq2.msky130_fd_pr__pfet_01v8_lvt[gm] $&@m.xg.xtq2.msky130_fd_pr__pfet_01v8_lvt[gmbs] $&@m.xg.xtq2.msky130_fd_pr__pfet_01v8_lvt[gds]"
let node_vcm = v(vcm)
let node_src = v(xl.src)
let node_drain = v(xl.drain)
let node_gate = v(xl.gate)
let node_out = v(out_ip)
print node_vcm node_src node_drain node_gate node_out
tran 1n 200n
meas tran idd_bias avg i(Vsb) from=150n to=200n
meas tran idd_lna avg i(Vsl) from=150n to=200n
meas tran idd_gm avg i(Vsg) from=150n to=200n
.endc
