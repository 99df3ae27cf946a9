comparator decisions, delay, kickback, power and offset
* ============================================================================
* comparator.sp           comparator decisions, timing, kickback and offset
* ============================================================================

.include circuits/comparator.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* CLK rises at 10, 20, ... 60 ns and INP settles 5 ns before each edge
.param vcm = 0.7
.param od1 = -0.3  od2 = 0.3  od3 = -0.3
.param od4 = 1m    od5 = -1m  od6 = 1m
Vclk   clks 0 pulse(0 {vdd} 10n 100p 100p 1.9n 10n)
Rclk   clks clk 50

* OTA stand-in
Vinp   inps 0 pwl(0 {vcm+od1}
+                 15n   {vcm+od1}  15.1n {vcm+od2}
+                 25n   {vcm+od2}  25.1n {vcm+od3}
+                 35n   {vcm+od3}  35.1n {vcm+od4}
+                 45n   {vcm+od4}  45.1n {vcm+od5}
+                 55n   {vcm+od5}  55.1n {vcm+od6})
Rinp   inps inp 1k
Cw_out inp  0   4f $ wire estimate

* VREF stand-in
Vinn   inns 0 {vcm}
Rinn   inns inn 5k
Cvref  inn  0   2p
Cw_vref inn 0   6f $ wire estimate

* pin current probes
Vmp    inp  inp_pin 0
Vmn    inn  inn_pin 0

* ----------------------------------------------------------------------------
* Device and load
* ----------------------------------------------------------------------------

Vdd    vdd  0 {vdd}
Xdut   vdd 0 clk inp_pin inn_pin dec comparator

* capture flop on its own supply, clocked on the CLK falling edge
Vddl   vddl 0 {vdd}
Xclkb  clk 0 0 vddl vddl clkb sky130_fd_sc_hd__inv_1
Xflop  clkb dec 0 0 vddl vddl q sky130_fd_sc_hd__dfxtp_1
Cw_dec dec  0 3f $ wire estimate

.control
set num_threads=1
save v(vdd) v(clk) v(dec) v(q) i(vdd) i(vmp) i(vmn)
tran 5p 62n

* ----------------------------------------------------------------------------
* Decisions
* ----------------------------------------------------------------------------

* DEC is read 1.5 ns after each edge and the flop output 3 ns after it
meas tran vsup find v(vdd) at=5n
let half = vsup/2
meas tran d1 find v(dec) at=11.5n
meas tran d2 find v(dec) at=21.5n
meas tran d3 find v(dec) at=31.5n
meas tran d4 find v(dec) at=41.5n
meas tran d5 find v(dec) at=51.5n
meas tran d6 find v(dec) at=61.5n
meas tran q4 find v(q)   at=43n
meas tran q5 find v(q)   at=53n
let dec_m300mv = d1 gt half
let dec_p300mv = d2 gt half
let dec_p1mv   = d4 gt half
let dec_m1mv   = d5 gt half
let flop_p1mv  = q4 gt half
let flop_m1mv  = q5 gt half
let right = (d1 lt half) + (d2 gt half) + (d3 lt half) + (d4 gt half) + (d5 lt half) + (d6 gt half)
let decisions_right = right + (q4 gt half) + (q5 lt half)

* ----------------------------------------------------------------------------
* Delay at 1 mV
* ----------------------------------------------------------------------------

* Timed only when both 1 mV decisions are right, because under mismatch
* an offset above 1 mV leaves no DEC edge to time.
if (d4 gt half) & (d5 lt half)
  meas tran t_rise trig v(clk) val=$&half rise=4 targ v(dec) val=$&half rise=1 td=40n
  meas tran t_fall trig v(clk) val=$&half rise=5 targ v(dec) val=$&half fall=1 td=50n
  let delay_rise_ns = t_rise*1e9
  let delay_fall_ns = t_fall*1e9
  let delay_1mv_ns  = max(delay_rise_ns, delay_fall_ns)
  print delay_rise_ns delay_fall_ns delay_1mv_ns
end

* ----------------------------------------------------------------------------
* DEC held through the reset
* ----------------------------------------------------------------------------

* after the +-300 mV edges, from 0.7 ns after one edge until 0.1 ns after
* the next
meas tran lo2 min v(dec) from=20.7n to=30.1n
meas tran hi3 max v(dec) from=30.7n to=40.1n
let dec_droop_mv = max(vsup - lo2, hi3)*1e3
let dec_held = (lo2 gt 0.9*vsup) * (hi3 lt 0.1*vsup)

* ----------------------------------------------------------------------------
* Kickback at balance
* ----------------------------------------------------------------------------

* Charge drawn through each pin after the -1 mV edge at 50 ns: during the
* 0.5 ns decision, the largest excursion in the 2 ns reset phase, and what
* still flows between 1.7 ns and 2.5 ns, when the integrator switch opens.
let qp = integ(i(vmp))
let qn = integ(i(vmn))
meas tran qp0  find qp at=50n
meas tran qn0  find qn at=50n
meas tran qpd  find qp at=50.5n
meas tran qnd  find qn at=50.5n
meas tran qp17 find qp at=51.7n
meas tran qn17 find qn at=51.7n
meas tran qp25 find qp at=52.5n
meas tran qn25 find qn at=52.5n
meas tran qpmx max qp from=50n to=52n
meas tran qpmn min qp from=50n to=52n
meas tran qnmx max qn from=50n to=52n
meas tran qnmn min qn from=50n to=52n
let kick_decision_inp_fc = (qpd - qp0)*1e15
let kick_decision_inn_fc = (qnd - qn0)*1e15
let kick_inp_fc = max(abs(qpmx - qp0), abs(qpmn - qp0))*1e15
let kick_inn_fc = max(abs(qnmx - qn0), abs(qnmn - qn0))*1e15
let kick_late_inp_fc = abs(qp25 - qp17)*1e15
let kick_late_inn_fc = abs(qn25 - qn17)*1e15

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

meas tran iavg avg i(vdd) from=20n to=60n
let idd_ua   = -iavg*1e6
let power_uw = -iavg*vsup*1e6

print decisions_right dec_p300mv dec_m300mv dec_p1mv dec_m1mv flop_p1mv flop_m1mv
print dec_held dec_droop_mv
print kick_decision_inp_fc kick_decision_inn_fc kick_inp_fc kick_inn_fc
print kick_late_inp_fc kick_late_inn_fc
print idd_ua power_uw

* ----------------------------------------------------------------------------
* Offset by bisection
* ----------------------------------------------------------------------------

* Each trial clears DEC at 10 ns and tests the overdrive od2 at 20 ns, so
* the flip point is always approached from the same latch state.
set lo = -0.04
set hi = 0.04
repeat 8
  let midv = ($lo + $hi)/2
  set mid = $&midv
  alterparam od2=$mid
  reset
  tran 10p 22n
  meas tran dtest find v(dec) at=21.5n
  meas tran vtest find v(vdd) at=5n
  if dtest gt vtest/2
    set hi = $mid
  else
    set lo = $mid
  end
end
let offset_mv = ($lo + $hi)/2*1e3

* an offset at the edge of the search range is not a measurement
if abs(offset_mv) gt 39
  let offset_mv = offset_outside_search_range
end
print offset_mv
.endc

.end
