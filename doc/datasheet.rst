.. ============================================================================
.. datasheet.rst           gandump receiver datasheet
.. ============================================================================

========================================
gandump integrate-and-dump receiver
========================================

1 Description
=============

gandump is an optical receiver front end for a 100 Mbit/s on-off keyed
light downlink, built at transistor level on SKY130. The photodiode current is
integrated on a 50 fF MIM capacitor for each bit, and a StrongARM comparator
decides the bit at the end of the window. The integrator is reset with a
slow-slope ramp on the reset switch's gate, so that the switch's channel
charge leaves a small, well-matched pedestal. A 6-bit current DAC on the
summing node sets the decision threshold. It is calibrated against the
photodiode's dark current by a successive-approximation search in the logic,
and the threshold pins then place the threshold a number of 15 nA steps above
the dark current.

2 Pins
======

The pins of the ``receiver`` subcircuit are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 8 78

   * - Pin
     - Dir
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, 0 to 70 °C
   * - IN
     - in
     - photodiode cathode, held at VREF (0.8 V); photocurrent leaves IN
   * - CLK
     - in
     - 100 MHz bit clock; the 2 ns high phase is the reset
   * - EN
     - in
     - high enables the bias; low powers it down and resets the logic
   * - CAL
     - in
     - a rising edge starts a calibration with the photodiode dark; CAL must
       rise at least 10 µs after EN, and CAL already high at enable starts
       nothing; section 3.3 says when to raise it again
   * - THR[3:0]
     - in
     - threshold in 15 nA steps above the dark current, default 8
   * - DOUT
     - out
     - decided bit, changes at the CLK falling edge
   * - DCLK
     - out
     - buffered CLK; DOUT is valid at its rising edge
   * - CODE[5:0]
     - out
     - calibration result; 36 out of reset
   * - DONE
     - out
     - high once a calibration has finished and its code is applied

The power row of the specification (0.7 mW or less at tt, 1.8 V, 27 °C) is
met on the schematic with the outputs loaded as in the prbs7 bench: DOUT and
DCLK each by one kit flip-flop input (sky130_fd_sc_hd__dfrtp_1, on the same
supply) and 5 fF, and CODE and DONE unloaded. The figure is thin, and more
load on DCLK, which switches at 100 MHz, adds C·VDD²·f, about 3 µW for each
10 fF at 1.8 V.

3 Operation
===========

3.1 Bit timing
--------------

Each bit takes one clock period. The events are listed below, counted from
the CLK rising edge, as simulated at tt on the schematic by the front end's
bench (benches/frontend.sp, run as
``signoff sim signoff/gandump.toml pedestal --corner tt``) and the
comparator's bench.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Time, ns
     - Event
   * - 0
     - the comparator's track switches open and the StrongARM evaluates its
       held inputs
   * - 0.31
     - both reset switches close, their gates pulled towards VB
   * - 0.41
     - decision latched on DEC
   * - 0.5
     - new DAC code, during a calibration only
   * - 0.60
     - the minimum switch's gate PHI reaches VB
   * - 1.01
     - the wide switch opens, and the dummy on IN takes back its charge
   * - 1.13
     - the comparator's VREF-side track switch closes
   * - 1.47
     - PHI drops fast towards the knee
   * - 1.66
     - PHI at the knee, 0.33 V above the switch's turn-off, then ramps at
       0.50 V/ns
   * - 2.0
     - CLK falls; DEC is captured into DOUT and the search
   * - 2.13
     - the minimum switch is off and integration starts (a window of
       7.87 ns)
   * - 3.3
     - the comparator's OUT-side track switch closes, after the minimum
       switch is off, so its held charge does not reach IN
   * - 10.0
     - next sample

The gates of the reset switches swing to VB, a rail pumped from CLK inside
the front end, which stands 0.41 to 0.47 V above VDD at the locked corners
with 25 to 45 mV of ripple. The minimum switch then has at least 0.46 V of
gate drive left above its turn-off at every locked corner.

The receiver is simulated from an operating point with CLK high, or from a
supply ramp, because an operating point with CLK low leaves VB below its
stated range and raises the supply power.

3.2 Threshold
-------------

A fixed 400 nA source feeds IN and the DAC sinks 15 nA units from it. A code
bit at 1 steers its units away from IN, so a higher code is a higher threshold
current. A bit is decided '1' when the photocurrent exceeds
15 nA × D + 7.5 nA × H − 552.5 nA, where D is the 6-bit code and H the
half-step bit.

