frontend block bench in periodic operation
* ============================================================================
* frontend.sp             reset schedule, pedestal, residue and VB rail
* ============================================================================

.include circuits/frontend.spice
.include circuits/bias.spice

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

* The front end has a supply of its own, so its power is read apart from the
* bias block and the comparator stand-ins on vdd_aux.
Vsupply  vdd     0 {vdd}
Vaux     vdd_aux 0 {vdd}

* CLK starts high (reset) and falls at 2 ns; rising edges every 10 ns
Vclk     clk_source 0 pulse({vdd} 0 2n 100p 100p 7.9n 10n)
Rclk     clk_source clk 50

* Photodiode, 0.2 pF and 1 nA dark. Windows 0 to 5 are dark. Window 6 gets
* 4.0 fC (1 uA, 64.0 to 68.5 ns), window 7 a 2 uA '1' and window 9 a 20 uA
* bit, each with 0.5 ns edges 1 ns after the CLK rising edge; windows 8 and
* 10 are dark.
Cpd      in 0 0.2p
Idark    in 0 1n
Ilight   in 0 pwl(0 0 64n 0 64.5n 1u 68n 1u 68.5n 0 71n 0 71.5n 2u 81n 2u 81.5n 0
+                 91n 0 91.5n 20u 101n 20u 101.5n 0)

* ----------------------------------------------------------------------------
* Front end and its neighbours
* ----------------------------------------------------------------------------

Xdut     vdd 0 clk in out vref ife vb vcas frontend

* bias block, with a diode in place of the DAC input
Ren      vdd_aux en 1k
Xbias    vdd_aux 0 en vref ife idac bias
Xidac    idac idac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC on IN: eight minimum sink drains, the source's drains and the wire
Cdac     in 0 15f

* Comparator stand-in: its two track switches on VB gate drivers, each with
* a 57 fF hold capacitor. The VREF side tracks from 1 ns after the CLK rising
* edge, the OUT side from 1 ns after the falling edge.
Vtrk_ref trk_ref_source 0 pulse(0 {vdd} 1n 100p 100p 8.9n 10n)
Vtrk_out trk_out_source 0 pulse(0 {vdd} 3n 100p 100p 6.9n 10n)
Rtrk_ref trk_ref_source trk_ref 50
Rtrk_out trk_out_source trk_out 50
Xgate_ref vdd_aux 0 vb vcas trk_ref gate_ref vb_gate
Xgate_out vdd_aux 0 vb vcas trk_out gate_out vb_gate
Xsw_ref  vref gate_ref hold_ref 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xsw_out  out  gate_out hold_out 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Chold_ref hold_ref 0 57f
Chold_out hold_out 0 57f
Cgate_ref gate_ref 0 5f
Cgate_out gate_out 0 5f

* Turn-off level of the switches, measurement only: a copy of the minimum
* switch with its source on VREF, carrying 100 nA times W/L.
Eturnoff vref_copy 0 vref 0 1
Iturnoff vdd_aux turnoff 280n
Xturnoff turnoff turnoff vref_copy 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+        ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1
save v(vdd) v(clk) v(in) v(out) v(vref) v(vb) v(vcas) v(turnoff) i(vsupply)
save v(xdut.phi) v(xdut.phw) v(xdut.phd) v(gate_ref) v(gate_out) v(hold_ref) v(hold_out)
save v(trk_ref) v(trk_out)
save v(xdut.xdrv.prefb) v(xdut.xdrv.prefb_c) v(xdut.xdrv.high) v(xdut.xdrv.low) v(xdut.xdrv.vr)
save v(xdut.xdrv.high_gate) v(xdut.xdrv.low_gate) v(xdut.xdrv.pull_g) v(xdut.xdrv.pull_gb)
save v(xdut.xdrv.drop_en) v(xdut.xdrv.drop) v(xdut.xdrv.drop_c) v(xdut.xdrv.ramp) v(xdut.xdrv.ramp_c)
save v(xdut.xdrv.wide)
save v(xdut.xdrv.xgw.g) v(xdut.xdrv.xgw.gb) v(xdut.xdrv.xgw.ab) v(xdut.xdrv.xgw.yp) v(xdut.xdrv.xgw.yn)
save v(xdut.xdrv.dummy_yp) v(xdut.xdrv.dummy_g) v(xdut.xdrv.dummy_gb) v(xdut.xdrv.dummy_n) v(xdut.xdrv.dummy_b) v(xdut.xdrv.dummy_up)
save v(xdut.xdrv.stall_g) v(xdut.xdrv.stall_gb) v(xdut.xdrv.stall_b) v(xdut.xdrv.stall) v(xdut.xdrv.pullup)
save v(xgate_ref.g) v(xgate_ref.gb) v(xgate_ref.ab) v(xgate_ref.yp) v(xgate_ref.yn)
save v(xgate_out.g) v(xgate_out.gb) v(xgate_out.ab) v(xgate_out.yp) v(xgate_out.yn)
save v(xdut.xpmp.pa) v(xdut.xpmp.pb) v(xdut.xpmp.vg)
tran 5p 110n

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------

