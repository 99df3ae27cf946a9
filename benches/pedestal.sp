pedestal reset release pedestal referred to IN
* ============================================================================
* pedestal.sp             reset release pedestal referred to IN
* ============================================================================

.include circuits/receiver.spice
.include benches/core_drive.spice

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

Vsupply  vdd 0 {vdd}

* CLK high at the operating point, one falling edge at 0.5 ns
Vclk     clk_source 0 pulse({vdd} 0 0.5n 100p 100p 20n 40n)
Rclk     clk_source clk 50

* photodiode: 0.2 pF and 1 nA dark; 1 uA known current from 5.0 ns to 8.5 ns
* with 0.5 ns edges, 3.0 fC in all
.param   known = 3f
.csparam known = {known}
Cpd      in 0 0.2p
Idark    in 0 1n
Iknown   in 0 pwl(0 0 5n 0 5.5n 1u 8n 1u 8.5n 0)

* ----------------------------------------------------------------------------
* Analog blocks and bench elements
* ----------------------------------------------------------------------------

Xdut     vdd 0 in clk en dec d0 d1 d2 d3 d4 d5 h q analog_core
Xdrive   vdd en dec d0 d1 d2 d3 d4 d5 h q core_drive

* Turn-off level of the minimum switch, measurement only: a copy of it at
* 280 nA with its source at VREF.
Eturnoff vref_copy 0 xdut.vref 0 1
Iturnoff vdd turnoff 280n
Xturnoff turnoff turnoff vref_copy 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

.control
set num_threads=1
save v(xdut.out) v(in) v(clk) v(xdut.xfe.phi) v(turnoff)
tran 2p 9.5n

* switch opening, where PHI falls through the turn-off level
let phi_over = v(xdut.xfe.phi) - v(turnoff)
meas tran opened when phi_over=0 fall=1

* OUT in reset, twice after the release, and after the known charge
meas tran out_reset  find v(xdut.out) at=0.4n
meas tran out_early  find v(xdut.out) at=3.0n
meas tran out_window find v(xdut.out) at=4.8n
meas tran out_known  find v(xdut.out) at=9.4n

* The net current on IN (dark, DAC and source, which differ in every
* mismatch sample) is taken from OUT's slope before the known charge and
* removed from the opening on.
let slope          = (out_window - out_early)/1.8n
let gain_v_per_fc  = (out_known - out_window - slope*4.6n)/(known*1e15)
let step_v         = out_early - out_reset - slope*(3.0n - opened)
let net_current_na = slope/gain_v_per_fc*1e-6
let opened_ns      = (opened - 0.55n)*1e9
let pedestal_signed_fc = step_v/gain_v_per_fc
let pedestal_fc    = abs(pedestal_signed_fc)

print gain_v_per_fc net_current_na opened_ns pedestal_signed_fc pedestal_fc
rusage time
.endc

.end
