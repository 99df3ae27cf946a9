frontend closed-loop bandwidth and loop phase margin
* ============================================================================
* ac.sp                   integrator bandwidth and loop phase margin
* ============================================================================

.include circuits/receiver.spice
.include benches/core_drive.spice

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

Vsupply  vdd 0 {vdd}

* CLK low holds the integrate state, high the reset state
Vclk     clk_source 0 0
Rclk     clk_source clk 50

* ----------------------------------------------------------------------------
* Analog blocks and bench elements
* ----------------------------------------------------------------------------

Xdut     vdd 0 in clk en dec d0 d1 d2 d3 d4 d5 h q analog_core
Xdrive   vdd en dec d0 d1 d2 d3 d4 d5 h q core_drive

* The loop closes inside the front end, so both of its ports are reached from
* outside. For dc the inductors join IN and OUT to the bench loads; for ac
* the capacitors hold the ports at the probe sources, which gives the
* admittances of the analog blocks seen at IN and OUT, comparator and DAC
* included. With the values swapped the loads see the blocks directly.
Lin      in       in_load  1e6
Lout     xdut.out out_load 1e6
Cin_hold  in       in_probe  1
Cout_hold xdut.out out_probe 1
Vin_probe  in_probe  0 0 ac 0
Vout_probe out_probe 0 0 ac 0

* photodiode 0.2 pF and 1 nA dark
Cpd      in_load  0 0.2p
Idark    in_load  0 1n
Iac      0 in_load 0 ac 0

* Bench-only dc path across Cf for the integrate state, pole at 0.32 MHz
* with 50 fF
Rdc      in_load out_load 10meg

* The pump does not run at dc, so VB is held at VDD + 0.4 V, the lowest
* level it reaches while clocked at the locked corners. In reset the minimum
* switch's gate is held at VB through Rphi, because the driver's level shift
* holds no level at dc. Without it the operating point can fail gmin and
* source stepping, and the fallback transient operating point cannot settle
* the 1 F and 1 MH probe elements, so it leaves IN far from VREF. Every
* state therefore checks IN against VREF before its ac runs.
Vvb      vb_force 0 {vdd + 0.4}
Rvb      vb_force xdut.vb 1
Rphi     vb_force xdut.xfe.phi 1e15

* The comparator's track gates come from level shifts that hold no level at
* dc, so they are set here as they stand in each state: both closed while
* integrating, the OUT side open in reset. Each resistor is 1 ohm when used
* and open otherwise.
Rgn      vb_force xdut.xcmp.gn 1
Rgp_on   vb_force xdut.xcmp.gp 1
Rgp_off  xdut.xcmp.gp 0 1e15

* Reset with both switches closed. The wide switch gate is held at VB
* through Rphw, and WIDE is held high so that the gate driver's pull-down is
* off rather than fighting Rphw with some 150 uA.
Rphw     vb_force xdut.xfe.phw 1e15
Rwide    vdd      xdut.xfe.xdrv.wide 1e15

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Integrate state: operating point and closed-loop bandwidth
* ----------------------------------------------------------------------------

op
let vdd_level = v(vdd)
set vdd_value = "$&vdd_level"
let in_offset = v(in) - v(xdut.vref)
let in_offset_mv = in_offset*1e3
print in_offset_mv
if abs(in_offset) > 0.005
  echo "error: IN is more than 5 mV from VREF at the operating point in the integrate state"
  let failed = missing_vector
  quit 1
end

* current into IN with the loads on the block
alter lin = 1e-12
alter lout = 1e-12
alter cin_hold = 1e-21
alter cout_hold = 1e-21
alter @iac[acmag] = 1
ac dec 40 1e6 1e10

* normalised to an ideal integrator at 10 MHz, far above the dc path pole
let zt = mag(v(xdut.out))*frequency
meas ac zt_ref find zt at=10e6
let response = zt/zt_ref
meas ac bw when response=0.7071 fall=1
let bandwidth_mhz = bw/1e6
print bandwidth_mhz

* ----------------------------------------------------------------------------
* Loop gain in each state from the block's admittances
* ----------------------------------------------------------------------------

alter lin = 1e6
alter lout = 1e6
alter cin_hold = 1
alter cout_hold = 1
alter @iac[acmag] = 0

