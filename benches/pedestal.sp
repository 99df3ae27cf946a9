pedestal periodic pedestal after a 2 uA one, referred to IN
* ============================================================================
* pedestal.sp             periodic pedestal referred to IN
* ============================================================================

.include circuits/receiver.spice
.include benches/core_drive.spice

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

Vsupply  vdd 0 {vdd}

* CLK high at the operating point, then falling edges at 2, 12 and 22 ns
Vclk     clk_source 0 pulse({vdd} 0 2n 100p 100p 7.9n 10n)
Rclk     clk_source clk 50

* photodiode: 0.2 pF and 1 nA dark; a dark window, a 2 uA one with its edges
* 1 ns after the CLK rising edges, then the dark window that is measured
.param   one = 2u
.csparam one = {one}
Cpd      in 0 0.2p
Idark    in 0 1n
Ione     in 0 pwl(0 0 11n 0 11.5n {one} 21n {one} 21.5n 0)

* ----------------------------------------------------------------------------
* Analog blocks and bench elements
* ----------------------------------------------------------------------------

Xdut     vdd 0 in clk en dec d0 d1 d2 d3 d4 d5 h q analog_core
Xdrive   vdd en dec d0 d1 d2 d3 d4 d5 h q core_drive

.control
set num_threads=1
save v(xdut.out) v(in) v(clk) v(vdd)
tran 2p 30n

* ----------------------------------------------------------------------------
* Charge gain from the one
* ----------------------------------------------------------------------------

* The slopes of OUT late in the one and in the dark window after it differ
* by the 2 uA alone, whatever the net current of dark, DAC and source.
meas tran one_a  find v(xdut.out) at=15n
meas tran one_b  find v(xdut.out) at=19.8n
meas tran dark_a find v(xdut.out) at=25n
meas tran dark_b find v(xdut.out) at=29.8n
let slope_one  = (one_b - one_a)/4.8n
let slope_dark = (dark_b - dark_a)/4.8n
let gain_v_per_fc = (slope_one - slope_dark)/one*1e-15
let net_current_na = slope_dark/gain_v_per_fc*1e-6

* ----------------------------------------------------------------------------
* Charge on Cf at the release
* ----------------------------------------------------------------------------

* Cf's charge is read across it, late in the window, after the comparator's
* hold capacitor has reconnected, and the net current is taken back to the
* CLK falling edge. The switch opens within 0.5 ns of that edge, and a few nA
* over 0.5 ns is below 0.003 fC.
let clk_level = v(clk)/v(vdd)
meas tran released when clk_level=0.5 fall=3
let across = v(xdut.out) - v(in)
meas tran across_b find across at=29.8n
let pedestal_signed_fc = (across_b - slope_dark*(29.8n - released))/gain_v_per_fc
let pedestal_fc = abs(pedestal_signed_fc)
let released_ns = released*1e9

print gain_v_per_fc net_current_na released_ns pedestal_signed_fc pedestal_fc
rusage time
.endc

.end