3.3 Calibration
---------------

A rising CAL edge is synchronised to CLK and clears the search state. The
search decides seven bits, the six code bits and the half step, from the top.
Each trial takes four windows: the first after a code change belongs to the
old code, and the other three are a majority vote. During the search the
threshold is a quarter step (3.75 nA) lower, so the search rounds to the
nearest half step. The result is applied with THR added (saturating at 63),
and DONE rises with it, 32 cycles after the CAL edge. D, H and Q leave their
own flip-flops, loaded with the next code, so the code settles within the
reset phase.

A calibration sets the threshold for the supply and temperature at which it
ran. CAL must be raised again after either has moved.

Window noise spreads the result, because a vote near the balance point can be
wrong. The spread was measured on the RTL with a comparator model that adds
Gaussian noise to each decision (``make search-noise``, 2000 calibrations at
each of nine balance points over one half step). The table gives the worst
standard deviation of the result over those points.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Window noise, half steps
     - Spread, half steps
     - Spread, fC
   * - 1.0
     - 0.71
     - 0.040
   * - 1.7 (ss_hot)
     - 1.06
     - 0.059

At 1.7 half steps of noise, 12.7% of calibrations end a DAC step or more low.
The bit-error model of section 7 carries this spread.

3.4 Reset schedule at the slow and fast corners
-----------------------------------------------

The reset phase must close within the 2 ns high phase at every corner. The
table gives the front end bench's event times at ss_cold (1.62 V, 0 °C, slow
devices, high resistors and capacitors) and ff_cold (1.98 V, 0 °C, fast
devices, low resistors and capacitors), counted from the CLK rising edge, on
the schematic.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Event or figure
     - ss_cold
     - ff_cold
   * - both switches close, ns
     - 0.48 and 0.50
     - 0.23 and 0.24
   * - PHI at VB, ns
     - 0.79
     - 0.50
   * - wide switch opens, ns
     - 1.24
     - 0.89
   * - drop starts, ns
     - 1.80
     - 1.34
   * - knee, ns
     - 1.90
     - 1.60
   * - knee above turn-off, V
     - 0.33
     - 0.31
   * - ramp, V/ns
     - 0.42
     - 0.46
   * - minimum switch off, ns
     - 2.43
     - 2.01
   * - window, ns
     - 7.57
     - 7.99
   * - gate drive above turn-off, wide and minimum switch, V
     - 0.62 and 0.56
     - 1.10 and 1.08
   * - VB above VDD, V, and ripple, mV
     - 0.47 and 25
     - 0.43 and 45
   * - periodic pedestal, fC
     - −0.093
     - 0.143

The periodic pedestal above comes from the front end's own bench, which
loads the front end with stand-ins for the comparator (track switches and
hold capacitors) and for the DAC (15 fF). With the receiver's own comparator
and DAC the pedestal row of the specification also fails at ss_cold, in a
run of the analog core on the schematic that no bench of the project
repeats yet.

At ss_cold the wide switch's release has 0.56 ns to drain through the
minimum switch before the drop starts, and the minimum switch opens 0.43 ns
after CLK falls, inside the 0.5 ns allowed. At ff_cold the same phase ends
0.01 ns after CLK falls. The knee stands 0.31 to 0.33 V above turn-off,
a little under the 0.35 V that the plan asks for.

4 Blocks
========

The receiver is made of the blocks below, each one subcircuit in one file.

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Block
     - File
     - Contents
   * - bias
     - circuits/bias.spice
     - beta multiplier with start-up and enable; current-mode bandgap core
       giving VREF (0.8 V), IFE (10 µA) and IDAC (960 nA from
       res_generic_nd)
   * - frontend
     - circuits/frontend.spice, ota.spice, reset_driver.spice,
       vb_pump.spice, vb_gate.spice, vb_shift.spice
     - folded-cascode OTA with an lvt nfet pair, 50 fF MIM Cf, wide and
       minimum lvt reset switches and a release dummy on IN, reset driver
       with replica knee and stop levels, VB charge pump with its clamp,
       reservoir and cascode bias, bootstrapped level shifts for the gates
       on VB
   * - comparator
     - circuits/comparator.spice
     - lvt track-and-hold on 50 fF MIM capacitors with a boost and track
       switches driven from VB, StrongARM with an lvt pair, latch that holds
       DEC through the reset
   * - dac
     - circuits/dac.spice, dac_bit.spice
     - six binary-weighted steering sinks of 2 × 20 µm units, half-step and
       quarter-step cells, 400 nA source
   * - logic
     - rtl/, built into build/logic/logic.spice
     - CAL synchroniser, search, threshold code, DAC code registers and
       data path on sky130_fd_sc_hd, 152 cells

