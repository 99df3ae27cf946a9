strongarm flip probability under seeded pair noise
* ============================================================================
* strongarm_noise.sp      StrongARM noise, .noise estimate against flips
* ============================================================================

.include circuits/comparator.spice

* Injected noise per pair device (A rms per held sample), overdrive per
* pattern unit and the comparator's own offset; the control block sets
* them and resets the circuit.
.param sigma_inj = 0
.param level_step = 0
.param offset = 0
.param sample = 9.87654p

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* CLK rises at 5 ns and then every 10 ns
Vclk     clk_source 0 dc 0 pulse(0 {vdd} 5n 100p 100p 1.9n 10n)
Rclk     clk_source clk 50

* Overdrive pattern in units of level_step, nine levels from -2 to 2 in a
* mixed order, each settled 4 ns before its CLK edge; it repeats every
* nine cycles.
Vpattern pattern 0 pwl(0 -2 11n -2 11.1n 0.5 21n 0.5 21.1n -1 31n -1 31.1n 1.5
+                      41n 1.5 41.1n 0 51n 0 51.1n -1.5 61n -1.5 61.1n 1
+                      71n 1 71.1n -0.5 81n -0.5 81.1n 2 90n 2) r=0

* OTA stand-in at VREF plus the overdrive
Vcm      common 0 0.8
Vshift   shifted common {offset}
Einp     inp_source shifted pattern 0 {level_step}
Rinp     inp_source inp 1k
Cw_out   inp 0 4f $ wire estimate

* VREF stand-in, as stiff as the OTA side so that kickback leaves no memory
Vinn     inn_source 0 0.8
Rinn     inn_source inn 1k
Cw_vref  inn 0 6f $ wire estimate

* ----------------------------------------------------------------------------
* Device, noise and holders
* ----------------------------------------------------------------------------

Vdd      vdd 0 {vdd}
Xdut     vdd 0 clk inp inn dec comparator
Cw_dec   dec 0 3f $ wire estimate

* Seeded white drain noise across each pair device, held for one sample.
* The sample is no simple fraction of 100 ps, so that no sample edge falls
* on a CLK or pattern breakpoint; coinciding breakpoints stopped a run with
* too small a timestep. A delay would not do, because trrandom then stays
* at zero.
Inoise_p xdut.dm xdut.t dc 0 ac 0 trrandom(2 {sample} 0 {sigma_inj} 0)
Inoise_n xdut.dp xdut.t dc 0 ac 0 trrandom(2 {sample} 0 {sigma_inj} 0)

* StrongARM held at its evaluation bias for .noise, as in the noise bench
Vhold_p  hold_p  0 dc 0
Vhold_hp hold_hp 0 dc 0
Vhold_hn hold_hn 0 dc 0
Vhold_dm hold_dm 0 dc 0
Vhold_dp hold_dp 0 dc 0
Vhold_om hold_om 0 dc 0
Vhold_op hold_op 0 dc 0
Rhold_p  hold_p  xdut.p  1e12 noisy=0
Rhold_hp hold_hp xdut.hp 1e12 noisy=0
Rhold_hn hold_hn xdut.hn 1e12 noisy=0
Rhold_dm hold_dm xdut.dm 1e12 noisy=0
Rhold_dp hold_dp xdut.dp 1e12 noisy=0
Rhold_om hold_om xdut.om 1e12 noisy=0
Rhold_op hold_op xdut.op 1e12 noisy=0
Hdm      sa_out  sa_half vhold_dm 1
Hdp      sa_half 0       vhold_dp -1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* ----------------------------------------------------------------------------
* Evaluation timing and bias, one decision at balance
* ----------------------------------------------------------------------------

