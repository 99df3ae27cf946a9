overload dark bit after a 20 uA bit
* ============================================================================
* overload.sp             dark bit decided after a 20 uA bit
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

* threshold code 8
Vthr_hi  thr_high 0 {vdd}
Rthr0    thr0 0 1k
Rthr1    thr1 0 1k
Rthr2    thr2 0 1k
Rthr3    thr3 thr_high 1k

* photodiode: 0.2 pF, 1 nA dark, one 20 uA bit in the window ending at 370 ns
Cpd      in 0 0.2p
Idark    in 0 1n
Ilight   in 0 pwl(0 0 361n 0 361.5n 20u 371n 20u 371.5n 0)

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
* is not run here.
option klu
save v(dout) v(dclk) v(vdd) v(done) v(xdut.xcore.out) v(in)
tran 0.1n 392n 0 1n

* calibration ends before the bright bit
let done_level = v(done) / v(vdd)
meas tran done_at when done_level=0.5 rise=1
let calibrated = done_at lt 350.5e-9
if calibrated = 0
  echo "calibration not done by the bright bit"
  let failed = missing_vector
end

* the bright bit at 380 ns, the dark bit after it at 390 ns
let dout_level = v(dout) / v(vdd)
meas tran level_bright find dout_level at=380.5n
meas tran level_dark   find dout_level at=390.5n
let bright_bit_right = level_bright gt 0.5
let dark_bit_right   = level_dark lt 0.5
meas tran in_lowest min v(in) from=360n to=372n
print bright_bit_right dark_bit_right in_lowest
rusage time
.endc

.end
