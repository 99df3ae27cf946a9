comparator decisions, delay, track timing, kickback, VB load and offset
* ============================================================================
* comparator.sp           comparator decisions, timing, kickback and offset
* ============================================================================

.include circuits/comparator.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* CLK rises at 0, 10, ... 60 ns, and the edge at 0 only sets up the level
* shifts of the switch drivers. Like the integrator output, INP sits at
* vcm from 0.8 ns after each edge, ramps from 2.5 ns to the next value at
* 8 ns and holds it past the next edge, within the integrator's swing of
* -0.2 V to +0.4 V. The -1 mV edge at 30 ns follows a +0.32 V sample and the
* +1 mV edge at 60 ns a -0.2 V one, so a held sample that the OUT-side switch
* has not tracked away shows as a wrong decision.
.param vcm = 0.8
.param od1 = -0.2  od2 = 0.32  od3 = -1m
.param od4 = 1m    od5 = -0.2  od6 = 1m
Vclk   clks 0 pulse(0 {vdd} 0 100p 100p 1.9n 10n)
Rclk   clks clk 50

* OTA stand-in
Vinp   inps 0 pwl(0 {vcm}  2.5n {vcm}  8n {vcm+od1}
+                 10.5n {vcm+od1}  10.8n {vcm}  12.5n {vcm}  18n {vcm+od2}
+                 20.5n {vcm+od2}  20.8n {vcm}  22.5n {vcm}  28n {vcm+od3}
+                 30.5n {vcm+od3}  30.8n {vcm}  32.5n {vcm}  38n {vcm+od4}
+                 40.5n {vcm+od4}  40.8n {vcm}  42.5n {vcm}  48n {vcm+od5}
+                 50.5n {vcm+od5}  50.8n {vcm}  52.5n {vcm}  58n {vcm+od6})
Rinp   inps inp 1k
Cw_out inp  0   4f $ wire estimate

* VREF stand-in
Vinn   inns 0 {vcm}
Rinn   inns inn 5k
Cvref  inn  0   2p
Cw_vref inn 0   6f $ wire estimate

* VB stand-in, 0.5 V above the supply
Vvb    vbs  0   {vdd+0.5}
Rvb    vbs  vb  1k
Cvb    vb   0   1p

* VCAS stand-in
Vcas   cass 0   0.85
Rcas   cass vcas 10k
Cw_cas vcas 0   5f $ wire estimate

* pin current probes
Vmp    inp  inp_pin 0
Vmn    inn  inn_pin 0
Vmb    vb   vb_pin  0

* ----------------------------------------------------------------------------
* Device and load
* ----------------------------------------------------------------------------

Vdd    vdd  0 {vdd}
Xdut   vdd 0 clk inp_pin inn_pin dec vb_pin vcas comparator

* capture flop on its own supply, clocked on the CLK falling edge
Vddl   vddl 0 {vdd}
Xclkb  clk 0 0 vddl vddl clkb sky130_fd_sc_hd__inv_1
Xflop  clkb dec 0 0 vddl vddl q sky130_fd_sc_hd__dfxtp_1
Cw_dec dec  0 3f $ wire estimate

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Offset by bisection
* ----------------------------------------------------------------------------

* Each trial clears DEC at 10 ns and tests the overdrive od2 at 20 ns, so
* the flip point is always approached from the same latch state.
set lo = -0.04
set hi = 0.04
repeat 10
  let midv = ($lo + $hi)/2
  set mid = $&midv
  alterparam od2=$mid
  reset
  tran 10p 22n
  unlet dtest vtest
  meas tran dtest find v(dec) at=21.5n
  meas tran vtest find v(vdd) at=5n
  if dtest gt vtest/2
    set hi = $mid
  else
    set lo = $mid
  end
end
let offset = ($lo + $hi)/2

* an offset at the edge of the search range is not a measurement
if abs(offset) gt 39m
  let offset = offset_outside_search_range
end
set offset_value = "$&offset"

