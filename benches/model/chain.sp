chain analog core charge at the comparator for the bit-error model
* ============================================================================
* chain.sp                analog core charge at the comparator
* ============================================================================

.include circuits/receiver.spice
.include benches/core_drive.spice

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

Vsupply  vdd 0 {vdd}

* CLK starts high (reset) and falls at 2 ns; rising edges every 10 ns
Vclk     clk_source 0 pulse({vdd} 0 2n 100p 100p 7.9n 10n)
Rclk     clk_source clk 50

* Photodiode, 0.2 pF and 1 nA dark. Windows 0 to 5 are dark, window 6 gets a
* 2 uA '1', windows 7 to 9 are dark and window 10 gets a 0.25 uA '1'. Edges
* are 0.5 ns long, 1 ns after the CLK rising edge, as in prbs64.sp.
Cpd      in 0 0.2p
Idark    in 0 1n
Ilight   in 0 pwl(0 0 61n 0 61.5n 2u 71n 2u 71.5n 0
+                 101n 0 101.5n 250n)

* ----------------------------------------------------------------------------
* Analog core, DAC held at code 36 with the half step
* ----------------------------------------------------------------------------

Xdut     vdd 0 in clk en dec d0 d1 d2 d3 d4 d5 h q analog_core
Xdrive   vdd en dec d0 d1 d2 d3 d4 d5 h q core_drive

.control
set num_threads=1
save v(clk) v(xdut.out) v(xdut.vref) v(vdd)

* same integration as benches/model/prbs64.sp
option method=gear
tran 0.1n 111n

set wr_vecnames
set wr_singlescale
wrdata samples.dat v(clk) v(xdut.out) v(xdut.vref) v(vdd)
rusage time
.endc

.end
