Constant-gm bias start-up from a slow supply ramp and from its forced zero-current state

* SUPPLY
* Copy R ramps over 10 us, too slowly for coupling alone to start its loop. Copy H sits at full supply from t = 0.
Vramp ramp 0 pwl(0 0 10u {vdd})
Rramp ramp vdd_r 0.5
Vhold hold 0 {vdd}
Rhold hold vdd_h 0.5

* RAMPED COPY
XBR vdd_r 0 vcm_r vbn_r vbp_r cgm_bias
XLR vdd_r 0 rf_in_r rf_r vbn_r cg_lna
XMR rf_r 0 0 0 0 bb0_r bb90_r bb180_r bb270_r vcm_r 0 mixer
XGR vdd_r 0 vcm_r vcm_r vcm_r vcm_r o1_r o2_r o3_r o4_r vbp_r gm_stage
Rsr rf_in_r 0 50
Rl1r o1_r 0 1.2k
Rl2r o2_r 0 1.2k
Rl3r o3_r 0 1.2k
Rl4r o4_r 0 1.2k

* HELD COPY
XBH vdd_h 0 vcm_h vbn_h vbp_h cgm_bias
XLH vdd_h 0 rf_in_h rf_h vbn_h cg_lna
XMH rf_h 0 0 0 0 bb0_h bb90_h bb180_h bb270_h vcm_h 0 mixer
XGH vdd_h 0 vcm_h vcm_h vcm_h vcm_h o1_h o2_h o3_h o4_h vbp_h gm_stage
Rsh rf_in_h 0 50
Rl1h o1_h 0 1.2k
Rl2h o2_h 0 1.2k
Rl3h o3_h 0 1.2k
Rl4h o4_h 0 1.2k

* The operating point holds the loop of copy H off (no current in the mirror), and the start-up circuit must lift it.
.ic v(xbh.vbn)=0 v(xbh.vp)={vdd}

.control
save xbr.src xbh.src
tran 2n 11.5u 0 5n

* REFERENCE CURRENT
* The voltage across R_B is the reference current times a resistor that does not move during the run.
let ramp_ref = v(xbr.src)
let hold_ref = v(xbh.src)
let ramp_final = ramp_ref[length(ramp_ref) - 1]
let hold_final = hold_ref[length(hold_ref) - 1]

* LAST TIME OUTSIDE 2 PERCENT
* The ramp copy counts from the end of the ramp at 10 us, the held copy from its release at t = 0.
let ramp_out = time * (abs(ramp_ref - ramp_final) gt 0.02 * ramp_final)
let hold_out = time * (abs(hold_ref - hold_final) gt 0.02 * hold_final)
let ramp_late = vecmax(ramp_out) - 10u
let ramp_ns = 0.5e9 * (ramp_late + abs(ramp_late))
let hold_ns = 1e9 * vecmax(hold_out)

* A loop that never started leaves almost nothing across R_B; score it as never settled.
let dead = (ramp_final lt 0.03) + (hold_final lt 0.03)
let worst = 0.5 * (ramp_ns + hold_ns + abs(ramp_ns - hold_ns))
let start_ns = worst + 1e6 * (dead gt 0)
print ramp_final hold_final ramp_ns hold_ns
print start_ns
shell python3 $ROOT/tools/cpu_time.py
.endc
