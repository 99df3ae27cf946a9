prbs64 analog core on 64 PRBS7 bits at the dark balance code
* ============================================================================
* prbs64.sp               analog core on 64 PRBS7 bits
* ============================================================================

.include circuits/receiver.spice
.include benches/core_drive.spice

* model_light, written into the run folder by model/bench.py: bit k from
* cycle 6, edges 1 ns after the CLK rising edge, ones alternating 2 uA and
* 0.25 uA, zeros 20 nA
.include light.spice

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

Vsupply  vdd 0 {vdd}

* CLK starts high (reset) and falls at 2 ns; rising edges every 10 ns
Vclk     clk_source 0 pulse({vdd} 0 2n 100p 100p 7.9n 10n)
Rclk     clk_source clk 50

* photodiode, 0.2 pF and 1 nA dark
Cpd      in 0 0.2p
Idark    in 0 1n
Xlight   in 0 model_light

* ----------------------------------------------------------------------------
* Analog core, DAC held at code 36 with the half step
* ----------------------------------------------------------------------------

Xdut     vdd 0 in clk en dec d0 d1 d2 d3 d4 d5 h q analog_core
Xdrive   vdd en dec d0 d1 d2 d3 d4 d5 h q core_drive

.control
set num_threads=1
save v(clk) v(xdut.out) v(xdut.vref) v(vdd)

* Gear integration, because the trapezoidal rule with this 0.1 ns step limit
* put bits up to 0.6 fC (tt) and 1.4 fC (ff_cold) away from a 20 ps run. Gear
* stays within 0.04 fC of that run at tt, at half its CPU time.
option method=gear
tran 0.1n 701n

set wr_vecnames
set wr_singlescale
wrdata samples.dat v(clk) v(xdut.out) v(xdut.vref) v(vdd)
rusage time
.endc

.end