meas tran vdd_level   find v(vdd) at=1n
meas tran v_turnoff   find v(turnoff) at=79n
meas tran vref_level  find v(vref) at=79n
meas tran vcas_level  find v(vcas) at=79n
meas tran vb_level    avg v(vb) from=80n to=90n
meas tran vb_high     max v(vb) from=80n to=90n
meas tran vb_low      min v(vb) from=80n to=90n
meas tran vb_peak     max v(vb) from=0 to=110n
let vb_above_vdd_v    = vb_level - vdd_level
let vb_ripple_mv      = (vb_high - vb_low)*1e3
let vb_headroom_v     = vref_level + 1.78 - vb_peak

* ----------------------------------------------------------------------------
* Reset schedule of cycle 8, from its CLK rising edge at 80 ns
* ----------------------------------------------------------------------------

let clk_level = v(clk)/vdd_level
let phi_over  = v(xdut.phi) - v(turnoff)
let phw_over  = v(xdut.phw) - v(turnoff)
let phi_below_vb = v(xdut.phi) - v(vb) + 0.1
let phi_slope = deriv(v(xdut.phi))
meas tran clk_rise    when clk_level=0.5 rise=1 td=79n
meas tran clk_fall    when clk_level=0.5 fall=1 td=79n
meas tran next_rise   when clk_level=0.5 rise=1 td=89n
meas tran wide_close  when phw_over=0 rise=1 td=79n
meas tran wide_open   when phw_over=0 fall=1 td=79n
meas tran min_close   when phi_over=0 rise=1 td=79n
meas tran phi_full    when phi_below_vb=0 rise=1 td=79n
meas tran drop_start  when phi_below_vb=0 fall=1 td=79n
meas tran knee        when phi_slope=-1e9 rise=1 td=drop_start
meas tran phi_knee    find v(xdut.phi) at=knee
meas tran min_off     when phi_over=0 fall=1 td=79n
meas tran phi_upper   when phi_over=0.05 fall=1 td=79n
meas tran phi_lower   when phi_over=-0.05 fall=1 td=79n
meas tran phw_high    max v(xdut.phw) from=80n to=81.5n
meas tran phi_high    max v(xdut.phi) from=80n to=81.5n
meas tran phi_stop    find v(xdut.phi) at=89.9n

let wide_close_ns      = (wide_close - clk_rise)*1e9
let wide_open_ns       = (wide_open - clk_rise)*1e9
let min_close_ns       = (min_close - clk_rise)*1e9
let phi_full_ns        = (phi_full - clk_rise)*1e9
let drop_ns            = (drop_start - clk_rise)*1e9
let knee_ns            = (knee - clk_rise)*1e9
let min_off_ns         = (min_off - clk_rise)*1e9
let min_off_after_fall_ns = (min_off - clk_fall)*1e9
let window_ns          = (next_rise - min_off)*1e9
let ramp_v_per_ns      = 0.1/((phi_lower - phi_upper)*1e9)
let wide_drive_v       = phw_high - v_turnoff
let min_drive_v        = phi_high - v_turnoff
let knee_above_turnoff_v = phi_knee - v_turnoff

let stop_below_turnoff_v = v_turnoff - phi_stop

* the knee must lie between the drop and the switch opening
if knee > min_off
  echo "error: no knee between the drop and the switch opening"
  let failed = missing_vector
end

* ----------------------------------------------------------------------------
* Charge on Cf at the end of each window, referred to IN
* ----------------------------------------------------------------------------

