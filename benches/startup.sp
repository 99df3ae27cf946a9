bias start-up from enable, supply ramps and an enable glitch
* ============================================================================
* startup.sp              bias start-up time, worst of four cases
* ============================================================================

.include circuits/bias.spice

* ----------------------------------------------------------------------------
* Bias with its next-stage loads
* ----------------------------------------------------------------------------

.subckt loaded_bias vdd en vref ife idac
Xdut   vdd 0 en vref ife idac bias

* stand-in for the frontend input diode
Vmife  ife ife_load 0
Xfe    ife_load ife_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stand-in for the DAC input diode
Vmidac idac idac_load 0
Xdac   idac_load idac_load 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

Cw_vref vref 0 2f $ wire estimate
Cw_ife  ife  0 2f $ wire estimate
Cw_idac idac 0 2f $ wire estimate
.ends loaded_bias

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------

* enable step at 2 us with the supply up
Vsup_step   sup_step   0  {vdd}
Rsup_step   sup_step   vdd_step 5
Ven_step    drv_step   0  pwl(0 0 2u 0 2.0001u {vdd})
Ren_step    drv_step   en_step  50
Xstep       vdd_step   en_step  vref_step ife_step idac_step loaded_bias

* 1 us supply ramp ending at 2 us, enable tied to the supply
Vsup_fast   sup_fast   0  pwl(0 0 1u 0 2u {vdd})
Rsup_fast   sup_fast   vdd_fast 5
Xfast       vdd_fast   vdd_fast vref_fast ife_fast idac_fast loaded_bias

* 1 ms supply ramp ending at 1.001 ms, enable tied to the supply
Vsup_slow   sup_slow   0  pwl(0 0 1u 0 1.001m {vdd})
Rsup_slow   sup_slow   vdd_slow 5
Xslow       vdd_slow   vdd_slow vref_slow ife_slow idac_slow loaded_bias

* enabled at 2 us, then enable low for 20 ns at 40 us
Vsup_glitch sup_glitch 0  {vdd}
Rsup_glitch sup_glitch vdd_glitch 5
Ven_glitch  drv_glitch 0  pwl(0 0 2u 0 2.0001u {vdd} 40u {vdd} 40.0001u 0 40.02u 0 40.0201u {vdd})
Ren_glitch  drv_glitch en_glitch 50
Xglitch     vdd_glitch en_glitch vref_glitch ife_glitch idac_glitch loaded_bias

.control
set num_threads=1

* Gear integration, because trapezoidal steps of 0.1 us ring point to point on
* the stand-in diode nodes and corrupt the band test.
option method=gear
save v(vref_step) i(v.xstep.vmife) i(v.xstep.vmidac)
+    v(vref_fast) i(v.xfast.vmife) i(v.xfast.vmidac)
+    v(vref_slow) i(v.xslow.vmife) i(v.xslow.vmidac)
+    v(vref_glitch) i(v.xglitch.vmife) i(v.xglitch.vmidac)

* the 1 ms ramp sets the run length, the step limit keeps 0.1 us resolution
tran 10n 1.041m 0 100n

let run_us = time[length(time)-1]*1e6
let index  = vector(length(time))
let last   = length(time)-1

* ----------------------------------------------------------------------------
* Settling against the design bands
* ----------------------------------------------------------------------------

* band: VREF 0.75 to 0.85 V, IFE 7 to 13 uA, IDAC 864 to 1056 nA
let ok_step   = (v(vref_step) ge 0.75) and (v(vref_step) le 0.85)
+             and (i(v.xstep.vmife) ge 7u) and (i(v.xstep.vmife) le 13u)
+             and (i(v.xstep.vmidac) ge 864n) and (i(v.xstep.vmidac) le 1056n)
let ok_fast   = (v(vref_fast) ge 0.75) and (v(vref_fast) le 0.85)
+             and (i(v.xfast.vmife) ge 7u) and (i(v.xfast.vmife) le 13u)
+             and (i(v.xfast.vmidac) ge 864n) and (i(v.xfast.vmidac) le 1056n)
let ok_slow   = (v(vref_slow) ge 0.75) and (v(vref_slow) le 0.85)
+             and (i(v.xslow.vmife) ge 7u) and (i(v.xslow.vmife) le 13u)
+             and (i(v.xslow.vmidac) ge 864n) and (i(v.xslow.vmidac) le 1056n)
let ok_glitch = (v(vref_glitch) ge 0.75) and (v(vref_glitch) le 0.85)
+             and (i(v.xglitch.vmife) ge 7u) and (i(v.xglitch.vmife) le 13u)
+             and (i(v.xglitch.vmidac) ge 864n) and (i(v.xglitch.vmidac) le 1056n)

* event times: enable edge, end of each ramp, start of the glitch
let event_step   = 2u
let event_fast   = 2u
let event_slow   = 1.001m
let event_glitch = 40u

* Take the sample after the last out-of-band one, or the run length when the
* final sample is still out of band, so a dead bias can never read zero.
let bad_step   = vecmax((1 - ok_step)   * (time ge event_step)   * index)
let bad_fast   = vecmax((1 - ok_fast)   * (time ge event_fast)   * index)
let bad_slow   = vecmax((1 - ok_slow)   * (time ge event_slow)   * index)
let bad_glitch = vecmax((1 - ok_glitch) * (time ge event_glitch) * index)

let settle_step_us   = run_us
let settle_fast_us   = run_us
let settle_slow_us   = run_us
let settle_glitch_us = run_us
if ok_step[last] > 0
  let settle_step_us = 0
  if bad_step > 0
    let settle_step_us = (time[bad_step+1] - event_step)*1e6
  end
end
if ok_fast[last] > 0
  let settle_fast_us = 0
  if bad_fast > 0
    let settle_fast_us = (time[bad_fast+1] - event_fast)*1e6
  end
end
if ok_slow[last] > 0
  let settle_slow_us = 0
  if bad_slow > 0
    let settle_slow_us = (time[bad_slow+1] - event_slow)*1e6
  end
end
if ok_glitch[last] > 0
  let settle_glitch_us = 0
  if bad_glitch > 0
    let settle_glitch_us = (time[bad_glitch+1] - event_glitch)*1e6
  end
end

* worst case, max(a, b) written as (a + b + |a - b|)/2
let worst_ramp  = (settle_fast_us + settle_slow_us + abs(settle_fast_us - settle_slow_us))/2
let worst_en    = (settle_step_us + settle_glitch_us + abs(settle_step_us - settle_glitch_us))/2
let settle_us   = (worst_ramp + worst_en + abs(worst_ramp - worst_en))/2

print settle_step_us settle_fast_us settle_slow_us settle_glitch_us settle_us
rusage time
.endc

.end
