noise window noise estimate from .noise in the reset, integrate and evaluation states
* ============================================================================
* noise.sp                window noise referred to IN, .noise estimate
* ============================================================================

.include circuits/receiver.spice
.include benches/core_drive.spice

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

Vsupply  vdd 0 {vdd}

* CLK low holds the integrate state, high the reset state; the transient
* sees one rising edge at 3 ns
Vclk     clk_source 0 dc 0 pulse(0 {vdd} 3n 100p 100p 1.9n 10n)
Rclk     clk_source clk 50

* ----------------------------------------------------------------------------
* Analog blocks and bench elements
* ----------------------------------------------------------------------------

Xdut     vdd 0 in clk en dec d0 d1 d2 d3 d4 d5 h q analog_core
Xdrive   vdd en dec d0 d1 d2 d3 d4 d5 h q core_drive

* photodiode 0.2 pF and 1 nA dark; ideal sources add no noise
Cpd      in 0 0.2p
Idark    in 0 1n
Itest    0 in dc 0 ac 0

* Bench-only dc path across Cf for the integrate state, pole at 0.32 MHz
Rdc      in xdut.out 10meg

* The pump does not run at dc, so VB is held at VDD + 0.4 V, the lowest
* level it reaches while clocked at the locked corners. The comparator's
* track gates come from level shifts that hold no level at dc, so they are
* set as they stand in each state: both closed while integrating, the OUT
* side open in reset. Each resistor is 1 ohm when used and open otherwise.
Vvb      vb_force 0 {vdd + 0.4}
Rvb      vb_force xdut.vb 1
Rgn      vb_force xdut.xcmp.gn 1
Rgp_on   vb_force xdut.xcmp.gp 1
Rgp_off  xdut.xcmp.gp 0 1e15

* In reset the minimum switch's gate is held at VB as well, because the
* driver's level shift holds no level at dc.
Rphi     vb_force xdut.xfe.phi 1e15

* VREF driven through 1 F for the noise gain, then cut away
Cinject  xdut.vref vref_inject 1
Vinject  vref_inject 0 dc 0 ac 0

* StrongARM held at its evaluation bias for .noise. The holders are joined
* only for that run, through noiseless resistors; the pair's drain noise
* then flows into Vhold_dm and Vhold_dp, and sa_out is their difference.
Vhold_p  hold_p  0 dc 0
Vhold_hp hold_hp 0 dc 0
Vhold_hn hold_hn 0 dc 0
Vhold_dm hold_dm 0 dc 0
Vhold_dp hold_dp 0 dc 0
Vhold_om hold_om 0 dc 0
Vhold_op hold_op 0 dc 0
Rhold_p  hold_p  xdut.xcmp.p  1e12 noisy=0
Rhold_hp hold_hp xdut.xcmp.hp 1e12 noisy=0
Rhold_hn hold_hn xdut.xcmp.hn 1e12 noisy=0
Rhold_dm hold_dm xdut.xcmp.dm 1e12 noisy=0
Rhold_dp hold_dp xdut.xcmp.dp 1e12 noisy=0
Rhold_om hold_om xdut.xcmp.om 1e12 noisy=0
Rhold_op hold_op xdut.xcmp.op 1e12 noisy=0
Hdm      sa_out  sa_half vhold_dm 1
Hdp      sa_half 0       vhold_dp -1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Integrate state: operating point and capacitances
* ----------------------------------------------------------------------------

op
let vdd_level = v(vdd)
set vdd_value = "$&vdd_level"
let in_offset = v(in) - v(xdut.vref)
echo "in_offset = $&in_offset"

* Cf from a current into IN, far above the dc path pole
alter @itest[acmag] = 1
ac lin 1 10e6 10e6
let cf = 1/(2*pi*10e6*mag(v(xdut.out)))
set cf_value = "$&cf"
echo "cf = $cf_value"

* Cin from the noise gain 1 + Cin/Cf seen from VREF
alter @itest[acmag] = 0
alter @vinject[acmag] = 1
ac lin 1 10e6 10e6
let noise_gain = mag(v(xdut.out))/mag(v(xdut.vref))
let cin = (noise_gain - 1)*$cf_value
echo "cin = $&cin"
alter @vinject[acmag] = 0
alter cinject = 1e-21

* ----------------------------------------------------------------------------
* Spectra; post-processing in scripts/noise.tcl
* ----------------------------------------------------------------------------

set wr_vecnames
set wr_singlescale

* integrate state, IN against VREF: the amplifier at the end of the window
noise v(in,xdut.vref) itest dec 20 100 10g 1
setplot previous
wrdata integrate.dat all

