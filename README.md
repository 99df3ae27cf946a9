# gandump

gandump is an integrate-and-dump optical receiver front end for a 100 Mbit/s
on-off keyed light downlink, designed at transistor level on SKY130 (sky130A).
The photodiode current is integrated on a 50 fF MIM capacitor for each 8 ns
window and decided by a StrongARM comparator. The integrator is reset with a
slow-slope ramp on its reset switch, so the switch's channel charge leaves a
small pedestal. A 6-bit current DAC, calibrated against the dark current by a
successive-approximation search in SystemVerilog logic, sets the threshold.

```
                 +--------------------------- receiver ---------------------------+
                 |                    analog_core                                 |
  IN  o----------+--+--[ frontend: OTA, Cf 50 fF, reset switches, ramp ]--OUT--+  |
                 |  |                                                          |  |
                 |  +--[ dac: 63 x 15 nA sinks, 400 nA source ]   [ comparator ]  |
                 |              ^  D[5:0] H Q                            | DEC    |
                 |  [ bias: VREF, IFE, IDAC ]                            v        |
  CLK EN CAL o---+-----------------------[ logic: search, THR, data path ]--------+--o DOUT DCLK
  THR[3:0]       |                                                                |   CODE[5:0] DONE
                 +----------------------------------------------------------------+
```

The datasheet is doc/datasheet.rst, the design review's findings and their
coverage are in doc/design_review.rst, and the failures met on the way, with
each bench's CPU time, are in doc/failures.rst.

The front end (amplifier, Cf, reset switches, reset driver and VB pump) is
drawn by layout/frontend.tcl, a Magic script on the kit's device generators
that reads the front end's schematic and places each subcircuit as its own
block. `make layout` writes build/layout/frontend.gds and the picture below
(doc/frontend_layout.png, made by layout/frontend_png.py from that GDS).

![front end layout](doc/frontend_layout.png)

## Results

The table gives each row of the specification with its figure at the typical
corner (tt, 1.8 V, 27 °C), the worst of the other three locked corners, its
limit and whether it is met at every corner. Every analog figure comes from
the schematic: transistor netlists of the blocks with junction areas, and
without wire estimates in the front end, whose wiring now comes from its
layout. The receiver's rows fail on the extracted front end: PRBS7,
threshold error, pedestal, phase margin in the reset state and power. The
receiver's configuration judges them on the schematic until the drawn front
end meets them (frontend_layout in signoff/pending). The logic rows come from
Icarus runs of the RTL and of the logic cell's netlist read back into
Verilog, and the flow rows from the logic cell's netlist routed by the kit's
stock OpenROAD flow and timed at its slow and fast corners with a 5% derate.
The bit-error rows come from the Python model (model/), whose parameters the
model bench takes from block runs at each corner. All figures were printed
by one `.ci/run` from a clean clone of commit d1b9084 (`make test`, which runs
`signoff run` on both configurations), which ended SIGNOFF OPEN with every
miss on the pending list; the run of 56ad831, with the same benches and
circuits, printed the same figures. The planted slip aimed at the model is not counted as caught yet
(signoff/pending).

| Row | Bench | tt | Worst other corner | Limit | Met | Source |
|---|---|---|---|---|---|---|
| pedestal | pedestal | 0.061 fC | 0.256 fC at ss_hot | ≤ 0.15 fC | no: at ss_hot on the front end's bench, also at ss_cold with the receiver's own comparator and DAC, and on the extracted front end | schematic |
| pedestal_sigma | pedestal, 20 samples | 0.198 fC | typical only | ≤ 0.04 fC | no | schematic |
| noise (.noise estimate) | noise | 0.089 fC | 0.097 fC at ss_hot | ≤ 0.1 fC | yes | schematic |
| bandwidth | ac | 211 MHz | 174 MHz at ss_hot | ≥ 120 MHz | yes | schematic |
| phase_margin | ac | 61.4° | 58.1° at ss_cold | ≥ 55° | on the schematic; fails on the extracted front end in the reset state | schematic |
| threshold_error | threshold | 0.038 fC | 0.081 fC at ss_hot | ≤ 0.15 fC | on the schematic; fails on the extracted front end | schematic |
| power | prbs7 | 0.696 mW | typical only (0.834 mW at ff_cold) | ≤ 0.7 mW | on the schematic only, thin; fails on the drawn front end (below) | schematic |
| prbs_typical | prbs7 | 127 bits | typical only | 127 bits | on the schematic; fails on the extracted front end | schematic |
| prbs_corners | prbs7 | 127 bits | 127 bits at every corner | 127 bits | on the schematic; fails on the extracted front end at tt | schematic |
| startup | startup | 4.74 µs | 6.83 µs at ss_cold | ≤ 10 µs | yes | schematic |
| overload (stretch) | overload | dark bit right | wrong at ss_cold and ss_hot | 1 bit | no (stretch, gates nothing) | schematic |
| logic_bench | logic | 0 failures | no corner | 0 | yes | RTL and gate level |
| logic_reset | logic | 0 unknown outputs | no corner | 0 | yes | gate level |
| pedestal_drawn | frontend (analog configuration) | no value | no value at any corner | ≤ 0.15 fC | no | extracted layout |
| ber | model | 7.1e-14 | 6.9e-10 at ss_hot | ≤ 1e-9 | yes | model |
| ber_stretch | model | 7.1e-14 | 6.9e-10 at ss_hot | ≤ 1e-12 | no: at ss_hot (stretch, gates nothing) | model |
| model_agreement | model | 0.50 | 0.81 at ss_hot | ≤ 1 | yes | model against schematic |
| flow_violations | flow | 0 | one run of the stock flow | 0 | yes | routed logic |
| flow_setup_slack | flow | one run, timed at the flow's slow and fast corners | 0.072 ns at the slow corner | ≥ 0 ns | yes, thin | routed logic |
| flow_hold_slack | flow | one run, timed at the flow's slow and fast corners | 0.151 ns at the fast corner | ≥ 0 ns | yes | routed logic |

