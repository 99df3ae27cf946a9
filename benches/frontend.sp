frontend block bench over five clock cycles
* ============================================================================
* frontend.sp             switch timing, charge gain, residual, supply
* ============================================================================

.include circuits/frontend.spice

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

Vsupply  vdd 0 {vdd}

* CLK starts high (reset), falls at 2 ns, rises every 10 ns from 10 ns
Vclk     clk_source 0 pulse({vdd} 0 2n 100p 100p 7.9n 10n)
Rclk     clk_source clk 50

Vref     vref 0 0.7 $ stand-in for the bias block VREF
Iife     0 ife 10u  $ stand-in for the bias block IFE current

* photodiode: 0.2 pF and 1 nA dark; window 10-20 ns dark, 4.0 fC known charge
* (1 uA, 24.0 to 28.5 ns), a 16 fC bit (2 uA, edges 1 ns after the rising
* edge at 30 ns), then the dark window 40-50 ns
Cpd      in 0 0.2p
Idark    in 0 1n
Ilight   in 0 pwl(0 0 24n 0 24.5n 1u 28n 1u 28.5n 0 31n 0 31.5n 2u 39n 2u 39.5n 0)

* ----------------------------------------------------------------------------
* Front end and its loads
* ----------------------------------------------------------------------------

Xdut     vdd 0 clk in out vref ife frontend

Cdac     in  0 15f $ stand-in for the DAC on IN
Ccmp     out 0 15f $ stand-in for the comparator on OUT

* Turn-off level of the switches, measurement only: a copy of the minimum
* switch with its source on VREF, carrying 100 nA times W/L.
Eturnoff vref_copy 0 vref 0 1
Iturnoff vdd turnoff 280n
Xturnoff turnoff turnoff vref_copy 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+        ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1
save v(vdd) v(clk) v(in) v(out) v(xdut.phi) v(xdut.phw) v(turnoff) i(vsupply)
tran 5p 50n

* ----------------------------------------------------------------------------
* Switch timing, from the reset at 20 ns
* ----------------------------------------------------------------------------

meas tran vdd_level     find v(vdd) at=1n
let clk_level = v(clk)/vdd_level
meas tran clk_rise      when clk_level=0.5 rise=2
meas tran clk_fall      when clk_level=0.5 fall=3
meas tran v_turnoff     find v(turnoff) at=19n
let phw_over = v(xdut.phw) - v_turnoff
let phi_over = v(xdut.phi) - v_turnoff
meas tran wide_close    when phw_over=0 rise=2
meas tran wide_open     when phw_over=0 fall=2
meas tran min_close     when phi_over=0 rise=2
meas tran min_open      when phi_over=0 fall=3
meas tran phi_at_upper  when phi_over=0.05 fall=3
meas tran phi_at_lower  when phi_over=-0.05 fall=3
meas tran phw_high      max v(xdut.phw) from=20n to=21.5n
meas tran phi_high      max v(xdut.phi) from=20n to=22n
meas tran phi_low       find v(xdut.phi) at=29.9n
meas tran in_reset      find v(in) at=21.9n

let wide_close_ns       = (wide_close - clk_rise)*1e9
let wide_open_ns        = (wide_open - clk_rise)*1e9
let min_close_ns        = (min_close - clk_rise)*1e9
let min_open_ns         = (min_open - clk_fall)*1e9
let phi_slope_v_per_ns  = 0.1/((phi_at_lower - phi_at_upper)*1e9)
let wide_overdrive_v    = phw_high - v_turnoff
let min_overdrive_v     = phi_high - v_turnoff
let phi_below_turnoff_v = v_turnoff - phi_low

* ----------------------------------------------------------------------------
* Charge gain, residual and OUT levels
* ----------------------------------------------------------------------------

* known charge 4.0 fC plus the dark current, against the dark window before
meas tran out_dark_a    find v(out) at=13.9n
meas tran out_dark_b    find v(out) at=19.9n
meas tran out_known_a   find v(out) at=23.9n
meas tran out_known_b   find v(out) at=29.9n
let charge_gain_v_per_fc = ((out_known_b - out_known_a) - (out_dark_b - out_dark_a))/4.0

* the dark window after the 16 fC bit against the dark window 10-20 ns
meas tran out_bit_end   find v(out) at=39.9n
meas tran out_after_bit find v(out) at=49.9n
meas tran in_dark_end   find v(in) at=19.9n
let residual_fc         = (out_after_bit - out_dark_b)/charge_gain_v_per_fc
let out_end_dark_v      = out_dark_b
let out_end_bit_v       = out_bit_end

* charge on Cf at the end of a dark window, less the dark current since the
* minimum switch opened
let pedestal_periodic_fc = (out_dark_b - in_dark_end)/charge_gain_v_per_fc - 1n*(29.9n - min_open)*1e15

* ----------------------------------------------------------------------------
* Supply over the dark cycle 10-20 ns, IFE excluded
* ----------------------------------------------------------------------------

meas tran isupply       avg i(vsupply) from=10n to=20n
let idd_ua              = -isupply*1e6
let power_uw            = -isupply*vdd_level*1e6

print wide_close_ns wide_open_ns min_close_ns min_open_ns phi_slope_v_per_ns
print v_turnoff wide_overdrive_v min_overdrive_v phi_below_turnoff_v in_reset
print charge_gain_v_per_fc residual_fc out_end_dark_v out_end_bit_v pedestal_periodic_fc
print idd_ua power_uw
rusage time
.endc

.end