let cf_volts = v(out) - v(in)
meas tran dark_a    find cf_volts at=53.9n
meas tran dark_b    find cf_volts at=59.9n
meas tran known_a   find cf_volts at=63.9n
meas tran known_b   find cf_volts at=69.9n
meas tran after_one find cf_volts at=89.9n
meas tran after_big find cf_volts at=109.9n
let gain_v_per_fc  = ((known_b - known_a) - (dark_b - dark_a))/4.0

* The 1 nA dark current since the switch opened is taken out of the pedestal.
let pedestal_signed_fc = after_one/gain_v_per_fc - 1n*(89.9n - min_off)*1e15
let pedestal_fc        = abs(pedestal_signed_fc)
let pedestal_dark_fc   = dark_b/gain_v_per_fc - 1n*(59.9n - min_off + 30n)*1e15

* residues against the dark window 5, which follows a dark window
let residue_16_fc      = (after_one - dark_b)/gain_v_per_fc
let residue_160_fc     = (after_big - dark_b)/gain_v_per_fc

* ----------------------------------------------------------------------------
* Supply: clocked cycle against the operating point before the first edge
* ----------------------------------------------------------------------------

meas tran idle_current  avg i(vsupply) from=0.5n to=1.5n
meas tran cycle_current avg i(vsupply) from=80n to=90n
let frontend_uw      = -cycle_current*vdd_level*1e6
let clocked_extra_uw = -(cycle_current - idle_current)*vdd_level*1e6

* ----------------------------------------------------------------------------
* Oxide and drain-source voltage of every device on VB
* ----------------------------------------------------------------------------

* Gate oxide is taken to the channel when one forms (gate beyond the nearer
* end by 0.35 V), else to source, drain and body as well.
define oxide_on(g, s, d)          abs(g - (s + d)/2) + abs(s - d)/2
define oxide_body(g, s, d, b)     ((abs(g - b) - oxide_on(g, s, d)) gt 0)*(abs(g - b) - oxide_on(g, s, d))
define oxide_n(g, s, d, b)        oxide_on(g, s, d) + ((g - (s + d - abs(s - d))/2) le 0.35)*oxide_body(g, s, d, b)
define oxide_p(g, s, d, b)        oxide_on(g, s, d) + (((s + d + abs(s - d))/2 - g) le 0.35)*oxide_body(g, s, d, b)
define drain_source(s, d)         abs(d - s)
define larger(a, b)               a + (b gt a)*(b - a)

* The largest of every device at each time point, so the run after the
* pump has settled (from 30 ns) can be shown apart from the start-up.
let oxide_max = 0*time
let ds_max = 0*time

* switches
let oxide_max = larger(oxide_max, oxide_n(v(xdut.phi), v(in), v(out), 0))
let oxide_max = larger(oxide_max, oxide_n(v(xdut.phw), v(in), v(out), 0))
let oxide_max = larger(oxide_max, oxide_n(v(xdut.phd), v(in), v(in), 0))
let oxide_max = larger(oxide_max, oxide_n(v(gate_ref), v(vref), v(hold_ref), 0))
let oxide_max = larger(oxide_max, oxide_n(v(gate_out), v(out), v(hold_out), 0))
let ds_max = larger(ds_max, drain_source(v(in), v(out)))
let ds_max = larger(ds_max, drain_source(v(vref), v(hold_ref)))
let ds_max = larger(ds_max, drain_source(v(out), v(hold_out)))

