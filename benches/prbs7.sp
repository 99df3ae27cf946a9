prbs7 whole receiver on one PRBS7 period after calibration
* ============================================================================
* prbs7.sp                whole receiver on one PRBS7 period
* ============================================================================

.include circuits/receiver.spice
.include tests/cases/prbs7_stimulus.spice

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

* photodiode: 0.2 pF, 1 nA dark, PRBS7 light from cycle 40
Cpd      in 0 0.2p
Idark    in 0 1n
Xlight   in 0 prbs7_light

* ----------------------------------------------------------------------------
* Receiver and its loads
* ----------------------------------------------------------------------------

Xdut     vdd 0 in clk en cal thr0 thr1 thr2 thr3 dout dclk
+        code0 code1 code2 code3 code4 code5 done receiver

* DOUT captured by a kit flip-flop on DCLK
Xcapture dclk dout vdd 0 0 vdd vdd dout_captured sky130_fd_sc_hd__dfrtp_1
Cw_dout  dout 0 5f
Cw_dclk  dclk 0 5f

.control
set num_threads=1

* KLU takes a third off the logic's matrix time; .noise, which it breaks,
* is not run here.
option klu
save v(dout) v(dclk) v(vdd) v(done) i(vsupply) v(xdut.xcore.out) v(xdut.xcore.vref)
tran 0.1n 1700n 0 1n

* calibration ends before the pattern starts
let done_level = v(done) / v(vdd)
meas tran done_at when done_level=0.5 rise=1
let calibrated = done_at lt 400e-9
if calibrated = 0
  echo "calibration not done by the first bit"
  let failed = missing_vector
end

* OUT against VREF as each of four bits is sampled: a 0.25 uA one after a
* 2 uA one (bit 1) and after a zero (bit 13), a zero after a 2 uA one (bit 7)
* and after a zero (bit 9). Bit k is sampled at 410 + 10 k ns.
let signal_mv = (v(xdut.xcore.out) - v(xdut.xcore.vref))*1e3
meas tran weak_after_strong_mv find signal_mv at=420n
meas tran weak_after_zero_mv   find signal_mv at=540n
meas tran zero_after_strong_mv find signal_mv at=480n
meas tran zero_after_zero_mv   find signal_mv at=500n

* supply power over the pattern
let supply_power = -v(vdd) * i(vsupply)
meas tran power_avg avg supply_power from=400n to=1670n
let power_mw = power_avg * 1e3
let done_ns = done_at * 1e9
print power_mw done_ns

set wr_singlescale
wrdata prbs7.dat v(dout) v(dclk) v(vdd)
rusage time
.endc

.end