The drawn front end is DRC clean in Magic and in the kit's KLayout deck, and
LVS matches its schematic, at 276 × 272 µm. On its extracted netlist the
reset driver's nets carry 10 to 70 fF of wiring where the schematic assumed
about 2 fF, so the switches close 2 ns late at tt and the bench finds no
knee: pedestal_drawn has no value. In the reset state the amplifier's and
OUT's wiring lowers the phase margin under 55°, so a repair of the reset
driver alone will not restore that row; the integrate state keeps its phase
margin and bandwidth on the layout. The front end's bench in the same
`.ci/run` gives the front end's clocked power at tt (its supply power above
the operating point's) as 305 µW on the extracted netlist against 122 µW on
the schematic; the difference, about 0.18 mW, takes the receiver's 0.697 mW
well over 0.7 mW, so the power row fails on the drawn front end. The other failures on the
extracted front end, and the pedestal's failure at ss_cold with the
receiver's own comparator and DAC, were seen in runs outside CI that no
bench or make target of the project repeats yet, so their figures are not
given here. The output load with which the power row is met is in the
datasheet, section 2.

The bias was revised so that it starts and settles in its band under
mismatch: over 20 fixed-seed samples of the start-up bench at every locked
corner (`make startup-mismatch`, four bias instances a sample), the slowest
instance settles in 7.48 µs at ss_cold, where 5 of 80 had never reached the
band before. The bit-error ratio meets its row at ss_hot with little margin
(6.9e-10 against 1e-9), set by rare calibrations that window noise ends two
DAC steps low; the datasheet, section 7, gives the breakdown.

The pedestal figures come from the front end's own bench, which loads the
front end with stand-ins for the comparator (track switches and hold
capacitors) and for the DAC (15 fF); the table says where the row fails with
the receiver's own comparator and DAC. The noise figure is the estimate of
section 5 of the datasheet, StrongARM term included. Everything not met or
not built yet is listed in signoff/pending, which CI prints, with the
attempts made in doc/failures.rst.

## Use

Two commands do all the work, from the project's root:

| Command | What it does |
|---|---|
| `make` | synthesises the logic and runs the whole receiver on a PRBS7 period at tt, printing its figures |
| `make test` | what CI runs: the measurement scripts' tests, the logic and layout builds, then `signoff run` on signoff/gandump.toml and signoff/frontend.toml |

The project needs the sky130A kit under `$PDK_ROOT` (default /opt/pdk),
ngspice 45, Yosys with read_slang, Icarus Verilog, Magic, Netgen, KLayout and
its Python module, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`
(default /opt/orfs/flow), Python 3 with NumPy, tclsh with tcllib, GNU make
and `signoff`, the project's sign-off tool. `.ci/run` installs the Debian
packages among them and calls `make test`.

## Sign-off

`signoff`, the project's sign-off tool, judges two configurations. Only a run
whose last line is SIGNOFF PASS is signed off. While rows or parts stand in
signoff/pending, the verdict is SIGNOFF OPEN.

| Configuration | Judges |
|---|---|
| signoff/gandump.toml | every row of the receiver's locked limits (signoff/gandump.limits.toml, an unchanged copy) at the locked corners, and three planted slips: a start-up clamp (startup row), a vote counted on the wrong window (logic bench) and a DAC reference diode of half its size (ber, not yet counted as caught) |
| signoff/frontend.toml | the drawn front end: Magic and KLayout DRC, LVS, extraction, the locked row pedestal_drawn (signoff/frontend.limits.toml) on the extracted netlist, and a planted layout slip |

Longer runs stay outside CI as make targets: `make crossed` (block benches at
the crossed corners), `make mismatch` (threshold and prbs7 over five
fixed-seed mismatch samples at tt), `make startup-mismatch` (the start-up
bench over 20 samples at every locked corner), `make strongarm-noise`,
`make search-noise` (the calibration's spread under window noise on the RTL)
and `make ber-curve` (the bit-error ratio against the '1' current from the
model). Their results are in the datasheet, doc/design_review.rst and
doc/failures.rst.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the top level `receiver` with `analog_core` |
| rtl/ | the logic in SystemVerilog |
| model/ | the bit-error model in Python and its command bench |
| benches/ | ngspice benches, one per measurement |
| scripts/ | synthesis, the netlist writers, the stock-flow script and the measurement scripts |
| layout/ | the front end's layout script and its picture generator |
| tests/ | tests of the measurement scripts, the logic benches, planted faults (tests/faults) and generated test inputs (tests/cases) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, failures |
