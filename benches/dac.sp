dac currents, weights, settling, noise and supply
* ============================================================================
* dac.sp                  threshold DAC levels, settling and noise
* ============================================================================

.include circuits/dac.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* Code inputs
* ----------------------------------------------------------------------------

* Each input holds its "a" level until 10 ns, then its "b" level until
* 30 ns, then "a" again. The defaults step the code from 31 to 32 and back.
.param d0a = 1  d1a = 1  d2a = 1  d3a = 1  d4a = 1  d5a = 0  ha = 0  qa = 0
.param d0b = 0  d1b = 0  d2b = 0  d3b = 0  d4b = 0  d5b = 1  hb = 0  qb = 0

Vd0    a0 0 pwl(0 {d0a*vdd} 10n {d0a*vdd} 10.1n {d0b*vdd} 30n {d0b*vdd} 30.1n {d0a*vdd})
Vd1    a1 0 pwl(0 {d1a*vdd} 10n {d1a*vdd} 10.1n {d1b*vdd} 30n {d1b*vdd} 30.1n {d1a*vdd})
Vd2    a2 0 pwl(0 {d2a*vdd} 10n {d2a*vdd} 10.1n {d2b*vdd} 30n {d2b*vdd} 30.1n {d2a*vdd})
Vd3    a3 0 pwl(0 {d3a*vdd} 10n {d3a*vdd} 10.1n {d3b*vdd} 30n {d3b*vdd} 30.1n {d3a*vdd})
Vd4    a4 0 pwl(0 {d4a*vdd} 10n {d4a*vdd} 10.1n {d4b*vdd} 30n {d4b*vdd} 30.1n {d4a*vdd})
Vd5    a5 0 pwl(0 {d5a*vdd} 10n {d5a*vdd} 10.1n {d5b*vdd} 30n {d5b*vdd} 30.1n {d5a*vdd})
Vh     ah 0 pwl(0 {ha*vdd}  10n {ha*vdd}  10.1n {hb*vdd}  30n {hb*vdd}  30.1n {ha*vdd})
Vq     aq 0 pwl(0 {qa*vdd}  10n {qa*vdd}  10.1n {qb*vdd}  30n {qb*vdd}  30.1n {qa*vdd})

* logic stand-in buffers on their own supply
Vddl   vddl 0 {vdd}
Xbuf0  a0 0 0 vddl vddl d0 sky130_fd_sc_hd__buf_1
Xbuf1  a1 0 0 vddl vddl d1 sky130_fd_sc_hd__buf_1
Xbuf2  a2 0 0 vddl vddl d2 sky130_fd_sc_hd__buf_1
Xbuf3  a3 0 0 vddl vddl d3 sky130_fd_sc_hd__buf_1
Xbuf4  a4 0 0 vddl vddl d4 sky130_fd_sc_hd__buf_1
Xbuf5  a5 0 0 vddl vddl d5 sky130_fd_sc_hd__buf_1
Xbufh  ah 0 0 vddl vddl h  sky130_fd_sc_hd__buf_1
Xbufq  aq 0 0 vddl vddl q  sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Device and stand-ins
* ----------------------------------------------------------------------------

.param vin = 0.8
Vdd    vdd  0 {vdd}
Xdut   vdd 0 in iref d0 d1 d2 d3 d4 d5 h q dac

* bias stand-in, 64 x 15 nA
Vref   vref 0 {vdd}
Iref   vref iref 960n

* virtual-ground stand-in, with the IN current read through Vmin
Vgnd   gnd_in 0 {vin} ac 1
Vmin   gnd_in in 0
Hmin   inoise 0 Vmin 1
Rmin   inoise 0 1g

Cw_in   in   0 2f $ wire estimate
Cw_iref iref 0 3f $ wire estimate

.control
set num_threads=1
save v(vdd) v(iref) v(in) i(vmin) i(vdd)

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------

* Each operating point leaves its current out of IN, in nA, in a variable,
* because every op opens a new plot.
alterparam d0a=0
alterparam d1a=0
alterparam d2a=0
alterparam d3a=0
alterparam d4a=0
reset
op
let x = i(vmin)*1e9
set i0 = "$&x"
let x = v(iref)
set vpin = "$&x"

alterparam d0a=1
reset
op
let x = i(vmin)*1e9
set ib0 = "$&x"
alterparam d0a=0
alterparam d1a=1
reset
op
let x = i(vmin)*1e9
set ib1 = "$&x"
alterparam d1a=0
alterparam d2a=1
reset
op
let x = i(vmin)*1e9
set ib2 = "$&x"
alterparam d2a=0
alterparam d3a=1
reset
op
let x = i(vmin)*1e9
set ib3 = "$&x"
alterparam d3a=0
alterparam d4a=1
reset
op
let x = i(vmin)*1e9
set ib4 = "$&x"
alterparam d4a=0
alterparam d5a=1
reset
op
let x = i(vmin)*1e9
set ib5 = "$&x"

* at code 32: half step steered away (H high), then quarter step on (Q high)
alterparam ha=1
reset
op
let x = i(vmin)*1e9
set ih = "$&x"
alterparam ha=0
alterparam qa=1
reset
op
let x = i(vmin)*1e9
set iq = "$&x"
alterparam qa=0

