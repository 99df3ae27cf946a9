.. ============================================================================
.. failures.rst            design failures, causes and fixes
.. ============================================================================

========
Failures
========

1 Design failures
=================

Each failure met while the blocks were brought up at tt is listed with its
cause and the fix taken. The figures come from the block benches named in
each entry, on the schematic.

1.1 Bias
--------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Mirror copies gave 17 to 29% less current per µm than intended.
     - Single wide devices (W 20.8 µm, W 4 µm) sit in another model bin than
       the W 2 µm unit, with a different narrow-width threshold shift.
     - Every copy is a whole multiple of one W 2 µm L 4 µm finger.
   * - IDAC 12% high at ff_cold with res_high_po resistors.
     - The sheet spread of high_po (±13.8%) plus its width bias.
     - The reference resistors are res_generic_nd (W 0.5 µm), which keeps
       IDAC within ±2.6% over the locked corners in the bias bench. Part of
       this comes from the nd width tracking the FET corner in the kit's
       corner files.
   * - IDAC mismatch sigma of 14% in eight samples.
     - A tap divider on the error amplifier's inputs doubled its offset.
     - The amplifier inputs go to the core nodes directly, with a larger
       lvt pair in its own well (a VDD bulk starved its tail at 1.62 V).
   * - The start-up pushed 5 nA into the amplifier output at 70 °C.
     - A short sense sink with DIBL nearly matched the sensing pfet.
     - The sensing pfet is twice the sink.
   * - Start-up overshoot: IFE 75 µA and supply 176 µA.
     - A current push into the amplifier output, with the mirror gate lagging.
     - A floor current from the beta multiplier plus a clamp on the amplifier
       output that releases once the core current passes about 60%.
   * - Start-up took 13 to 14 µs with the floor current alone.
     - About 60 nA of error current had to slew the amplifier output across
       its dead zone.
     - The clamp above. Left on permanently it leaked 3 nA and moved IDAC by
       2.6%, so the sense node releases it.
   * - Reference loop margin 46 to 50° with a 0.45 pF compensation capacitor.
     - Removing the tap divider raised the loop gain.
     - 1 pF compensation, 63 to 67° over the corners.
   * - IDAC readings jumped by ±6% in the start-up bench.
     - Trapezoidal integration at 0.1 µs steps rang point to point on the
       diode nodes.
     - The bias benches use Gear integration.

1.2 Front end
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - OTA DC gain 41 dB.
     - The short lvt input pair alone sets the output resistance.
     - Cascodes on the pair and standard pfet folding sources (higher Early
       voltage), 58 dB.
   * - Reset-state phase margin 49°.
     - Slow internal poles at the folding and mirror nodes.
     - Short standard pfet cascodes and smaller mirror gates, 56.5°.
   * - OTA noise factor 6.5.
     - Folding sources and the mirror add their own thermal noise.
     - Source resistors on them bring it to 5.1. Each lvt input device alone
       shows a factor of about 1.46 in this kit's model, so the plan's
       Γ ≤ 3 cannot be reached with this topology.
   * - Reset-driver mirrors off by up to 2×.
     - Narrow devices do not scale with width.
     - All driver mirrors are whole multiples of one unit device.
   * - The local copy of VREF for the replica collapsed to 0.4 V.
     - Replica currents exceeded the follower's 2 µA tail.
     - A matching sink from the same mirror takes them, so the follower
       carries no net load.
   * - A 1 pF tail capacitor left a 0.12 fC settling tail.
     - It added a slow mode to the reset loop.
     - Removed.
   * - The wide switch pulsed on at the CLK falling edge.
     - One delayed edge reached its gate logic before the other.
     - CLKB is a third input of the NOR.
   * - Holding the wide switch gate at 0.6 V raised the pedestal.
     - That level settled too slowly.
     - The wide switch gate goes to VSS.
   * - Pedestal 0.19 to 0.23 fC with a fast drop to 0.15 V above turn-off and
       a 0.3 V/ns ramp.
     - With the switch across Cf, IN has about 3.7× lower impedance than OUT,
       so the channel charge drains into IN rather than OUT. A run with a
       charge-free switch leaves only 0.003 fC.
     - The fast drop stops 0.25 V above turn-off and the ramp is slower
       (0.13 V/ns), giving 0.145 fC at tt. Integration then starts 1.4 ns
       after CLK falls instead of 0.5 ns.
   * - The pedestal moved by ±0.05 fC with the sampling time.
     - Reset steps kicked the bias lines.
     - 0.47 pF decoupling on IFE and the OTA bias lines.
   * - Reset driver power 40 µW.
     - Replica, follower and delay currents.
     - Reduced to 31 µW.