* integrate state, OUT against VREF: the current sources over the window
noise v(xdut.out,xdut.vref) itest dec 20 100 10g 1
setplot previous
wrdata output.dat all

* comparator hold capacitors while they track
noise v(xdut.xcmp.hp,xdut.xcmp.hn) itest dec 20 100 10g 1
setplot previous
wrdata sampled.dat all

* ----------------------------------------------------------------------------
* StrongARM evaluation
* ----------------------------------------------------------------------------

* One decision at balance: IN and OUT joined through 1k for the transient.
* The pair integrates while DM and DP fall from VDD (their mean through
* 0.98 VDD, after the kick of the tail's turn-on) until the latch's nfets
* conduct and OM and OP leave VDD (their mean at 0.9 VDD).
alter rdc = 1k
alter rgn = 1e15
alter rgp_on = 1e15
save v(xdut.xcmp.p) v(xdut.xcmp.hp) v(xdut.xcmp.hn) v(xdut.xcmp.dm) v(xdut.xcmp.dp) v(xdut.xcmp.om) v(xdut.xcmp.op)
tran 1p 3.6n 2.9n 1p
let start_level = 0.98*$vdd_value
let latch_level = 0.9*$vdd_value
let out_common = (v(xdut.xcmp.om) + v(xdut.xcmp.op))/2
let discharge_common = (v(xdut.xcmp.dm) + v(xdut.xcmp.dp))/2
meas tran sa_start when discharge_common=start_level fall=1 td=3n
meas tran sa_end when out_common=latch_level fall=1 td=3n
if sa_end <= sa_start
  echo "error: the latch took over before DM and DP fell"
  let failed = missing_vector
end
let strongarm_time = sa_end - sa_start
echo "strongarm_time = $&strongarm_time"
let sa_mid = (sa_start + sa_end)/2
set sa_mid_value = "$&sa_mid"
meas tran p_mid  find v(xdut.xcmp.p)  at=$sa_mid_value
meas tran hp_mid find v(xdut.xcmp.hp) at=$sa_mid_value
meas tran hn_mid find v(xdut.xcmp.hn) at=$sa_mid_value
meas tran dm_mid find v(xdut.xcmp.dm) at=$sa_mid_value
meas tran dp_mid find v(xdut.xcmp.dp) at=$sa_mid_value
meas tran om_mid find v(xdut.xcmp.om) at=$sa_mid_value
meas tran op_mid find v(xdut.xcmp.op) at=$sa_mid_value
let input_mid = (hp_mid + hn_mid)/2
let discharge_mid = (dm_mid + dp_mid)/2
let output_mid = (om_mid + op_mid)/2
print p_mid input_mid discharge_mid output_mid
set p_level = "$&p_mid"
set input_level = "$&input_mid"
set discharge_level = "$&discharge_mid"
set output_level = "$&output_mid"
* later analyses save every vector again
delete all
alter rdc = 10meg

* the pair's noise at the held mid-evaluation bias, referred to HP
alter @vhold_p[dc]  = $p_level
alter @vhold_hp[dc] = $input_level
alter @vhold_hn[dc] = $input_level
alter @vhold_dm[dc] = $discharge_level
alter @vhold_dp[dc] = $discharge_level
alter @vhold_om[dc] = $output_level
alter @vhold_op[dc] = $output_level
foreach holder rhold_p rhold_hp rhold_hn rhold_dm rhold_dp rhold_om rhold_op
  alter $holder = 1
end
alter @vhold_hp[acmag] = 1
noise v(sa_out) vhold_hp dec 20 100 10g 1
setplot previous
wrdata strongarm.dat all
alter @vhold_hp[acmag] = 0
foreach holder rhold_p rhold_hp rhold_hn rhold_dm rhold_dp rhold_om rhold_op
  alter $holder = 1e12
end

* ----------------------------------------------------------------------------
* Reset state
* ----------------------------------------------------------------------------

* minimum switch closed
alter @vclk[dc] = $vdd_value
alter rgn = 1
alter rgp_off = 1
alter rphi = 1
op
let in_offset_reset = v(in) - v(xdut.vref)
echo "in_offset_reset = $&in_offset_reset"
if abs(in_offset_reset) > 0.005
  echo "error: IN is more than 5 mV from VREF at the operating point in reset"
  let failed = missing_vector
  quit 1
end
noise v(in,xdut.vref) itest dec 20 100 10g 1
setplot previous
wrdata reset.dat all
rusage time
.endc

.end