* code 36, where the dark current balances
alterparam d2a=1
reset
op
let x = i(vmin)*1e9
set i36 = "$&x"
let x = -i(vdd)*1e6
set idd36 = "$&x"

* IN compliance, 50 mV either side at code 36
alterparam vin=0.75
reset
op
let x = i(vmin)*1e9
set i36lo = "$&x"
alterparam vin=0.85
reset
op
let x = i(vmin)*1e9
set i36hi = "$&x"
alterparam vin=0.8

* code 63, then with the half step away too, which leaves the 400 nA source
alterparam d0a=1
alterparam d1a=1
alterparam d3a=1
alterparam d4a=1
reset
op
let x = i(vmin)*1e9
set i63 = "$&x"
alterparam ha=1
reset
op
let x = i(vmin)*1e9
set isrc = "$&x"
alterparam ha=0

let iin_code0_na  = $i0
let iin_code36_na = $i36
let iin_code63_na = $i63
let unit_na    = (iin_code0_na - iin_code63_na)/63
let bit0_na    = iin_code0_na - $ib0
let bit1_na    = iin_code0_na - $ib1
let bit2_na    = iin_code0_na - $ib2
let bit3_na    = iin_code0_na - $ib3
let bit4_na    = iin_code0_na - $ib4
let bit5_na    = iin_code0_na - $ib5
let bit0_units = bit0_na/unit_na
let bit1_units = bit1_na/unit_na
let bit2_units = bit2_na/unit_na
let bit3_units = bit3_na/unit_na
let bit4_units = bit4_na/unit_na
let bit5_units = bit5_na/unit_na
let half_na    = $ib5 - $ih
let quarter_na = $iq - $ib5
let source_na  = -$isrc
let compliance_na = max(abs($i36lo - $i36), abs($i36hi - $i36))
let iref_pin_v    = $vpin
let idd_code36_ua = $idd36

print iin_code0_na iin_code36_na iin_code63_na unit_na
print bit0_na bit1_na bit2_na bit3_na bit4_na bit5_na
print bit0_units bit1_units bit2_units bit3_units bit4_units bit5_units
print half_na quarter_na source_na compliance_na iref_pin_v idd_code36_ua
set unit = "$&unit_na"

* ----------------------------------------------------------------------------
* Settling after the major carry
* ----------------------------------------------------------------------------

* Code 31 to 32 at 10 ns and back at 30 ns. The current is settled once it
* stays within a quarter step of the level it holds at the end of the code.
alterparam d0a=1
alterparam d1a=1
alterparam d2a=1
alterparam d3a=1
alterparam d4a=1
alterparam d5a=0
reset
tran 2p 50n
let iin = i(vmin)*1e9
meas tran i32 avg iin from=28n to=30n
meas tran i31 avg iin from=48n to=50n
let band = $unit/4
let up32 = i32 + band
let dn32 = i32 - band
let up31 = i31 + band
let dn31 = i31 - band
meas tran t32a when iin=up32 cross=last from=10n to=30n
meas tran t32b when iin=dn32 cross=last from=10n to=30n
meas tran t31a when iin=up31 cross=last from=30n to=50n
meas tran t31b when iin=dn31 cross=last from=30n to=50n
let settle_up_ns = (max(t32a, t32b) - 10.05n)*1e9
let settle_down_ns = (max(t31a, t31b) - 30.05n)*1e9
let settle_ns = max(settle_up_ns, settle_down_ns)

* charge beyond the settled step in the first 1.5 ns after the change, and
* what still arrives from then until 20 ns
let qerr = integ(iin - i32)
meas tran qe0 find qerr at=10.05n
meas tran qe1 find qerr at=11.55n
meas tran qe2 find qerr at=20n
let step_charge_fc = (qe1 - qe0)*1e-9*1e15
let late_charge_fc = (qe2 - qe1)*1e-9*1e15
print settle_up_ns settle_down_ns settle_ns step_charge_fc late_charge_fc

* ----------------------------------------------------------------------------
* IN capacitance and current noise at code 36
* ----------------------------------------------------------------------------

alterparam d0a=0
alterparam d1a=0
alterparam d2a=1
alterparam d3a=0
alterparam d4a=0
alterparam d5a=1
reset
ac lin 1 100meg 100meg
let cin_ff = imag(i(vmin))/(2*pi*100e6)*1e15
print cin_ff

* Current noise into the virtual ground, weighted by one 8 ns window. The
* equivalent white density gives the same charge over that window.
noise v(inoise) Vgnd dec 20 1meg 1g
setplot previous
let f = frequency
let s2 = onoise_spectrum^2
let win = (sin(pi*f*8n)/(pi*f))^2
let q2 = integ(s2*win)
let noise_fc = sqrt(vecmax(q2))*1e15
let noise_pa_rthz = sqrt(vecmax(q2)/4n)*1e12
let noise_1mhz_pa = onoise_spectrum[0]*1e12
let noise_100mhz_pa = onoise_spectrum[40]*1e12
print noise_fc noise_pa_rthz noise_1mhz_pa noise_100mhz_pa
.endc

.end