1.3 Comparator
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A StrongARM behind a 1 kΩ source decided +1 mV wrongly.
     - About 10 fC of kickback through 1 kΩ is some 50 mV, and the 2 pF VREF
       moved by 3 mV.
     - lvt sample switches and 50 fF MIM hold capacitors, open only while the
       comparator decides.
   * - A NAND latch on the StrongARM outputs added hysteresis.
     - Its gate load depended on the latch state.
     - Equal-load inverters, then set and reset drivers with a keeper.
   * - Delay 0.6 to 0.9 ns.
     - The hold capacitors dropped 100 to 150 mV during evaluation.
     - 6.5 fF boost capacitors lift both held inputs by about 0.15 V, and the
       latch nfets are lvt, giving 0.38 ns (the plan's 0.25 ns is not met).
   * - Tried and not kept: nfet precharge of the discharge nodes, wider
       sample switches, a reset of the tail node.
     - They broke the 1 mV decision, added 0.8 to 2.7 mV of offset from
       unequal charge injection, or raised the delay to 0.48 ns.
     - Left out.

1.4 DAC
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Unit mismatch sigma 3.5% with 0.42 × 20 µm units.
     - The kit's threshold mismatch grows at narrow width.
     - 2 × 20 µm units, 1.45% in 20 samples.
   * - Series-stacked long units were noisier above 1 MHz.
     - Their internal nodes add noise at high frequency.
     - Single 20 µm units.
   * - The sink drains put 19 to 32 fF on IN.
     - Every unit's drain sat on IN.
     - lvt cascodes, biased from their own pfet-fed replica (a gate on the
       sink line left the sinks in triode); 0.5 pF on that bias keeps its
       noise off IN. IN now carries 12.9 fF.
   * - Settling took 5 to 7 ns with a 35 µA pulse from VDD into IN.
     - The steered-away node swung by 0.4 V.
     - Steered current comes from a node held near 0.72 V by a
       0.42 × 2 µm diode.

1.5 Integration
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The prbs7 bench did not finish in 30 minutes at tt.
     - 1700 ns with the logic's 2200 transistors at a 0.1 ns maximum step,
       about 18 ms per Newton iteration.
     - KLU in the transient benches (a third off the matrix time) and a 1 ns
       maximum step; prbs7 now takes 817 s at tt.
   * - The threshold and overload benches failed with "vector calibrated is
       not available", and a decision read back as a level.
     - In ngspice's control language ``let x = a > b`` redirects the output
       to a file named ``b``.
     - Comparisons in ``let`` use ``gt`` and ``lt``.
   * - The noise spectra were 85 MB a file.
     - Every logic transistor adds noise vectors, although the bench forces
       the logic's outputs.
     - The receiver's analog blocks form the subcircuit ``analog_core``, which
       the ac, noise and pedestal benches drive directly.
   * - The noise post step read the wrong plot, and found no device.
     - ngspice numbers its noise plots globally, and in signoff's
       compatibility mode joins noise vector names with dots.
     - ``setplot previous`` after each .noise, and both name forms in
       scripts/noise.tcl.
   * - DAC mismatch would have read as pedestal in the mismatch samples.
     - With the DAC at the balance code a few nA remain on IN, and they
       differ in every sample.
     - The pedestal bench takes the net current from OUT's slope after the
       release and removes it from the switch opening on.
   * - In the whole sign-off run the threshold, overload and prbs7 rows
       over every corner stopped with "logic has no schematic", while the
       same benches ran under ``signoff sim`` at one corner.
     - Rows whose corners change the supply make signoff read the ports of
       every cell that a bench holds, and the logic cell named its netlist
       only under ``netlist``.
     - The logic cell's generated netlist is its ``schematic``.
   * - The integrator bandwidth fell from 576 MHz on the block bench to
       201 MHz in the receiver.
     - The comparator's hold capacitors put about 75 fF on OUT.
     - None needed at tt (limit 120 MHz); the row now runs with the real
       comparator.

1.6 Boosted reset and the corners
---------------------------------

The failures below were met while the reset gates were moved to the pumped
rail VB and the rows were brought to every locked corner. The figures come
from the benches named, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With VREF at 0.8 V the old pedestal bench read −1.31 fC at tt and
       6.26 fC at ss_cold in periodic operation.
     - The reset did not settle in the phase once it started from a full
       window.
     - The switch gates swing to VB, and the pedestal is read in periodic
       operation by the front end's own bench.
   * - The ac bench read 1086 MHz of bandwidth at ss_cold.
     - The level shifts on VB hold no level at dc, so the comparator's
       OUT-side track switch stood in a different state at each corner, and
       VB itself does not exist without a clock.
     - The ac and noise benches hold VB at VDD + 0.4 V and set the track
       gates as they stand in each state.
   * - The ac bench gave no value at tt in its third state (both switches
       closed).
     - In reset, PHI comes from a level shift with no level at dc, so the
       operating point failed gmin and source stepping, and the transient
       operating point that ngspice fell back to left IN 430 mV from VREF.
     - The bench holds PHI at VB through 1 Ω in the reset states, and fails
       unless IN is within 5 mV of VREF after each state's operating point.
   * - Holding PHW at VB in that state drew about 150 µA.
     - It fought the driver's own pull-down.
     - The bench holds the wide switch's enable instead.
   * - Phase margin 52.9° at ss_cold and 54.1° at ss_hot with the minimum
       switch alone.
     - The wide folding sources' drains loaded the folding node.
     - Folding sources halved to 18 µm in four fingers: 58.1° at ss_cold.
   * - Then the overload bench's dark bit was wrong at tt.
     - The narrower sources sat lower in their mirror and carried about
       77 µA instead of 84 µA.
     - The pmos reference is narrowed to 1.6 µm to match.
   * - Threshold error 0.31 fC at tt and a wrong decision at code 8 once the
       new front end and comparator were merged.
     - Numerical: the whole-receiver benches ran a 0.5 ns maximum step with
       ngspice's default truncation tolerance, and a core bench at the same
       step put the dark sample 2.6 mV high.
     - trtol = 1 in the threshold bench (twice the CPU); reltol = 1e-4
       gave the same figure at 2.4 times the CPU.
   * - Threshold error 0.286 fC at ff_cold.
     - The bench read OUT − VREF, while the comparator decides on its held
       inputs, which the two track switches' unequal charge offsets by 4 mV
       (OUT is driven by the amplifier, VREF by 2 pF). The calibration takes
       up that offset, so the decisions one step either side were right.
     - The threshold bench reads the held inputs 50 ps after the StrongARM's
       tail switches on: 0.036 fC at code 8 and 0.067 fC at code 15 at
       ff_cold.
   * - The first window after a 21-code jump read 6 mV low.
     - With IN at 0.8 V, DUMP sat 80 mV away, so the steered nodes swung and
       the DAC took 6.3 ns to settle.
     - A longer DUMP diode (L 2 to 4 µm): settling 3.05 ns at tt and
       0.001 fC of late charge.
   * - The DAC showed the old operating code for one cycle at the end of a
       search.
     - The final trial left the DAC one cycle before the operating register
       took the result.
     - The DAC keeps the final trial until the operating register holds it;
       the logic bench checks the code after each search (24 failures on
       the old logic, none now).
   * - The comparator evaluated before its track switches opened, with
       −4.8 mV of offset.
     - The VB gate drive opened the switches later than the evaluation
       pulse started.
     - The evaluation waits on a delayed CLK.
   * - A floating StrongARM tail node moved the held input HN.
     - The tail node T kept charge from the previous decision.
     - T is pulled to VDD in the reset, with a larger boost (10.6 fF) to make
       up for the slower reset.

1.7 Rows still missed
---------------------

Two rows stay missed on the schematic after the attempts below, and stand
in signoff/pending with their best figures. The power row was missed by
0.02 µW after the attempts below, and is met (0.697 mW at tt) since the wire
estimates left the front end's schematic, which is thin: three of five
mismatch samples exceed it (datasheet section 6), and on the extracted
front end the front end's clocked power is 305 µW at tt against 122 µW on
the schematic (front end bench, clean-clone ``.ci/run``), so the row is
missed on the drawn front end. Each attempt was run on the front end's own
bench (``frontend``, which gives both pedestal rows) or the prbs7 bench, on
the schematic.

The pedestal, limit 0.15 fC at every corner:

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Attempt
     - Figure
     - Outcome
   * - Release dummy XSD swept in width against the wide switch, with the
       first VB driver.
     - 0.58 of XSW gave −0.146 fC at ss_cold and 0.151 fC at ss_hot; 0.061
       at tt.
     - Kept. With the amplifier's later folding sources the same driver
       reads 0.121 at tt, 0.021 at ss_cold, 0.242 at ss_hot and 0.136 at
       ff_cold, and with the wire estimates taken out of the schematic once
       the front end was drawn, 0.063, 0.093, 0.294 and 0.143.
   * - Driver split into starved delay stages, replica levels and a PHI
       drive, with the current sources on a filtered copy of NB.
     - 0.295 fC at tt, 0.752 at ss_hot.
     - Not kept. The driver's current sources had kicked IFE by 11 mV in
       every reset, which had taken about 0.4 fC off the pedestal at every
       corner. Without the kick the minimum switch's own charge shows in
       full, because IN drains with a time constant of 0.4 to 0.8 ns.
   * - On that driver: the dummy at 0.42 and 2.3 µm, the drop stage at 20
       and 60 µA, the ramp's steepening device at L 0.25 to 1.5 µm, a wider
       knee replica, and the wide switch opened 0.6 ns after the CLK rise.
     - tt and ss_hot in fC: 0.26 and 0.94; 0.62 at ss_hot; 0.24 and 0.56;
       0.50 and 0.96; 0.31 to 0.27 at tt; 0.27 at tt; 0.31 and 0.52.
     - Not kept. At ss the drop starts about 1.85 ns after the CLK rise, so
       the knee stands only about 0.06 V above turn-off. A dummy on IN
       driven by a ramp complementary to PHI is the next candidate.

The pedestal's mismatch sigma, limit 0.04 fC over 20 samples at tt:

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Attempt
     - Figure
     - Outcome
   * - The driver as merged.
     - 0.204 fC.
     - The driver's switched current sources hang on NB, the IFE line that
       biases the amplifier. Their kick moves the amplifier's bias, and with
       it its mismatch-dependent offset, while the switch turns off.
   * - The split driver above, after its oxide fixes.
     - 0.113 fC.
     - Not kept (pedestal above).
   * - The split driver with its current sources on NB through
       50 kΩ and 0.5 pF, which takes the kick from 11 mV to 0.4 mV.
     - 0.058 fC.
     - Not kept, because the pedestal rose to 0.75 fC at ss_hot. What
       remains correlates with the turn-off time and the knee and stop
       levels.
   * - On that driver: leakers on the ramp and drop cascode nodes, and one
       wide replica in place of the 100 minimum copies of the stop level.
     - 0.086 fC; 0.050 fC in 5 samples.
     - Not kept.

Power, limit 0.7 mW at tt (prbs7 bench):

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Attempt
     - Figure
     - Outcome
   * - Amplifier folding sources halved to 18 µm, for the phase margin.
     - 0.706 to 0.700 mW.
     - Kept; still 0.02 µW over.
   * - StrongARM tail at 3 µm and its pulse inverter at half size.
     - Comparator 77.0 to 72.7 µW.
     - Not kept: the delay at 1 mV rose from 0.414 to 0.451 ns at tt and
       from 0.631 to 0.677 ns at ss_cold.
   * - The amplifier's pmos reference at 5 µA.
     - About 9 µW less.
     - Not kept: phase margin 48.7° at ss_cold.
   * - The split driver above, with fewer devices.
     - 150 µW of clocked power at tt against 121 to 128 µW.
     - Not kept. Every switched node of the comparator and the driver draws
       current only on its edges (under 0.1 µA in the quiet part of the
       window), so the cut must come from switched capacitance.

1.8 Layout
----------

The failures below were met while layout/frontend.tcl was brought to DRC
clean and LVS matched, and the last ones on the extracted netlist
(parasitic capacitance only): alone on the front end's bench
(``signoff sim signoff/frontend.toml frontend``), and, in the last row,
inside the whole receiver.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The MIM generator refused small capacitors.
     - Sides under 2 µm need ``wmin 1 lmin 1``, and LVS then may swap the
       plates of a small MIM.
     - The parameters are passed, and a MIM's top plate is found by its
       contact.
   * - DRC errors capm.11 and capm.2b, and also met3.6 and via2 spacing.
     - Metal3 ran close to MIM plates; short metal3 pieces and via2 where
       pins of one net met from both sides of a channel.
     - Metal3 keeps 1.34 µm from every MIM plate; the other errors were
       cleared in the wiring scheme, and both DRC decks are now clean.
   * - A gate was left floating, and in some floorplans IN was shorted to
       OUT.
     - A metal3 pin bridged to Cf's metal4 IN bar, and Cf's OUT plate pin
       on metal4 crossed that bar.
     - Such pins turn to metal3 just outside the channel.
   * - Floorplan patterns of the form NAME:N:K were never matched.
     - A greedy pattern read the wrong name, so those devices fell into
       spare rows.
     - The name is read up to the first colon.
   * - VB sagged to 1.84 V on the extracted netlist.
     - The level-shift nodes PULL_G, PULL_GB and STALL_G ran 90 to 130 µm
       across the driver.
     - The shifts sit beside their loads: VB 2.03 V at tt.
   * - On the extracted netlist the switches close 2 ns late at tt, PHW
       peaks at 0.30 V and PHI at 1.34 V against a turn-off level of
       1.43 V, and the bench finds no knee.
     - The driver's nets carry 10 to 70 fF of wiring where the schematic
       assumed about 2 fF. Its minimum gates, long-L stages and starved
       stages on 3 to 5 fF MIMs slow down several times, and the level
       shift's coupling ratio and VCAS's weak bias fail first.
     - Not fixed. Four floorplans of a split driver gave windows of 6.60 to
       6.77 ns and pedestals of 0.09 to 1.97 fC at tt. A driver sized for
       the wiring (larger gates, 21 to 36 fF timing MIMs, a 44 fF shift
       capacitor) found every event on the extracted netlist at tt, but
       with a 7.19 ns window, VB 0.22 V above VDD, a 1.65 fC pedestal and
       twice the clocked power, because PHI's 31 fF of wiring slows its
       ramp to 0.14 to 0.20 V/ns; it also raised the schematic pedestal at
       ss_hot to 0.549 fC, so it was not kept. The driver must be drawn as
       small blocks with short nets and sized for what remains; listed in
       signoff/pending.
   * - With the driver's wiring removed, the amplifier's own wiring still
       gave a pedestal of 0.9 to 1.2 fC.
     - 10 to 16 fF on the folding and mirror nodes (FA, FB, X, DA, DB). On
       the schematic, 5 fF on each moves the pedestal from 0.012 to
       0.022 fC and 10 fF to 0.12 fC.
     - Not fixed: the amplifier must tolerate about 15 fF on those nodes,
       or be drawn tighter.
   * - With the receiver on the extracted front end, PRBS7, the threshold
       error, the pedestal, the power and the phase margin in the reset
       state fail; the integrate state keeps its phase margin and
       bandwidth.
     - The wiring of the two rows above: the driver's for the timing and
       the clocked power, the driver's and the amplifier's for the
       pedestal, and the amplifier's and OUT's for the phase margin in the
       reset state.
     - Not fixed. A repair of the reset driver alone will not restore the
       phase margin. Listed in signoff/pending as ``frontend_layout``.

1.9 Bias under mismatch
-----------------------

The start-up bench was run over 20 fixed-seed mismatch samples at each
locked corner (``make startup-mismatch``). Each of its four cases is a bias
instance with its own mismatch draw, so a run holds 80 instances.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - VREF settled at 0.727 to 0.750 V, under its 0.75 V band edge, in 5
       of 80 instances at ss_cold. 16 of 20 samples failed at ss_hot, 1 at
       tt and 5 at ff_cold, and the bench printed the run length (1041 µs).
     - The nominal VREF stood 28 mV (ss_cold) and 13 mV (ss_hot) inside
       its band with a mismatch sigma of 17 mV. R3 (res_generic_nd,
       +1.42e-3/K) gave VREF 7.4% of drift over 0 to 70 °C while the unit
       current stayed flat. The amplifier's input pair and the core's
       sources gave most of the sigma.
     - 24 emitters in the ΔVBE branch, a W 40 L 8 input pair, a W 3 L 6
       mirror finger, R1/R2 = 8 so that IDAC takes part of the drift, and
       a 2 pF compensation capacitor. Sigma of VREF is 7.5 mV at ss_hot,
       and every instance settles within 7.5 µs at every corner.
   * - With a lower R1, some instances parked with VREF near 0.3 V and the
       start-up clamp released. One front end bench sample at ss_cold had
       shown VREF at 0.31 V before.
     - The clamp was released at the floor current, 39% of nominal at
       ss_cold, where the pnps do not conduct and the amplifier follows
       its own offset.
     - The clamp is released from VREF, which tracks the core voltage, at
       55 to 70% of nominal. The planted clamp slip now reads 172 µs at
       ss_cold.

1.10 Logic timing and calibration noise
---------------------------------------

The logic was taken through the kit's stock OpenROAD flow
(``make flow``, scripts/flow.tcl) and its search was run with a noisy
comparator model on the RTL (``make search-noise``).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Setup slack −1.044 ns at the slow corner (ss_100C_1v60, 5% derate)
       on D[0], which must settle before CLK falls.
     - The code passed through the select logic and a mux after its
       registers (1.27 ns), behind 0.76 ns of clock tree and 0.79 ns of
       clock-to-Q.
     - D, H and Q come from their own flip-flops, loaded with the next
       code, and synthesis keeps Q apart from the search flag it
       duplicates. Slack is +0.072 ns. A dfrtp_4 for these registers gave
       −0.066 ns, because its clock-to-Q at the slow corner is longer, and
       was not kept.
   * - The flow's own final report gave +1.98 ns of slack on the same
       path.
     - After global routing the stock flow rewrites the clock without its
       2 ns high phase, so the falling edge moves to 5 ns.
     - A hook reads the SDC again after global routing. The flow's report
       and the script's own timing of each corner then agree.
   * - The logic bench passed with a slip that counts the first decision
       after a code change, which belongs to the old code, as a vote.
     - With noiseless decisions the two votes on the new code always win.
     - The bench reruns its dark currents with the old-code decision and
       the first new-code decision inverted at each code change. The slip
       gives 13 failures (tests/faults/stale_vote.patch).
   * - Under window noise the calibrated threshold spreads by up to 1.06
       half steps rms (0.059 fC) at 1.7 half steps of noise, the ss_hot
       estimate, and 12.7% of calibrations end a DAC step or more low.
     - A majority of three is wrong often near the balance point, and the
       search cannot undo a wrong step.
     - Not changed. The bit-error model takes the spread from the same
       noisy bench and meets its row at every corner. Up-down tracking over
       64 more windows with the rounded mean as the result brought the
       spread to 0.503 half steps (0.028 fC) in a study, but it grew the
       logic from 145 to 329 cells and every whole-receiver bench by 64
       windows at each corner, so it was not taken into the product.

1.11 Bit-error model
--------------------

The model bench (``model``, python3 -m model.bench) was brought up one
corner at a time on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Single bits of the 64-bit transistor run were up to 0.6 fC (tt) and
       1.4 fC (ff_cold) away from a run at a 20 ps step.
     - The trapezoidal rule at a 0.1 ns step limit rings on the clock and
       reset edges.
     - Gear integration at the same step, within 0.04 fC of the 20 ps run
       at tt and at half its CPU time.
   * - Agreement 1.57 at tt and 1.84 at ff_cold, with the model a near
       constant 0.12 to 0.17 fC above the transistors on small bits.
     - The model took its pedestal from the front end's bench, whose
       comparator stand-in samples differently: the pedestal at the sample
       is −0.059 fC there and −0.182 fC on the analog core at tt.
     - The charge at the comparator (pedestal, residue and charge per
       current) comes from a short run of the analog core with its own
       comparator and DAC (benches/model/chain.sp), with a stimulus of its
       own. Agreement is now at most 0.81 at every corner.
   * - The model's unit current was 14.84 nA at every corner.
     - The DAC bench feeds the DAC from an ideal 960 nA reference, while
       the bias's IDAC is 911 nA at ss_hot.
     - The model runs the bias bench and scales every DAC current by IDAC
       over 960 nA. The bit-error ratio at ss_hot rose from 7.2e-11 to
       6.9e-10, against 1e-9.
   * - The planted DAC reference slip (tests/faults/dac_reference_units.patch)
       is not counted as caught. It fails ber at tt (0.188) and ss_hot
       (0.070) in the faulted copy.
     - At ss_cold the faulted copy's noise bench finds IN 30.5 mV from VREF
       at its operating point and stops, because the doubled units unbalance
       the DAC at the held code. The model bench then gives no value there,
       and signoff counts a run without a value as no catch.
     - Not fixed. A slip that moves the model without upsetting the DAC
       balance at the held code is still to be found; listed in
       signoff/pending.

2 Bench CPU time
================

The CPU time of each CI bench at its slowest corner is listed below, as
ngspice's total analysis time on one thread (model loading not included),
or for a command bench the CPU time it reports. The figures come from one
``.ci/run`` on a clean clone, on the schematic, except the extracted front
end's, which comes from the run before it. Every bench that did not change
took about 1.8 times the CPU time of the same bench in a run two revisions
earlier on this machine (ac 33 s against 18 s), so the figures vary with the
machine's load.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 58

   * - Bench
     - Slowest corner
     - CPU, s
     - Content
   * - prbs7
     - ff_cold
     - 1733
     - whole receiver with the logic as transistors, calibration and 127 bits
   * - threshold
     - ff_cold
     - 951
     - whole receiver, calibration and six windows at codes 8 and 15, with
       trtol = 1
   * - model
     - tt
     - 471
     - front end, noise, comparator, DAC and bias benches, a short run and
       64 PRBS7 bits of the analog core, and 20000 calibrations of the noisy
       logic bench
   * - overload
     - ff_cold
     - 382
     - whole receiver, calibration, a 20 µA bit and a dark bit
   * - flow
     - none
     - about 210
     - the logic through the stock OpenROAD flow on two threads, and its
       timing at the slow and fast corners (from its bring-up run, as the
       flow's CPU time is not logged)
   * - pedestal
     - tt
     - 81
     - front end in periodic operation; 21 runs at tt with the samples
   * - frontend (extracted)
     - ss_cold
     - 60
     - drawn front end alone in periodic operation
   * - noise
     - tt
     - 53
     - ac and .noise runs and one StrongARM decision
   * - ac
     - tt
     - 33
     - ac runs in three states
   * - startup
     - ff_cold
     - 24
     - four start-up cases of the bias
   * - logic
     - none
     - not timed
     - Icarus runs of the RTL, the gate level and the reset test, a few
       seconds of wall time

In that run the receiver's configuration took 47.5 minutes of wall time on
8 cores (269 CPU-minutes): 34 minutes for its rows, which the prbs7 bench at
ff_cold bounds, and 13 minutes for its planted faults, of which the DAC
reference slip reruns the model bench at every corner. The front end's
configuration comes after it. The next clean-clone run, with that slip
listed in signoff/pending, exited 0 with both configurations SIGNOFF OPEN
and took 55 minutes of wall time (301 CPU-minutes): 36.5 minutes for the
receiver's rows, 15 minutes for its planted faults and about 4 minutes for
the front end's configuration. The clean-clone run of d1b9084, with the same
benches and circuits, took 22.6 minutes of wall time (129 CPU-minutes): 15.7
minutes for the receiver's rows, 5.3 minutes for its planted faults and about
1.6 minutes for the front end's configuration. The wall time of CI therefore
follows the machine's load by more than a factor of two, and at the load of
the 55-minute run it is over 45 minutes. Shorter whole-receiver benches or a
cheaper planted slip for the model would bring it under that at any load.