5 Noise estimate
================

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise figure is an estimate from .noise, made by
benches/noise.sp and scripts/noise.tcl. The charge sampled at the end of a
window, referred to IN, is taken as four terms that add in power:

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Term
     - Source
   * - reset
     - Cin² times the reset-state noise of IN against VREF, every device,
       frozen on Cin when the switch opens
   * - OTA
     - (Cin + Cf)² times the integrate-state noise of IN against VREF from
       the front end's devices, one sample at the end of the window
   * - current
     - the DAC and bias devices' noise at OUT against VREF, turned into a
       current on Cf and weighted by the window,
       4 Cf² sin²(πfT) with T = 8 ns
   * - comparator
     - Cf² times the noise that the comparator's own devices leave on its
       hold capacitors while they track
   * - StrongARM
     - Cf² times the input pair's noise referred to its input, from .noise
       with the StrongARM held at its evaluation bias, weighted by its
       integration time T\ :sub:`i` as an integrator, sinc²(f T\ :sub:`i`)

Cin and Cf are measured at the corner from ac runs in the integrate state.
Noise is referred to VREF because the comparator decides against VREF, so
slow VREF noise common to the reset and the sample cancels. The StrongARM
has no DC state during its evaluation, so the bench runs one decision at
balance, holds every node of the StrongARM at the voltage it passes through
halfway, and analyses that state with .noise. T\ :sub:`i` is the time from
the pair's drains leaving VDD (their mean through 0.98 VDD) to the latch
taking over (the mean of its outputs through 0.9 VDD). The
photodiode's shot noise is left to the bit-error model.

The StrongARM term was checked once by a seeded transient
(``make strongarm-noise``): trrandom sources sized from the same .noise drive
the pair while a small input ramp is swept, and the input-referred sigma is
fitted to the flip probability. The run gave 0.551 ± 0.037 mV at tt against
0.510 mV from the estimate (ratio 1.08), and 0.621 ± 0.043 mV at ss_hot
against 0.544 mV (ratio 1.14), on the schematic.

6 Mismatch
==========

The whole receiver was run over five fixed-seed mismatch samples at tt
(``make mismatch``, the threshold and prbs7 benches with ``--samples 5``), on
the schematic as it stood with the front end's wire estimates (5 fF on IN
and OUT, 2 fF on PHI, PHW and PHD), before the layout replaced them. The
table gives the nominal run and the range over the samples.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Nominal
     - Five samples
   * - PRBS7 bits right
     - 127
     - 127 in every sample
   * - power, mW
     - 0.700
     - 0.686 to 0.742 (sigma 0.022); three of five above the 0.7 mW limit
   * - threshold decisions at ±0.15 fC, codes 8 and 15
     - right
     - right in every sample
   * - threshold error from the held inputs, fC
     - 0.018
     - 0.056 to 0.537 (sigma 0.19)
   * - OUT less VREF at a 0.25 µA '1' after a 2 µA '1', mV
     - 22.3
     - 24.1 to 29.7
   * - the same after a '0', mV
     - 22.5
     - 22.8 to 28.4

The threshold error read from the held inputs misses the 0.15 fC limit in
some samples, while the decisions 0.15 fC either side of the threshold were
right in all of them. The held inputs include the comparator's own offset
(sigma 4.9 mV in its bench, about 0.25 fC at OUT), which the calibration
takes up, so under mismatch that reading overstates the error. The decisions
bound the error below 0.15 fC in every sample.

The bias was started over 20 fixed-seed mismatch samples at every locked
corner (``make startup-mismatch``, schematic). Each sample holds four bias
instances with their own draws, one for each start-up case of the startup
bench. The table gives the slowest instance's time until every output is in
its band (VREF 0.75 to 0.85 V, IFE 7 to 13 µA, IDAC 864 to 1056 nA).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Corner
     - Slowest of 80 instances, µs
   * - tt
     - 5.20
   * - ss_cold
     - 7.48
   * - ss_hot
     - 6.47
   * - ff_cold
     - 4.83

