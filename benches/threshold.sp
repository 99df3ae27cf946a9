threshold decision threshold after calibration, codes 8 and 15
* ============================================================================
* threshold.sp            threshold after calibration, logic as transistors
* ============================================================================

.include circuits/receiver.spice

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

Vsupply  vdd 0 {vdd}

* clock starts high, the reset phase; rising edges at 10 ns steps
Vclk     clk_source 0 pulse({vdd} 0 2n 100p 100p 7.9n 10n)
Rclk     clk_source clk 50

* enable high; CAL low for three cycles, then high
Ven      en_source 0 {vdd}
Ren      en_source en 1k
Vcal     cal_source 0 pwl(0 0 33n 0 33.1n {vdd})
Rcal     cal_source cal 1k

* threshold code 8, then 15 from 395 ns
Vthr_hi  thr_high 0 {vdd}
Vthr_lo  thr_low  0 pwl(0 0 395n 0 395.1n {vdd})
Rthr0    thr0 thr_low 1k
Rthr1    thr1 thr_low 1k
Rthr2    thr2 thr_low 1k
Rthr3    thr3 thr_high 1k

* photodiode: 0.2 pF, 1 nA dark
Cpd      in 0 0.2p
Idark    in 0 1n

* light in three windows for each code: at the threshold, a step above, a
* step below; 18.75 nA over 8 ns is 0.15 fC
.param   step = 18.75n  target_8 = 120n  target_15 = 225n
.csparam step = {step}  target_8 = {target_8}  target_15 = {target_15}
Ilight   in 0 pwl(0 0
+        361n 0                       361.5n {target_8}
+        371n {target_8}              371.5n {target_8 + step}
+        381n {target_8 + step}       381.5n {target_8 - step}
+        391n {target_8 - step}       391.5n 0
+        411n 0                       411.5n {target_15}
+        421n {target_15}             421.5n {target_15 + step}
+        431n {target_15 + step}      431.5n {target_15 - step}
+        441n {target_15 - step}      441.5n 0)

* ----------------------------------------------------------------------------
* Receiver and its loads
* ----------------------------------------------------------------------------

Xdut     vdd 0 in clk en cal thr0 thr1 thr2 thr3 dout dclk
+        code0 code1 code2 code3 code4 code5 done receiver

Xcapture dclk dout vdd 0 0 vdd vdd dout_captured sky130_fd_sc_hd__dfrtp_1
Cw_dout  dout 0 5f
Cw_dclk  dclk 0 5f

.control
set num_threads=1

* KLU takes a third off the logic's matrix time; .noise, which it breaks,
* is not run here. A tenth of a fC on Cf is 2 mV at OUT, and at the default
* truncation tolerance the windows here read up to 3 mV off a 5 ps run, so
* trtol is 1.
option klu trtol=1
save v(dout) v(dclk) v(vdd) v(done) v(xdut.xcore.xcmp.hp) v(xdut.xcore.xcmp.hn)
+    v(xdut.xcore.xcmp.p)
tran 0.1n 452n 0 0.5n

* calibration ends before the first window
let done_level = v(done) / v(vdd)
meas tran done_at when done_level=0.5 rise=1
let calibrated = done_at lt 350.5e-9
if calibrated = 0
  echo "calibration not done by the first window"
  let failed = missing_vector
end

* The held inputs as the StrongARM starts, 50 ps after its tail gate
* rises. They carry the track switches' unequal charge, which the
* calibration takes in and OUT against VREF does not show.
let held = v(xdut.xcore.xcmp.hp) - v(xdut.xcore.xcmp.hn)
let tail_level = v(xdut.xcore.xcmp.p) / v(vdd)
meas tran start_8     when tail_level=0.5 rise=1 td=370n
meas tran start_a8    when tail_level=0.5 rise=1 td=380n
meas tran start_b8    when tail_level=0.5 rise=1 td=390n
meas tran start_15    when tail_level=0.5 rise=1 td=420n
meas tran start_a15   when tail_level=0.5 rise=1 td=430n
meas tran start_b15   when tail_level=0.5 rise=1 td=440n
let read_8   = start_8 + 50p
let read_a8  = start_a8 + 50p
let read_b8  = start_b8 + 50p
let read_15  = start_15 + 50p
let read_a15 = start_a15 + 50p
let read_b15 = start_b15 + 50p
meas tran at_8     find held at=$&read_8
meas tran above_8  find held at=$&read_a8
meas tran below_8  find held at=$&read_b8
meas tran at_15    find held at=$&read_15
meas tran above_15 find held at=$&read_a15
meas tran below_15 find held at=$&read_b15

* decisions, as DOUT presents them one cycle later
let dout_level = v(dout) / v(vdd)
meas tran level_above_8  find dout_level at=390.5n
meas tran level_below_8  find dout_level at=400.5n
meas tran level_above_15 find dout_level at=440.5n
meas tran level_below_15 find dout_level at=450.5n
let decision_above_8  = level_above_8 gt 0.5
let decision_below_8  = level_below_8 gt 0.5
let decision_above_15 = level_above_15 gt 0.5
let decision_below_15 = level_below_15 gt 0.5

echo "step = $&step"
echo "target_8 = $&target_8"
echo "target_15 = $&target_15"
echo "at_8 = $&at_8"
echo "above_8 = $&above_8"
echo "below_8 = $&below_8"
echo "at_15 = $&at_15"
echo "above_15 = $&above_15"
echo "below_15 = $&below_15"
echo "decision_above_8 = $&decision_above_8"
echo "decision_below_8 = $&decision_below_8"
echo "decision_above_15 = $&decision_above_15"
echo "decision_below_15 = $&decision_below_15"
rusage time
.endc

.end