* The loads and the dc path are added back to the admittance matrix A, and
* the loop gain is the return ratio of the amplifier's transconductance,
* T = -A12 (A21 - A12) / (A11 A22 - A12^2), which holds because the rest
* of the block is reciprocal. The margin is 180 degrees plus its phase where
* |T| crosses 1.

* integrate state
alter @vin_probe[acmag] = 1
alter @vout_probe[acmag] = 0
ac dec 40 1e6 1e10
alter @vin_probe[acmag] = 0
alter @vout_probe[acmag] = 1
ac dec 40 1e6 1e10
let s   = 2*pi*j(1)*frequency
let a11 = -ac2.i(vin_probe)  + s*0.2p + 1/10meg
let a21 = -ac2.i(vout_probe) - 1/10meg
let a12 = -i(vin_probe)      - 1/10meg
let a22 = -i(vout_probe)     + 1/10meg
let loop = -a12*(a21 - a12)/(a11*a22 - a12*a12)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac fc_integrate  when loop_db=0 fall=1
meas ac ph_integrate  find loop_deg when loop_db=0 fall=1
let pm_integrate = 180 + ph_integrate
let fc_integrate_mhz = fc_integrate/1e6
print fc_integrate_mhz pm_integrate
set pm_int = "$&pm_integrate"

* reset state, minimum switch closed (CLK high at dc)
alter @vclk[dc] = $vdd_value
alter rgp_on = 1e15
alter rgp_off = 1
alter rphi = 1
op
let in_offset_min = v(in) - v(xdut.vref)
let in_offset_min_mv = in_offset_min*1e3
print in_offset_min_mv
if abs(in_offset_min) > 0.005
  echo "error: IN is more than 5 mV from VREF at the operating point in reset with the minimum switch"
  let failed = missing_vector
  quit 1
end
alter @vin_probe[acmag] = 1
alter @vout_probe[acmag] = 0
ac dec 40 1e6 1e10
alter @vin_probe[acmag] = 0
alter @vout_probe[acmag] = 1
ac dec 40 1e6 1e10
let s   = 2*pi*j(1)*frequency
let a11 = -ac4.i(vin_probe)  + s*0.2p + 1/10meg
let a21 = -ac4.i(vout_probe) - 1/10meg
let a12 = -i(vin_probe)      - 1/10meg
let a22 = -i(vout_probe)     + 1/10meg
let loop = -a12*(a21 - a12)/(a11*a22 - a12*a12)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac fc_reset_min  when loop_db=0 fall=1
meas ac ph_reset_min  find loop_deg when loop_db=0 fall=1
let pm_reset_min = 180 + ph_reset_min
let fc_reset_min_mhz = fc_reset_min/1e6
print fc_reset_min_mhz pm_reset_min
set pm_min = "$&pm_reset_min"

* reset state, both switches closed
alter rphw = 1
alter rwide = 1
op
let in_offset_both = v(in) - v(xdut.vref)
let in_offset_both_mv = in_offset_both*1e3
print in_offset_both_mv
if abs(in_offset_both) > 0.005
  echo "error: IN is more than 5 mV from VREF at the operating point in reset with both switches"
  let failed = missing_vector
  quit 1
end
alter @vin_probe[acmag] = 1
alter @vout_probe[acmag] = 0
ac dec 40 1e6 1e10
alter @vin_probe[acmag] = 0
alter @vout_probe[acmag] = 1
ac dec 40 1e6 1e10
let s   = 2*pi*j(1)*frequency
let a11 = -ac6.i(vin_probe)  + s*0.2p + 1/10meg
let a21 = -ac6.i(vout_probe) - 1/10meg
let a12 = -i(vin_probe)      - 1/10meg
let a22 = -i(vout_probe)     + 1/10meg
let loop = -a12*(a21 - a12)/(a11*a22 - a12*a12)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac fc_reset_both when loop_db=0 fall=1
meas ac ph_reset_both find loop_deg when loop_db=0 fall=1
let pm_reset_both = 180 + ph_reset_both
let fc_reset_both_mhz = fc_reset_both/1e6
print fc_reset_both_mhz pm_reset_both

* the row takes the lowest of the three states
let phase_margin_deg = pm_reset_both
if $pm_int < phase_margin_deg
  let phase_margin_deg = $pm_int
end
if $pm_min < phase_margin_deg
  let phase_margin_deg = $pm_min
end
print phase_margin_deg
rusage time
.endc

.end