Sigma of VREF over 40 instances is 7.5 mV at ss_hot, so both band edges
stand about 4.5 sigma away.

7 Bit-error ratio
=================

The bit-error ratio is judged on a model (model/ber.py) whose parameters the
``model`` bench takes from block runs at each corner: the charge per unit of
photocurrent, the pedestal and the residue that a bit leaves in the next
window, the window noise of section 5, the comparator offset and the DAC
currents. The pedestal, the residue and the charge per current come from a
short run of the analog core with its own comparator and DAC
(benches/model/chain.sp), and the DAC currents are scaled to the bias's own
IDAC at the corner, because the DAC bench feeds the DAC from an ideal
reference. Each bit's sampled charge at IN is the window times
the net current, plus the pedestal and the residue of the previous bit. Its
error probability is a Gaussian tail against the window noise, with the
bit's own shot noise added, and is weighted by the share of each calibrated
result from the noisy logic bench of section 3.3 (20000 seeded
calibrations at the corner's noise). The figure is the worst bit of a PRBS7
period with every '1' at 0.25 µA and every '0' at 20 nA.

The model is checked against the transistors on a 64-bit PRBS7 run of the
analog core (ones alternating 2 µA and 0.25 µA, zeros at 20 nA, DAC code 36
with the half step). The agreement figure is the largest per-bit difference
of sampled charge over the larger of 0.1 fC and 5% of the charge. The table
gives both figures at each corner from the model bench (``signoff sim
signoff/gandump.toml model --corner C``, the run that CI makes), with the
window noise and unit current that the model took.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Bit-error ratio
     - Agreement
     - Window noise, fC
     - Unit current, nA
   * - tt
     - 7.1e-14
     - 0.50
     - 0.089
     - 14.78
   * - ss_cold
     - 1.5e-15
     - 0.74
     - 0.083
     - 14.97
   * - ss_hot
     - 6.9e-10
     - 0.81
     - 0.097
     - 14.09
   * - ff_cold
     - 1.0e-16
     - 0.70
     - 0.083
     - 15.32

The ratio at ss_hot meets its 1e-9 limit with little margin and misses the
stretch limit of 1e-12. It is set by the rare calibrations that window noise
ends two DAC steps low. Result 71 (in half steps) came out of 0.09% of the
20000 seeded calibrations, against 75 most often, and leaves a per-bit error
of 6.6e-7, which alone gives 5.9e-10 of the figure. A refinement of the
search by up-down tracking (section 3.3 and doc/failures.rst, section 1.10)
would remove such outcomes and was not taken.

The '1' current at which the ratio reaches 1e-9 and 1e-12 is given below
(``make ber-curve``, model, one run at each corner). The ratio does not fall monotonically
with the '1' current, because a strong '1' leaves more residue on the next
'0'.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Corner
     - 1e-9
     - 1e-12
   * - tt
     - 199 nA
     - 212 nA
   * - ss_cold
     - 198 nA
     - 213 nA
   * - ss_hot
     - 202 nA
     - not reached, the lowest ratio is 5.9e-10
   * - ff_cold
     - 196 nA
     - 208 nA

8 Logic layout
==============

The logic cell's own netlist is placed and routed by the kit's stock
OpenROAD flow (``make flow``, scripts/flow.tcl) on sky130_fd_sc_hd, and
timed at the flow's slow (ss_100C_1v60) and fast (ff_n40C_1v95) corners with
a 5% derate. Both libraries lie beyond the 0 to 70 °C range, on the
pessimistic side, because the kit has none at 1.62 V and 70 °C. The
interface is constrained as listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Pins
     - Constraint
   * - CLK
     - 10 ns, high for the first 2 ns
   * - DEC
     - arrives at most 0.4 ns after the CLK rising edge, captured at the
       falling edge
   * - D, H, Q
     - settled before the CLK falling edge, 5 fF each
   * - DOUT
     - against CLK, 0.5 ns setup and 1.0 ns hold for the DCLK buffer, 2 fF
   * - EN, CAL, THR, CODE, DONE
     - static, not timed

The routed cell is 69.6 × 69.6 µm with 49% utilisation and has no routing
or antenna violation. The worst setup slack is 0.072 ns at the slow corner,
on the DAC code pins, and the worst hold slack 0.151 ns at the fast corner
(``flow`` bench, the run that CI makes). The setup margin is thin, and about
0.15 ns of the path is the port buffer that the flow chose.

