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

## Results

The table gives each row of the specification with its figure at the typical
corner (tt, 1.8 V, 27 °C), its limit, whether it is met there, and where the
figure comes from. Every analog figure below comes from the schematic
(transistor netlists of the blocks, with junction areas and estimated wire
loads; no layout is drawn yet). The logic rows come from Icarus runs of the
RTL and of the logic cell's netlist read back into Verilog. All were printed by
`signoff sim signoff/gandump.toml BENCH --corner tt`, the same benches that
`make test` runs at every corner. The last column gives the worst of the
other three locked corners. A CI run from a clean clone (`.ci/run`) printed
the same figures and ended SIGNOFF OPEN, with every miss on the pending list.

| Row | Bench | tt figure | Limit | Met at tt | Other corners |
|---|---|---|---|---|---|
| pedestal | pedestal | 0.128 fC | ≤ 0.15 fC | yes | missed at ff_cold, 0.207 fC |
| pedestal_sigma | pedestal, 20 samples | 0.0198 fC | ≤ 0.04 fC | yes | typical only |
| noise (.noise estimate) | noise | 0.082 fC | ≤ 0.1 fC | yes | met, worst 0.099 fC at ss_hot |
| bandwidth | ac | 201 MHz | ≥ 120 MHz | yes | met, worst 218 MHz at ff_cold |
| phase_margin | ac | 58.8° | ≥ 55° | yes | met, worst 58.0° at ff_cold |
| threshold_error | threshold | 0.092 fC | ≤ 0.15 fC | yes | missed: no figure at ss_cold, 11.5 fC at ss_hot, 0.286 fC at ff_cold |
| power | prbs7 | 0.562 mW | ≤ 0.7 mW | yes | typical only (0.660 mW at ff_cold) |
| prbs_typical | prbs7 | 127 bits | 127 bits | yes | typical only |
| prbs_corners | prbs7 | 127 bits | 127 bits | yes | missed: 80 bits at ss_cold, 88 at ss_hot; 127 at ff_cold |
| startup | startup | 2.67 µs | ≤ 10 µs | yes | met, worst 4.30 µs at ss_cold |
| overload (stretch) | overload | dark bit right | 1 bit | yes | missed at ss_cold, ss_hot and ff_cold (stretch, gates nothing) |
| logic_bench | logic | 0 failures | 0 | yes | no corner |
| logic_reset | logic | 0 unknown outputs | 0 | yes | no corner |
| ber, ber_stretch, model_agreement | model | not built | | no | |
| flow_violations, flow_setup_slack, flow_hold_slack | flow | not built | | no | |

The threshold, prbs7 and overload benches run the whole receiver with the
logic as transistors (the synthesised netlist on sky130_fd_sc_hd). The noise
figure is an estimate from .noise, described in section 5 of the datasheet,
and it leaves out the StrongARM's own noise during evaluation. Everything not
met or not built yet is listed in signoff/pending, which CI prints.

## Use

Two commands do all the work, from the project's root:

| Command | What it does |
|---|---|
| `make` | synthesises the logic and runs the whole receiver on a PRBS7 period at tt, printing its figures |
| `make test` | what CI runs: the measurement scripts' tests, the logic build, then `signoff run signoff/gandump.toml` |

The project needs the sky130A kit under `$PDK_ROOT` (default /opt/pdk),
ngspice 45, Yosys with read_slang, Icarus Verilog, tclsh with tcllib, GNU make
and `signoff`, the project's sign-off tool. `.ci/run` installs the Debian
packages among them and calls `make test`.

## Sign-off

`signoff run signoff/gandump.toml` judges every row of the locked limits
(signoff/gandump.limits.toml, an unchanged copy) at the locked corners. Only a
run whose last line is SIGNOFF PASS is signed off. While rows or parts stand
in signoff/pending, the verdict is SIGNOFF OPEN.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the top level `receiver` with `analog_core` |
| rtl/ | the logic in SystemVerilog |
| benches/ | ngspice benches, one per measurement |
| scripts/ | synthesis, the netlist writers, and the measurement scripts |
| tests/ | tests of the measurement scripts, the logic benches, and generated test inputs (tests/cases) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, failures |
