bias operating point after power-up
* ============================================================================
* bias.sp                 bias outputs and supply power
* ============================================================================

.include circuits/bias.spice

* supply and enable ramp together from zero
Vsup   supply 0  pwl(0 0 1u {vdd})
Rsup   supply vdd 5
Ren    vdd    en  1k

Xdut   vdd 0 en vref ife idac bias

* stand-in for the frontend input diode
Vmife  ife    ife_load  0
Xfe    ife_load ife_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stand-in for the DAC input diode
Vmidac idac   idac_load 0
Xdac   idac_load idac_load 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

Cw_vref vref 0 2f $ wire estimate
Cw_ife  ife  0 2f $ wire estimate
Cw_idac idac 0 2f $ wire estimate

.control
set num_threads=1

* Gear integration, because trapezoidal steps ring point to point on the
* stand-in diode nodes.
option method=gear
save v(supply) v(vref) v(ife) v(idac) i(vsup) i(vmife) i(vmidac)
tran 10n 30u

* average over the last 2 us
meas tran vref_avg  avg v(vref)    from=28u to=30u
meas tran ife_avg   avg i(vmife)   from=28u to=30u
meas tran idac_avg  avg i(vmidac)  from=28u to=30u
meas tran isup_avg  avg i(vsup)    from=28u to=30u
meas tran vsup_avg  avg v(supply)  from=28u to=30u
meas tran vife_avg  avg v(ife)     from=28u to=30u
meas tran vidac_avg avg v(idac)    from=28u to=30u

let vref_v     = vref_avg
let ife_ua     = ife_avg*1e6
let idac_na    = idac_avg*1e9
let ife_pin_v  = vife_avg
let idac_pin_v = vidac_avg
let idd_ua     = -isup_avg*1e6
let power_mw   = -isup_avg*vsup_avg*1e3

print vref_v ife_ua idac_na ife_pin_v idac_pin_v idd_ua power_mw
rusage time
.endc

.end