* replica mirror and levels on VB
let oxide_max = larger(oxide_max, oxide_n(v(vdd), v(xdut.xdrv.prefb_c), v(xdut.xdrv.prefb), 0))
let oxide_max = larger(oxide_max, oxide_p(v(xdut.xdrv.prefb), v(vb), v(xdut.xdrv.prefb), v(vb)))
let oxide_max = larger(oxide_max, oxide_p(v(xdut.xdrv.prefb), v(vb), v(xdut.xdrv.high), v(vb)))
let oxide_max = larger(oxide_max, oxide_p(v(xdut.xdrv.prefb), v(vb), v(xdut.xdrv.low), v(vb)))
let oxide_max = larger(oxide_max, oxide_p(v(xdut.xdrv.high_gate), v(xdut.xdrv.high), v(xdut.xdrv.high_gate), v(vb)))
let oxide_max = larger(oxide_max, oxide_p(v(xdut.xdrv.low_gate), v(xdut.xdrv.low), v(xdut.xdrv.low_gate), v(vb)))
let oxide_max = larger(oxide_max, oxide_n(v(xdut.xdrv.high), v(xdut.xdrv.vr), v(xdut.xdrv.high), 0))
let oxide_max = larger(oxide_max, oxide_n(v(xdut.xdrv.low), v(xdut.xdrv.vr), v(xdut.xdrv.low), 0))
let ds_max = larger(ds_max, drain_source(v(xdut.xdrv.prefb_c), v(xdut.xdrv.prefb)))
let ds_max = larger(ds_max, drain_source(v(vb), v(xdut.xdrv.prefb)))
let ds_max = larger(ds_max, drain_source(v(vb), v(xdut.xdrv.high)))
let ds_max = larger(ds_max, drain_source(v(vb), v(xdut.xdrv.low)))
let ds_max = larger(ds_max, drain_source(v(xdut.xdrv.high), v(xdut.xdrv.high_gate)))
let ds_max = larger(ds_max, drain_source(v(xdut.xdrv.low), v(xdut.xdrv.low_gate)))
let ds_max = larger(ds_max, drain_source(v(xdut.xdrv.vr), v(xdut.xdrv.high)))
let ds_max = larger(ds_max, drain_source(v(xdut.xdrv.vr), v(xdut.xdrv.low)))

* PHI pull-up, its level shift and keeper, drop and ramp
let oxide_max = larger(oxide_max, oxide_p(v(xdut.xdrv.pull_gb), v(vb), v(xdut.xdrv.pull_g), v(vb)))
let oxide_max = larger(oxide_max, oxide_p(v(xdut.xdrv.pull_g), v(vb), v(xdut.xdrv.pull_gb), v(vb)))
let oxide_max = larger(oxide_max, oxide_p(v(xdut.xdrv.pull_gb), v(vb), v(xdut.phi), v(vb)))
let oxide_max = larger(oxide_max, oxide_n(v(vcas), v(xdut.xdrv.drop_en), v(xdut.xdrv.pull_gb), 0))
let oxide_max = larger(oxide_max, oxide_p(v(xdut.xdrv.high_gate), v(xdut.phi), v(xdut.xdrv.drop), v(vb)))
let oxide_max = larger(oxide_max, oxide_n(v(vdd), v(xdut.xdrv.drop_c), v(xdut.xdrv.drop), 0))
let oxide_max = larger(oxide_max, oxide_p(v(xdut.xdrv.low_gate), v(xdut.phi), v(xdut.xdrv.ramp), v(vb)))
let oxide_max = larger(oxide_max, oxide_n(v(vdd), v(xdut.xdrv.ramp_c), v(xdut.xdrv.ramp), 0))
let ds_max = larger(ds_max, drain_source(v(vb), v(xdut.xdrv.pull_g)))
let ds_max = larger(ds_max, drain_source(v(vb), v(xdut.xdrv.pull_gb)))
let ds_max = larger(ds_max, drain_source(v(vb), v(xdut.phi)))
let ds_max = larger(ds_max, drain_source(v(xdut.xdrv.drop_en), v(xdut.xdrv.pull_gb)))
let ds_max = larger(ds_max, drain_source(v(xdut.phi), v(xdut.xdrv.drop)))
let ds_max = larger(ds_max, drain_source(v(xdut.xdrv.drop_c), v(xdut.xdrv.drop)))
let ds_max = larger(ds_max, drain_source(v(xdut.phi), v(xdut.xdrv.ramp)))
let ds_max = larger(ds_max, drain_source(v(xdut.xdrv.ramp_c), v(xdut.xdrv.ramp)))