* The 1 mV decisions below are taken either side of the trip point, so
* that a systematic offset does not hide the latch delay.
let trip_low  = offset - 1m
let trip_high = offset + 1m
alterparam od2=0.32
alterparam od3=$&trip_low
alterparam od4=$&trip_high
alterparam od6=$&trip_high
reset
save v(vdd) v(clk) v(dec) v(q) v(inp) v(inn) v(vb_pin) v(vcas) i(vdd) i(vmp) i(vmn) i(vmb)
save v(xdut.hp) v(xdut.hn) v(xdut.gp) v(xdut.gn) v(xdut.p)
save v(xdut.xgp.yp) v(xdut.xgp.yn) v(xdut.xgp.ab) v(xdut.xgp.g) v(xdut.xgp.gb)
save v(xdut.xgn.yp) v(xdut.xgn.yn) v(xdut.xgn.ab) v(xdut.xgn.g) v(xdut.xgn.gb)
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
meas tran q3 find v(q)   at=33n
meas tran q4 find v(q)   at=43n
let dec_m200mv = d1 gt half
let dec_p320mv = d2 gt half
let dec_m1mv   = d3 gt half
let dec_p1mv   = d4 gt half
let dec_p1mv_after_m200mv = d6 gt half
let flop_m1mv  = q3 gt half
let flop_p1mv  = q4 gt half
let right = (d1 lt half) + (d2 gt half) + (d3 lt half) + (d4 gt half) + (d5 lt half) + (d6 gt half)
let decisions_right = right + (q3 lt half) + (q4 gt half)

* ----------------------------------------------------------------------------
* Delay at 1 mV
* ----------------------------------------------------------------------------

* A wrong 1 mV decision leaves no DEC edge to time, and the deck then
* stops on an undefined vector rather than time a later edge.
if (d3 lt half) & (d4 gt half)
  meas tran t_fall trig v(clk) val=$&half rise=4 targ v(dec) val=$&half fall=1 td=30n
  meas tran t_rise trig v(clk) val=$&half rise=5 targ v(dec) val=$&half rise=1 td=40n
  let delay_rise_ns = t_rise*1e9
  let delay_fall_ns = t_fall*1e9
  let delay_1mv_ns  = max(delay_rise_ns, delay_fall_ns)
  print delay_rise_ns delay_fall_ns delay_1mv_ns
else
  let delay_1mv_ns = no_edge_after_a_wrong_decision
end

* ----------------------------------------------------------------------------
* DEC held through the reset
* ----------------------------------------------------------------------------

* after the +0.32 V and -0.2 V edges, from 0.7 ns after one edge until
* 0.1 ns after the next
meas tran lo2 min v(dec) from=20.7n to=30.1n
meas tran hi5 max v(dec) from=50.7n to=60.1n
let dec_droop_mv = max(vsup - lo2, hi5)*1e3
let dec_held = (lo2 gt 0.9*vsup) * (hi5 lt 0.1*vsup)

* ----------------------------------------------------------------------------
* Track switch timing
* ----------------------------------------------------------------------------

* A switch counts as closed once its gate is 0.5 V above the held node,
* below the lvt threshold with body effect, so the close time is early.
let gate_out  = v(xdut.gp) - v(xdut.hp)
let gate_vref = v(xdut.gn) - v(xdut.hn)
meas tran out_close   trig v(clk) val=$&half fall=6 targ gate_out  val=0.5 rise=1 td=52n
meas tran vref_close  trig v(clk) val=$&half rise=6 targ gate_vref val=0.5 rise=1 td=50n
meas tran out_open    trig v(clk) val=$&half rise=6 targ gate_out  val=0.5 fall=1 td=49n
meas tran vref_open   trig v(clk) val=$&half rise=6 targ gate_vref val=0.5 fall=1 td=49n
meas tran eval_start  trig v(clk) val=$&half rise=6 targ v(xdut.p) val=$&half rise=1 td=50n
meas tran eval_end    trig v(clk) val=$&half rise=6 targ v(xdut.p) val=$&half fall=1 td=50n
let out_close_ns  = out_close*1e9
let vref_close_ns = vref_close*1e9
let hold_open_ns  = max(out_open, vref_open)*1e9
let eval_start_ns = eval_start*1e9
let eval_end_ns   = eval_end*1e9

