Constant-gm bias response to 0.1 V supply steps

* SUPPLY
* Down 0.1 V in 1 ns at 1 us and back up at 3 us, through the source resistance of a supply pin
Vsup sup 0 pwl(0 {vdd} 1u {vdd} 1.001u {vdd - 0.1} 3u {vdd - 0.1} 3.001u {vdd})
Rsup sup vdd 0.5

* BIAS WITH ITS LOADS
XB vdd 0 vcm vbn_cg vbp_gm cgm_bias
XL vdd 0 rf_in rf vbn_cg cg_lna
XM rf 0 0 0 0 bb0 bb90 bb180 bb270 vcm 0 mixer
XG vdd 0 vcm vcm vcm vcm out_ip out_in out_qp out_qn vbp_gm gm_stage
Rsrc rf_in 0 50
Rl1 out_ip 0 1.2k
Rl2 out_in 0 1.2k
Rl3 out_qp 0 1.2k
Rl4 out_qn 0 1.2k
Cl1 out_ip 0 0.2p
Cl2 out_in 0 0.2p
Cl3 out_qp 0 0.2p
Cl4 out_qn 0 0.2p
.nodeset v(xb.vbn)=0.9 v(xb.vp)={vdd - 0.8}

.control
save xb.src
tran 0.1n 5u 0 0.5n

* REFERENCE CURRENT
* The voltage across R_B stands for the reference current. Overshoot is the largest departure outside the span from
* the current before the step to the current it settles to, in percent of the settled current.
let reference = v(xb.src)
meas tran before avg reference from=0.8u to=1u
meas tran low avg reference from=2.8u to=3u
meas tran high avg reference from=4.8u to=5u
meas tran down_max max reference from=1u to=3u
meas tran down_min min reference from=1u to=3u
meas tran up_max max reference from=3u to=5u
meas tran up_min min reference from=3u to=5u

* STEP DOWN
let top = 0.5 * (before + low + abs(before - low))
let bottom = 0.5 * (before + low - abs(before - low))
let above = 0.5 * (down_max - top + abs(down_max - top))
let below = 0.5 * (bottom - down_min + abs(bottom - down_min))
let down_pct = 100 * (above + below + abs(above - below)) / (2 * low)

* STEP UP
let top = 0.5 * (low + high + abs(low - high))
let bottom = 0.5 * (low + high - abs(low - high))
let above = 0.5 * (up_max - top + abs(up_max - top))
let below = 0.5 * (bottom - up_min + abs(bottom - up_min))
let up_pct = 100 * (above + below + abs(above - below)) / (2 * high)

let line_pct = 100 * (before - low) / before
let overshoot_pct = 0.5 * (down_pct + up_pct + abs(down_pct - up_pct))
print line_pct down_pct up_pct
print overshoot_pct
shell python3 $ROOT/tools/cpu_time.py
.endc
