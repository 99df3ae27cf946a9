noise window noise estimate from .noise in the reset and integrate states
* ============================================================================
* noise.sp                window noise referred to IN, .noise estimate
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

* photodiode 0.2 pF and 1 nA dark; ideal sources add no noise
Cpd      in 0 0.2p
Idark    in 0 1n
Itest    0 in dc 0 ac 0

* Bench-only dc path across Cf for the integrate state, pole at 0.32 MHz
Rdc      in xdut.out 10meg

* VREF driven through 1 F for the noise gain, then cut away
Cinject  xdut.vref vref_inject 1
Vinject  vref_inject 0 dc 0 ac 0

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

* reset state, minimum switch closed
alter @vclk[dc] = $vdd_value
noise v(in,xdut.vref) itest dec 20 100 10g 1
setplot previous
wrdata reset.dat all
rusage time
.endc

.end