* gate drivers: wide switch, dummy and the comparator's two
let oxide_max = larger(oxide_max, oxide_p(v(xdut.xdrv.xgw.gb), v(vb), v(xdut.xdrv.xgw.yp), v(vb)))
let oxide_max = larger(oxide_max, oxide_p(v(vcas), v(xdut.xdrv.xgw.yp), v(xdut.phw), v(vb)))
let oxide_max = larger(oxide_max, oxide_n(v(vdd), v(xdut.xdrv.xgw.yn), v(xdut.phw), 0))
let oxide_max = larger(oxide_max, oxide_n(v(xdut.xdrv.xgw.ab), 0, v(xdut.xdrv.xgw.yn), 0))
let oxide_max = larger(oxide_max, oxide_p(v(xdut.xdrv.xgw.gb), v(vb), v(xdut.xdrv.xgw.g), v(vb)))
let oxide_max = larger(oxide_max, oxide_p(v(xdut.xdrv.xgw.g), v(vb), v(xdut.xdrv.xgw.gb), v(vb)))
let ds_max = larger(ds_max, drain_source(v(vb), v(xdut.xdrv.xgw.yp)))
let ds_max = larger(ds_max, drain_source(v(xdut.xdrv.xgw.yp), v(xdut.phw)))
let ds_max = larger(ds_max, drain_source(v(xdut.xdrv.xgw.yn), v(xdut.phw)))
let ds_max = larger(ds_max, drain_source(0, v(xdut.xdrv.xgw.yn)))
let ds_max = larger(ds_max, drain_source(v(vb), v(xdut.xdrv.xgw.g)))
let ds_max = larger(ds_max, drain_source(v(vb), v(xdut.xdrv.xgw.gb)))

let oxide_max = larger(oxide_max, oxide_p(v(xdut.xdrv.dummy_gb), v(vb), v(xdut.xdrv.dummy_yp), v(vb)))
let oxide_max = larger(oxide_max, oxide_p(v(vcas), v(xdut.xdrv.dummy_yp), v(xdut.phd), v(vb)))
let oxide_max = larger(oxide_max, oxide_n(v(vdd), v(xdut.xdrv.dummy_n), v(xdut.phd), 0))
let oxide_max = larger(oxide_max, oxide_n(v(xdut.xdrv.wide), 0, v(xdut.xdrv.dummy_n), 0))
let oxide_max = larger(oxide_max, oxide_p(v(xdut.xdrv.dummy_gb), v(vb), v(xdut.xdrv.dummy_g), v(vb)))
let oxide_max = larger(oxide_max, oxide_p(v(xdut.xdrv.dummy_g), v(vb), v(xdut.xdrv.dummy_gb), v(vb)))
let ds_max = larger(ds_max, drain_source(v(vb), v(xdut.xdrv.dummy_yp)))
let ds_max = larger(ds_max, drain_source(v(xdut.xdrv.dummy_yp), v(xdut.phd)))
let ds_max = larger(ds_max, drain_source(v(xdut.xdrv.dummy_n), v(xdut.phd)))
let ds_max = larger(ds_max, drain_source(0, v(xdut.xdrv.dummy_n)))
let ds_max = larger(ds_max, drain_source(v(vb), v(xdut.xdrv.dummy_g)))
let ds_max = larger(ds_max, drain_source(v(vb), v(xdut.xdrv.dummy_gb)))

* stall path back to VDD
let oxide_max = larger(oxide_max, oxide_p(v(xdut.xdrv.stall_gb), v(vb), v(vdd), v(vb)))
let oxide_max = larger(oxide_max, oxide_n(v(vcas), v(xdut.xdrv.stall_b), v(xdut.xdrv.stall_gb), 0))
let oxide_max = larger(oxide_max, oxide_p(v(xdut.xdrv.stall_gb), v(vb), v(xdut.xdrv.stall_g), v(vb)))
let oxide_max = larger(oxide_max, oxide_p(v(xdut.xdrv.stall_g), v(vb), v(xdut.xdrv.stall_gb), v(vb)))
let ds_max = larger(ds_max, drain_source(v(xdut.xdrv.stall_b), v(xdut.xdrv.stall_gb)))
let ds_max = larger(ds_max, drain_source(v(vb), v(xdut.xdrv.stall_g)))
let ds_max = larger(ds_max, drain_source(v(vb), v(xdut.xdrv.stall_gb)))

let oxide_max = larger(oxide_max, oxide_p(v(xgate_ref.gb), v(vb), v(xgate_ref.yp), v(vb)))
let oxide_max = larger(oxide_max, oxide_p(v(vcas), v(xgate_ref.yp), v(gate_ref), v(vb)))
let oxide_max = larger(oxide_max, oxide_n(v(vdd), v(xgate_ref.yn), v(gate_ref), 0))
let oxide_max = larger(oxide_max, oxide_n(v(xgate_ref.ab), 0, v(xgate_ref.yn), 0))
let oxide_max = larger(oxide_max, oxide_p(v(xgate_ref.gb), v(vb), v(xgate_ref.g), v(vb)))
let oxide_max = larger(oxide_max, oxide_p(v(xgate_ref.g), v(vb), v(xgate_ref.gb), v(vb)))
let ds_max = larger(ds_max, drain_source(v(vb), v(xgate_ref.yp)))
let ds_max = larger(ds_max, drain_source(v(xgate_ref.yp), v(gate_ref)))
let ds_max = larger(ds_max, drain_source(v(xgate_ref.yn), v(gate_ref)))
let ds_max = larger(ds_max, drain_source(0, v(xgate_ref.yn)))
let ds_max = larger(ds_max, drain_source(v(vb), v(xgate_ref.g)))
let ds_max = larger(ds_max, drain_source(v(vb), v(xgate_ref.gb)))