* held OUT side against OUT just before the edges that follow a large sample
let held_error = v(xdut.hp) - v(inp)
meas tran trk3 find held_error at=29.9n
meas tran trk6 find held_error at=59.9n
let track_error_mv = max(abs(trk3), abs(trk6))*1e3

* ----------------------------------------------------------------------------
* Kickback
* ----------------------------------------------------------------------------

* Charge drawn through each pin after the edge at 30 ns, 1 mV below the
* trip point: during the 0.5 ns decision, the largest excursion in the 2 ns
* reset phase, and what still flows between 1.7 ns and 2.5 ns, when the
* integrator switch opens.
let qp = integ(i(vmp))
let qn = integ(i(vmn))
meas tran qp0  find qp at=30n
meas tran qn0  find qn at=30n
meas tran qpd  find qp at=30.5n
meas tran qnd  find qn at=30.5n
meas tran qp17 find qp at=31.7n
meas tran qn17 find qn at=31.7n
meas tran qp25 find qp at=32.5n
meas tran qn25 find qn at=32.5n
meas tran qpmx max qp from=30n to=32n
meas tran qpmn min qp from=30n to=32n
meas tran qnmx max qn from=30n to=32n
meas tran qnmn min qn from=30n to=32n
let kick_decision_inp_fc = (qpd - qp0)*1e15
let kick_decision_inn_fc = (qnd - qn0)*1e15
let kick_inp_fc = max(abs(qpmx - qp0), abs(qpmn - qp0))*1e15
let kick_inn_fc = max(abs(qnmx - qn0), abs(qnmn - qn0))*1e15
let kick_late_inp_fc = abs(qp25 - qp17)*1e15
let kick_late_inn_fc = abs(qn25 - qn17)*1e15

* Net charge into INN over the windows after the +0.32 V and -0.2 V edges,
* from 2.5 ns after the edge until just before the next, and the largest
* excursion on the way. Only the net charge moves VREF at the sample.
meas tran qw2  find qn at=22.5n
meas tran qw2e find qn at=29.9n
meas tran qw2x max  qn from=22.5n to=29.9n
meas tran qw2n min  qn from=22.5n to=29.9n
meas tran qw5  find qn at=52.5n
meas tran qw5e find qn at=59.9n
meas tran qw5x max  qn from=52.5n to=59.9n
meas tran qw5n min  qn from=52.5n to=59.9n
let kick_window_inn_fc = max(abs(qw2e - qw2), abs(qw5e - qw5))*1e15
let kick_window_peak_inn_fc = max(max(abs(qw2x - qw2), abs(qw2n - qw2)), max(abs(qw5x - qw5), abs(qw5n - qw5)))*1e15

* ----------------------------------------------------------------------------
* Supply and VB
* ----------------------------------------------------------------------------

meas tran iavg  avg i(vdd) from=20n to=60n
meas tran ibavg avg i(vmb) from=20n to=60n
meas tran vbmin min v(vb_pin) from=20n to=60n
meas tran vbavg avg v(vb_pin) from=20n to=60n
let idd_ua       = -iavg*1e6
let power_vdd_uw = -iavg*vsup*1e6
let vb_charge_fc = ibavg*10n*1e15
let power_vb_uw  = ibavg*vbavg*1e6
let power_uw     = power_vdd_uw + power_vb_uw
let vb_droop_mv  = (vbavg - vbmin)*1e3

* ----------------------------------------------------------------------------
* Overstress on the VB devices
* ----------------------------------------------------------------------------

