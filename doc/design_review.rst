.. ============================================================================
.. design_review.rst       design review findings and their coverage
.. ============================================================================

=============
Design review
=============

1 Method
========

The plan was reviewed before design work by reviewers who had no part in it
and were given only the requirements and the plan. Each finding below was
shown with a failing case. Later readings added cases R1 to R4; R1 to R3
were checked against the built design where a part exists.

2 Findings
==========

The table below lists each finding with its severity, the fix taken into the
design, and the bench, check or run that covers it. Where the covering part is
not built yet, the entry says so, and signoff/pending lists the part.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The unit current follows the beta multiplier (1/R or 1/µR²). At
       ss_cold with high resistors it is 20 to 33% low, so the threshold at
       code 8 is 0.19 to 0.29 fC low and the '0' margin falls to 3.6 to 5.3σ.
       Measuring the error against the DAC's own step hid this.
     - high
     - The unit reference is a temperature-flat voltage (kit pnp, current-mode
       reference) across a kit resistor, so IDAC is 960 nA within ±3% over
       the locked corners in the bias bench. The threshold row is held to
       THR × 15 nA above the dark current, at codes 8 and 15.
     - ``bias`` bench (IDAC at each corner); ``threshold`` bench at every
       corner, which reads OUT at THR × 15 nA.
   * - 2
     - With the switch open the dark current rails OUT, so an ac or noise
       analysis measures a dead amplifier and the noise row passes.
     - high
     - Integrate-state ac and noise benches hold the operating point with a
       bench-only DC path across Cf (pole below 1 MHz) and fail unless IN is
       within 5 mV of VREF. Transient benches start with CLK high.
     - ``ac`` bench (the deck stops without a figure) and ``noise`` bench
       (its post step fails) when IN is more than 5 mV from VREF.
   * - 3
     - The transistor-level logic starts in an arbitrary state, and toggling
       EN restarts the bias for up to 10 µs, 1000 windows of a bench.
     - high
     - A CAL rising edge clears the search state synchronously. Whole-receiver
       benches start from EN and CLK high and raise CAL after three cycles.
       The EN reset is covered in Icarus.
     - ``threshold``, ``prbs7`` and ``overload`` benches; ``logic`` bench
       (gate-level reset test, CAL edge in mid-search).
   * - 4
     - A bias stuck at zero never moves, so "settled within 2% of its final
       value" reads 0 µs.
     - medium
     - Each bias output is judged against its design band after an EN step,
       1 µs and 1 ms supply ramps and a 20 ns EN glitch. If an output never
       enters its band, the run length is printed.
     - ``startup`` bench; a pinned mirror gate and a VREF pushed out of band
       were both run and printed the run length.
   * - 5
     - A StrongARM whose outputs reset low drives a NAND latch with its
       forbidden input at the CLK falling edge, when DEC is captured.
     - high
     - The latch holds DEC through the comparator's reset.
     - ``comparator`` bench (DEC held through reset); ``prbs7`` bench.
   * - 6
     - With CLK as the comparator clock, its reset at 2.0 ns kicks OUT and
       VREF 0.4 ns before integration starts.
     - medium
     - The comparator evaluates on an internal pulse of about 1 ns from the
       CLK rising edge, behind a track-and-hold that opens only while it
       decides. Its input pair is an lvt nfet. The comparator bench still
       shows 2.0 fC on INP and 1.1 fC on INN flowing 1.7 to 2.5 ns after
       the edge, so the kickback does not yet land 0.8 ns before the switch
       opens.
     - ``comparator`` bench (kickback in each phase); ``frontend`` bench
       (periodic pedestal).
   * - 7
     - With a pfet lvt pair (0.15 to 0.25 pF) and a 4 kΩ switch the reset loop
       has a 0.5 to 0.67 ns slowest mode and 45 to 53° of margin, and a
       2 µA bit leaves 0.3 to 1.3 fC.
     - high
     - An lvt nfet pair, with VREF at 0.8 V since finding 12. A wide switch of about 1 kΩ does
       the bulk of the reset and is drained before the minimum switch ramps.
       The phase-margin row takes the lower of the two states. PRBS7 ones
       alternate 2 µA and 0.25 µA. The slowest reset mode is 0.46 ns at tt
       with the minimum switch alone, above the 0.35 ns target, while the
       16 fC residual is 0.052 fC.
     - ``ac`` bench (both states); ``frontend`` bench (residual of a 16 fC
       bit); ``prbs7`` bench.
   * - 8
     - A ramp from VDD passes turn-off at 1.4 to 2.3 V/ns at ff_cold, so the
       pedestal is 0.19 to 0.24 fC.
     - high
     - Two-slope drive: a fast drop to 0.15 V above turn-off, then at most
       0.3 V/ns, stopping at a replica level, with the slope set by a bias
       current and a MIM capacitor.
     - ``frontend`` bench (pedestal, knee and ramp) at every corner and over
       20 mismatch samples. With the driver on VB (findings 12 and 18) the
       knee stands 0.31 to 0.33 V above turn-off and the ramp runs at 0.42
       to 0.50 V/ns; the pedestal misses at ss_hot (0.294 fC) and is listed
       in signoff/pending.
   * - 9
     - A half step that raises the search threshold ends the search one code
       low, 0.17 fC at tt.
     - medium
     - The search runs with a quarter step (3.75 nA) lower threshold and
       keeps its half-step bit, so it rounds to ±3.75 nA.
     - ``logic`` bench: dark currents 0.2 nA either side of five half-step
       boundaries, rising then falling, each checked to ±3.75 nA.
   * - 10
     - With Γ about 3.3 the reset term alone is 0.07 fC, and weighting the
       OTA's integrate-state noise with the window counts its start sample
       twice.
     - high
     - The estimate (datasheet section 5) counts the reset state once,
       frozen on Cin, the front end once at the end of the window, and
       weights only the DAC and bias noise by the window. The OTA's noise
       factor is 5.1, not 3: each lvt input device alone shows about 1.46
       in this kit's model. The estimate is 0.082 fC at tt and 0.099 fC at
       ss_hot.
     - ``noise`` bench.
   * - 11
     - The first plan's CPU table left out samples, the analog configuration
       and fault reruns, about 244 CPU-min against 240.
     - medium
     - The threshold bench reads OUT at the programmed threshold, the pedestal
       sample is one reset and one window, and faults aim at short benches.
     - CPU time of each bench at tt in doc/failures.rst.
   * - R1
     - Noise during the search: at ss_hot (0.085 fC per window, units 13.5 nA)
       a trial 0.65 step from the balance is wrong in 22% of single votes and
       12% of majorities, so the search can end 0.9 step low, 0.19 fC in all.
       Transient devices are silent, so the threshold row cannot see it.
     - high
     - The search keeps its majority of three. The spread of its result is
       measured on the RTL with a noisy comparator model, and the bit-error
       model weights each calibrated result by its share at the corner's
       own noise. Up-down tracking over 64 more windows halved the spread
       in a study but was not taken (doc/failures.rst, section 1.10).
     - ``make search-noise`` (1.06 half steps rms at 1.7 half steps of
       noise); ``model`` bench at every corner, which runs the noisy logic
       bench (ber met at every corner, 6.9e-10 at ss_hot).
   * - R2
     - A calibration started soon after enable runs on a bias that is not up
       and reports DONE; CAL already high at enable is ambiguous.
     - medium
     - CAL must rise at least 10 µs after EN (pin table of the datasheet).
       The CAL edge detector resets high, so CAL already high at enable
       starts nothing.
     - ``logic`` bench: CAL held high through enable, then checked that no
       search ran and DONE stayed low.
   * - R3
     - Pedestal, pedestal sigma, bandwidth and phase margin all bind on the
       extracted front end, but the plan puts only one row in the analog
       configuration, so a drawn circuit can miss 120 MHz while the
       schematic row passes.
     - high
     - The receiver's configuration takes the front end's extracted netlist
       for every bench once the drawn driver runs its reset, so all four rows
       and the 20 mismatch samples bind on the layout. The drawn front end's
       own configuration holds pedestal_drawn.
     - Partly built: the front end is drawn, DRC clean and LVS matched
       (signoff/frontend.toml), and the receiver's rows fail on its
       extracted netlist, so they are judged on the schematic. Listed in
       signoff/pending as ``frontend_layout`` and
       ``frontend:spec:pedestal_drawn``.
   * - R4
     - A code held after supply or temperature moves leaves the threshold
       off, as the pedestal, offsets and DAC current move.
     - medium
     - Datasheet, section 3.3: CAL is raised again after either moves.
     - No bench; a condition of use.
   * - 12
     - At ss_cold the minimum switch turns off at 1.44 V with its source at
       VREF = 0.7 V, so a 1.62 V gate leaves 0.18 V of drive; the periodic
       reset left 0.96 fC and a 16 fC bit −0.93 fC in the next window.
     - high
     - The switch gates swing to a rail VB pumped from CLK in the front end
       (VDD + 0.4 to 0.6 V), and VREF is 0.8 V. Every pfet with its source
       on VB has a gate that swings between VB and VB − VDD.
     - ``frontend`` bench at every corner (gate drive of both switches, VB
       level and ripple, residue after a 16 fC and a 160 fC bit);
       ``threshold`` and ``prbs7`` benches at every corner.
   * - 13
     - The pedestal bench released a reset that had settled at the operating
       point, and read 0.05 fC at ss_cold where periodic operation left
       0.96 fC.
     - high
     - The pedestal is read in periodic operation, at the release of a dark
       window that follows a 2 µA '1'. The receiver's pedestal rows take it
       from the front end's own bench.
     - ``frontend`` bench (``pedestal_fc``) at every corner and over 20
       mismatch samples; the drawn front end's ``pedestal_drawn`` row.
   * - 14
     - The noise estimate left out the StrongARM's evaluation noise.
     - high
     - The StrongARM term is estimated from .noise of the input pair at its
       evaluation bias, weighted by its integration time (datasheet section
       5), and checked once by a seeded transient.
     - ``noise`` bench at every corner; ``make strongarm-noise`` at tt and
       ss_hot (figures in the datasheet).
   * - 15
     - The ramp started at the CLK falling edge, so the window was 6.6 ns.
     - medium
     - The drop and ramp run late in the reset phase, and the minimum switch
       is off within 0.5 ns of the falling edge.
     - ``frontend`` bench (``window_ns`` and the event times) at every
       corner.
   * - 16
     - The OUT-side hold capacitor reconnected to OUT in the reset, putting
       18 fC into a reset with 0.3 ns left.
     - high
     - The OUT-side track switch closes about 1.3 ns after the CLK falling
       edge, after the minimum switch is off, so the amplifier absorbs it
       without moving the charge on IN.
     - ``prbs7`` bench, which prints OUT at a 0.25 µA '1' after a 2 µA
       '1' and after a '0' (``weak_after_strong_mv``,
       ``weak_after_zero_mv``), at every corner. At ss_cold on the
       schematic the '1' after a 2 µA '1' reads 20.8 mV above VREF against
       19.0 mV after a '0', and all 127 bits are right.
   * - 17
     - With the ramp inside the phase, the wide switch's release had too
       little time to drain through the minimum switch.
     - high
     - A dummy on IN, gated in antiphase to the wide switch, takes back its
       release. The reset schedule at ss_cold and ff_cold is in the
       datasheet.
     - ``frontend`` bench (event times, ``pedestal_fc``) at every corner.
   * - 18
     - A knee 0.15 V above turn-off left 59% of the drop's charge on IN.
     - high
     - The knee comes from a replica of the minimum switch, and the ramp
       from it takes about 1 ns. On the schematic the knee stands 0.31 to
       0.33 V above turn-off at the locked corners, a little under the
       0.35 V asked for.
     - ``frontend`` bench (knee above turn-off, ramp slope).
   * - 19
     - The noise budget did not close with the StrongARM term.
     - high
     - More degeneration in the OTA's mirror and longer cascodes. Γ ≤ 3 is
       out of reach because each lvt input device alone shows about 1.46 in
       this kit's model.
     - ``noise`` bench at every corner.
   * - 20
     - A pfet with its source on VB driven by 0-to-VDD logic sees 2.0 to
       2.6 V across its oxide.
     - high
     - Gates of such pfets swing between VB and VB − VDD through bootstrapped
       level shifts. The driver's shifts hold a level at dc with CLK low but
       not with CLK high, so the first edge after the operating point still
       puts 2.73 V (tt) to 2.95 V (ff_cold) across an oxide, and 2.08 V
       stays at ff_cold. Not closed; listed as ``frontend_oxide``.
     - ``frontend`` bench (largest gate-oxide and drain-source voltage of any
       device over the run) at every corner and at 1.98 V supply.