let oxide_max = larger(oxide_max, oxide_p(v(xgate_out.gb), v(vb), v(xgate_out.yp), v(vb)))
let oxide_max = larger(oxide_max, oxide_p(v(vcas), v(xgate_out.yp), v(gate_out), v(vb)))
let oxide_max = larger(oxide_max, oxide_n(v(vdd), v(xgate_out.yn), v(gate_out), 0))
let oxide_max = larger(oxide_max, oxide_n(v(xgate_out.ab), 0, v(xgate_out.yn), 0))
let oxide_max = larger(oxide_max, oxide_p(v(xgate_out.gb), v(vb), v(xgate_out.g), v(vb)))
let oxide_max = larger(oxide_max, oxide_p(v(xgate_out.g), v(vb), v(xgate_out.gb), v(vb)))
let ds_max = larger(ds_max, drain_source(v(vb), v(xgate_out.yp)))
let ds_max = larger(ds_max, drain_source(v(xgate_out.yp), v(gate_out)))
let ds_max = larger(ds_max, drain_source(v(xgate_out.yn), v(gate_out)))
let ds_max = larger(ds_max, drain_source(0, v(xgate_out.yn)))
let ds_max = larger(ds_max, drain_source(v(vb), v(xgate_out.g)))
let ds_max = larger(ds_max, drain_source(v(vb), v(xgate_out.gb)))

* pump
let oxide_max = larger(oxide_max, oxide_n(v(xdut.xpmp.vg), v(xdut.xpmp.pa), v(vdd), 0))
let oxide_max = larger(oxide_max, oxide_n(v(xdut.xpmp.vg), v(xdut.xpmp.pb), v(vdd), 0))
let oxide_max = larger(oxide_max, oxide_p(v(xdut.xpmp.pb), v(vb), v(xdut.xpmp.pa), v(vb)))
let oxide_max = larger(oxide_max, oxide_p(v(xdut.xpmp.pa), v(vb), v(xdut.xpmp.pb), v(vb)))
let oxide_max = larger(oxide_max, oxide_p(v(vdd), v(vb), v(vdd), v(vb)))
let oxide_max = larger(oxide_max, oxide_n(v(vdd), v(vb), v(vdd), 0))
let ds_max = larger(ds_max, drain_source(v(xdut.xpmp.pa), v(vdd)))
let ds_max = larger(ds_max, drain_source(v(xdut.xpmp.pb), v(vdd)))
let ds_max = larger(ds_max, drain_source(v(vb), v(xdut.xpmp.pa)))
let ds_max = larger(ds_max, drain_source(v(vb), v(xdut.xpmp.pb)))
let ds_max = larger(ds_max, drain_source(v(vb), v(vdd)))

let settled = time ge 30n
let oxide_max_v = vecmax(oxide_max)
let drain_source_max_v = vecmax(ds_max)
let oxide_settled_v = vecmax(oxide_max*settled)
let drain_source_settled_v = vecmax(ds_max*settled)


print vdd_level vref_level v_turnoff vcas_level vb_level vb_above_vdd_v vb_ripple_mv vb_peak vb_headroom_v
print wide_close_ns min_close_ns phi_full_ns wide_open_ns drop_ns knee_ns min_off_ns min_off_after_fall_ns window_ns
print wide_drive_v min_drive_v knee_above_turnoff_v ramp_v_per_ns stop_below_turnoff_v
print gain_v_per_fc pedestal_signed_fc pedestal_fc pedestal_dark_fc residue_16_fc residue_160_fc
print frontend_uw clocked_extra_uw oxide_max_v drain_source_max_v oxide_settled_v drain_source_settled_v
rusage time
.endc

.end