* The pair integrates while DM and DP fall from VDD (their mean through
* 0.98 VDD, after the kick of the tail's turn-on) until the latch's nfets
* conduct and OM and OP leave VDD (their mean at 0.9 VDD).
save v(vdd) v(xdut.p) v(xdut.hp) v(xdut.hn) v(xdut.dm) v(xdut.dp) v(xdut.om) v(xdut.op)
tran 1p 5.6n 4.9n 1p
meas tran vdd_level find v(vdd) at=5n
let start_level = 0.98*vdd_level
let latch_level = 0.9*vdd_level
let out_common = (v(xdut.om) + v(xdut.op))/2
let discharge_common = (v(xdut.dm) + v(xdut.dp))/2
meas tran sa_start when discharge_common=start_level fall=1 td=5n
meas tran sa_end when out_common=latch_level fall=1 td=5n
if sa_end <= sa_start
  echo "error: the latch took over before DM and DP fell"
  let failed = missing_vector
end
let strongarm_time = sa_end - sa_start
echo "strongarm_time = $&strongarm_time"
set time_value = "$&strongarm_time"
let sa_mid = (sa_start + sa_end)/2
set sa_mid_value = "$&sa_mid"
meas tran p_mid  find v(xdut.p)  at=$sa_mid_value
meas tran hp_mid find v(xdut.hp) at=$sa_mid_value
meas tran hn_mid find v(xdut.hn) at=$sa_mid_value
meas tran dm_mid find v(xdut.dm) at=$sa_mid_value
meas tran dp_mid find v(xdut.dp) at=$sa_mid_value
meas tran om_mid find v(xdut.om) at=$sa_mid_value
meas tran op_mid find v(xdut.op) at=$sa_mid_value
let input_mid = (hp_mid + hn_mid)/2
let discharge_mid = (dm_mid + dp_mid)/2
let output_mid = (om_mid + op_mid)/2
set p_level = "$&p_mid"
set input_level = "$&input_mid"
set discharge_level = "$&discharge_mid"
set output_level = "$&output_mid"
delete all

* ----------------------------------------------------------------------------
* Pair noise at the held mid-evaluation bias
* ----------------------------------------------------------------------------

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

* At the held bias the pair is the whole output noise, white at 1 GHz,
* which is point 140 of the sweep.
if abs(frequency[140]/1e9 - 1) > 1e-3
  echo "error: the noise sweep has no point at 1 GHz"
  let failed = missing_vector
end
let output_density = onoise_spectrum[140]
let input_density = inoise_spectrum[140]
set output_value = "$&output_density"
set input_value = "$&input_density"

* gain from one injector to sa_out
alter @vhold_hp[acmag] = 0
alter @inoise_p[acmag] = 1
ac lin 1 1e9 1e9
let injector_gain = mag(v(sa_out))
set injector_value = "$&injector_gain"
alter @inoise_p[acmag] = 0

* Each injector carries half the output power; a held sample of T has the
* density 2 T sigma^2. The levels step by 0.75 of the white estimate.
set sample_value = 9.87654p
let sigma_injected = sqrt($output_value^2/(2*$injector_value^2)/(2*$sample_value))
let sigma_white = $input_value/sqrt(2*$time_value)
let step_level = 0.75*sigma_white
set sigma_value = "$&sigma_injected"
set step_value = "$&step_level"
print sigma_injected sigma_white step_level

* ----------------------------------------------------------------------------
* Offset without noise, by bisection on the second decision
* ----------------------------------------------------------------------------

set lo = -5m
set hi = 5m
repeat 12
  let midv = ($lo + $hi)/2
  set mid = "$&midv"
  alterparam offset = $mid
  reset
  save v(dec) v(vdd)
  tran 10p 17n
  meas tran dtest find v(dec) at=16.5n
  meas tran vtest find v(vdd) at=5n
  if dtest gt vtest/2
    set hi = $mid
  else
    set lo = $mid
  end
  destroy all
end
let offset_found = ($lo + $hi)/2
if abs(offset_found) > 4.9m
  echo "error: the offset is outside the search range"
  let failed = missing_vector
end
set offset_value = "$&offset_found"
print offset_found

* ----------------------------------------------------------------------------
* Decisions with seeded noise
* ----------------------------------------------------------------------------

* 720 cycles, 80 at each of the nine levels
alterparam sample = $sample_value
alterparam sigma_inj = $sigma_value
alterparam level_step = $step_value
alterparam offset = $offset_value
reset
save v(dec) v(vdd) v(inp_source)
tran 5p 7.205u
meas tran vsupply find v(vdd) at=4n

* one line per cycle: overdrive at the hold and DEC after the decision
let cycles = 720
let index = 0
while index < cycles
  let read_time = 6.5n + 10n*index
  let set_time = 4.5n + 10n*index
  meas tran dec_value find v(dec) at=$&read_time
  meas tran level_value find v(inp_source) at=$&set_time
  let decided = dec_value gt vsupply/2
  let overdrive = level_value - 0.8
  echo "flip $&overdrive $&decided"
  let index = index + 1
end
rusage time
.endc

.end
