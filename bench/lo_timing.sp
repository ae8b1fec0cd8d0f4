lo_timing: LO windows and vector-modulator gate lines on their real loads, every bit set

.param fclk=1.6e9
.param trel=0.3n
.param tbegin={trel + 2.5/fclk}
.param tstop={tbegin + 4/fclk}
.csparam fclk={fclk}
.csparam vcm={vdd/4}
.csparam tbegin={tbegin}
.csparam tstop={tstop}

* SUPPLIES
* lo_gen has its own source so that its current can be told from that of the drivers.
Vdd vdd 0 {vdd}
Vlo vdd_lo 0 {vdd}
Vcm vcm 0 {vdd/4}

* MASTER CLOCK
* Sources at 0.4 V peak behind 50 ohm, in anti-phase.
Vclkp clkp_src 0 sin(0 0.4 {fclk} 0 0 0)
Vclkn clkn_src 0 sin(0 0.4 {fclk} 0 0 180)
Rclkp clkp_src clk_p 50
Rclkn clkn_src clk_n 50

* RESET
* Released 0.3 ns after the clk_p edge at zero, clear of the span in which either edge may take it.
Vrst rst_src 0 pwl(0 0 {trel} 0 {trel+50p} {vdd})
Rrst rst_src rst_n 50

* LO GENERATOR AND WINDOW LINES
Xlo clk_p clk_n rst_n w0 w1 w2 w3 vdd_lo 0 lo_gen
CW0 w0 0 40f
CW1 w1 0 40f
CW2 w2 0 40f
CW3 w3 0 40f

* DRIVERS
* wa = wb = 7 with sa and sb high, so every gate line switches.
Xdrv vdd 0 w0 w1 w2 w3 vdd vdd vdd vdd vdd vdd vdd vdd m0 m1 m2 m3 sap sab sbp sbb
+ ias iah1 iah2 iah3 iahf iarf iarb qbs qbh1 qbh2 qbh3 qbhf qbrf qbrb
+ ibs ibh1 ibh2 ibh3 ibhf ibrf ibrb qas qah1 qah2 qah3 qahf qarf qarb vm_drive

* CORE AND MIXER
* Baseband, RF and output nodes are held at vcm, so every switch sees the bias it has in the element.
Xvm 0 vcm vcm vcm vcm vcm sap sab sbp sbb
+ ias ias ias ias iahf iah1 iah2 iah3 iahf iarf iarb qbs qbs qbs qbs qbhf qbh1 qbh2 qbh3 qbhf qbrf qbrb
+ ibs ibs ibs ibs ibhf ibh1 ibh2 ibh3 ibhf ibrf ibrb qas qas qas qas qahf qah1 qah2 qah3 qahf qarf qarb
+ vcm vcm vcm vcm vm_core
Xmix vcm m0 m1 m2 m3 vcm vcm vcm vcm vcm 0 mixer

* THRESHOLD PROBES
* Switches of the narrowest and widest finger with drain and source at vcm, as in the core and the
* mixer. Their threshold includes the body effect of vcm.
XTHU vcm vdd vcm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTHM vcm vdd vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save v(w0) v(w1) v(w2) v(w3) v(m0) v(m1) v(m2) v(m3)
+ v(ias) v(iah1) v(iah2) v(iah3) v(iahf) v(iarf) v(iarb)
+ v(qbs) v(qbh1) v(qbh2) v(qbh3) v(qbhf) v(qbrf) v(qbrb)
+ v(ibs) v(ibh1) v(ibh2) v(ibh3) v(ibhf) v(ibrf) v(ibrb)
+ v(qas) v(qah1) v(qah2) v(qah3) v(qahf) v(qarf) v(qarb)
+ i(vdd) i(vlo)
* A 5 ps step limit moves the edge times by about 0.1 ps against a 2 ps limit, at half the run time.
.tran 1p {tstop} 0 5p

.control
op
let vth_unit_v = @m.xthu.msky130_fd_pr__nfet_01v8[vth]
let vth_mixer_v = @m.xthm.msky130_fd_pr__nfet_01v8[vth]
print vth_unit_v vth_mixer_v
echo "vcm_v = $&vcm" > lo_timing_op.txt
echo "vth_unit_v = $&vth_unit_v" >> lo_timing_op.txt
echo "vth_mixer_v = $&vth_mixer_v" >> lo_timing_op.txt
echo "fclk_hz = $&fclk" >> lo_timing_op.txt
echo "tbegin_s = $&tbegin" >> lo_timing_op.txt

* A failed meas leaves the positive placeholder in place, which no supply that sources current can give.
let ilo_avg = 1
let idrv_avg = 1
run
meas tran ilo_avg avg i(vlo) from=$&tbegin to=$&tstop
meas tran idrv_avg avg i(vdd) from=$&tbegin to=$&tstop
if ilo_avg < 0 & idrv_avg < 0
  let lo_gen_ma = -ilo_avg*1e3
  let drive_ma = -idrv_avg*1e3
  print lo_gen_ma drive_ma
else
  echo "Error: supply current not measured"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata lo_timing.dat v(w0) v(w1) v(w2) v(w3) v(m0) v(m1) v(m2) v(m3)
+ v(ias) v(iah1) v(iah2) v(iah3) v(iahf) v(iarf) v(iarb)
+ v(qbs) v(qbh1) v(qbh2) v(qbh3) v(qbhf) v(qbrf) v(qbrb)
+ v(ibs) v(ibh1) v(ibh2) v(ibh3) v(ibhf) v(ibrf) v(ibrb)
+ v(qas) v(qah1) v(qah2) v(qah3) v(qahf) v(qarf) v(qarb)
shell python3 $ROOT/tools/cpu_time.py
.endc
.end