* Oxide is gate to source and drain, and gate to body only while no
* channel forms (gate less than 0.5 V past both source and drain). The
* first edge is left out, because the level shifts start from the
* operating point with both sides at VB.
define oxn(d, g, s, b) max(max(abs(g - s), abs(g - d)), abs(g - b)*((g - s) lt 0.5)*((g - d) lt 0.5))
define oxp(d, g, s, b) max(max(abs(g - s), abs(g - d)), abs(g - b)*((s - g) lt 0.5)*((d - g) lt 0.5))
let vbn = v(vb_pin)
let zero = 0*v(vdd)
let ox = oxn(v(inp), v(xdut.gp), v(xdut.hp), zero)
let ox = max(ox, oxn(v(inn), v(xdut.gn), v(xdut.hn), zero))
let ds = max(abs(v(inp) - v(xdut.hp)), abs(v(inn) - v(xdut.hn)))
let ox = max(ox, oxp(v(xdut.xgp.yp), v(xdut.xgp.gb), vbn, vbn))
let ox = max(ox, oxp(v(xdut.gp), v(vcas), v(xdut.xgp.yp), vbn))
let ox = max(ox, oxn(v(xdut.gp), v(vdd), v(xdut.xgp.yn), zero))
let ox = max(ox, oxn(v(xdut.xgp.yn), v(xdut.xgp.ab), zero, zero))
let ox = max(ox, oxp(v(xdut.xgp.g), v(xdut.xgp.gb), vbn, vbn))
let ox = max(ox, oxp(v(xdut.xgp.gb), v(xdut.xgp.g), vbn, vbn))
let ds = max(ds, abs(vbn - v(xdut.xgp.yp)))
let ds = max(ds, abs(v(xdut.xgp.yp) - v(xdut.gp)))
let ds = max(ds, abs(v(xdut.gp) - v(xdut.xgp.yn)))
let ds = max(ds, abs(v(xdut.xgp.yn)))
let ds = max(ds, abs(vbn - v(xdut.xgp.g)))
let ds = max(ds, abs(vbn - v(xdut.xgp.gb)))
let ox = max(ox, oxp(v(xdut.xgn.yp), v(xdut.xgn.gb), vbn, vbn))
let ox = max(ox, oxp(v(xdut.gn), v(vcas), v(xdut.xgn.yp), vbn))
let ox = max(ox, oxn(v(xdut.gn), v(vdd), v(xdut.xgn.yn), zero))
let ox = max(ox, oxn(v(xdut.xgn.yn), v(xdut.xgn.ab), zero, zero))
let ox = max(ox, oxp(v(xdut.xgn.g), v(xdut.xgn.gb), vbn, vbn))
let ox = max(ox, oxp(v(xdut.xgn.gb), v(xdut.xgn.g), vbn, vbn))
let ds = max(ds, abs(vbn - v(xdut.xgn.yp)))
let ds = max(ds, abs(v(xdut.xgn.yp) - v(xdut.gn)))
let ds = max(ds, abs(v(xdut.gn) - v(xdut.xgn.yn)))
let ds = max(ds, abs(v(xdut.xgn.yn)))
let ds = max(ds, abs(vbn - v(xdut.xgn.g)))
let ds = max(ds, abs(vbn - v(xdut.xgn.gb)))
meas tran vb_oxide_max_v max ox from=12n to=62n
meas tran vb_vds_max_v   max ds from=12n to=62n

print decisions_right dec_m200mv dec_p320mv dec_m1mv dec_p1mv flop_m1mv flop_p1mv
print dec_p1mv_after_m200mv
print dec_held dec_droop_mv
print out_close_ns vref_close_ns hold_open_ns eval_start_ns eval_end_ns track_error_mv
print kick_decision_inp_fc kick_decision_inn_fc kick_inp_fc kick_inn_fc
print kick_late_inp_fc kick_late_inn_fc kick_window_inn_fc kick_window_peak_inn_fc
print idd_ua power_vdd_uw power_vb_uw power_uw vb_charge_fc vb_droop_mv
print vb_oxide_max_v vb_vds_max_v
let offset_mv = $offset_value*1e3
print offset_mv

.endc

.end