3 Crossed corners
=================

The locked corners move process, supply, temperature and passives together.
Each block's bench was also run once, outside CI, at four crossings within
the specification's ranges (benches/crossed.toml, ``make crossed``), on the
schematic as it stood with the front end's wire estimates, before the layout
replaced them. The bias bench was run there again after the bias was revised
for start-up under mismatch (``signoff sim benches/crossed.toml bias``). The
table gives what failed and where each case stands.

.. list-table::
   :header-rows: 1
   :widths: 22 14 40 24

   * - Corner
     - Block
     - Result
     - Disposition
   * - ss, 1.98 V, 0 °C, passives high
     - frontend
     - window 7.44 ns (plan 7.5 ns); gate oxide 3.05 V on the first edge
       and 2.06 V settled, drain-source 2.12 V
     - listed as ``crossed_frontend`` and ``frontend_oxide``
   * - ff, 1.62 V, 70 °C, passives low
     - frontend
     - pedestal 0.47 fC, knee 0.31 V above turn-off, a 16 fC bit leaves
       0.44 fC
     - listed as ``crossed_frontend``
   * - ss, 1.62 V, 27 °C, passives low
     - frontend
     - pedestal 0.61 fC, knee 0.20 V above turn-off, because the delays and
       the ramp follow the MIM corner and the replica does not
     - listed as ``crossed_frontend``
   * - ff, 1.98 V, 27 °C, passives high
     - frontend
     - window 6.88 ns; gate oxide 3.05 V on the first edge and 2.11 V
       settled
     - listed as ``crossed_frontend``
   * - passives low and high
     - bias
     - IDAC 1158 nA (+21%) and 791 nA (−18%) with the revised bias (1164
       and 794 nA before), as the unit current is a bandgap voltage over a
       kit resistor
     - listed as ``crossed_unit_current``; no trim pin exists
   * - all four
     - comparator
     - every decision right, delay at 1 mV 0.31 to 0.62 ns
     - none needed
   * - all four
     - dac
     - unit 14.84 to 14.85 nA against an ideal reference, bits within 1%
       of their weights
     - none needed

4 Not changed
=============

Two proposals were not taken. A reference-current pin or trim bits would
relieve the threshold row at code 15, but the pin list is fixed, so code 15
may stay out of reach without trim. Running the bit-error model at THR = 10
was not taken because the row is at the default code 8.
