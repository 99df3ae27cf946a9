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

RESULTS_TABLE

## Use

Two commands do all the work, from the project's root:

| Command | What it does |
|---|---|
| `make` | synthesises the logic and runs the whole receiver on a PRBS7 period at tt, printing its figures |
| `make test` | what CI runs: the measurement scripts' tests, the logic and layout builds, then `signoff run` on signoff/gandump.toml and signoff/frontend.toml |

The project needs the sky130A kit under `$PDK_ROOT` (default /opt/pdk),
ngspice 45, Yosys with read_slang, Icarus Verilog, Magic, Netgen, KLayout and
its Python module, tclsh with tcllib, GNU make and `signoff`, the project's
sign-off tool. `.ci/run` installs the Debian
packages among them and calls `make test`.

## Sign-off

`signoff`, the project's sign-off tool, judges two configurations. Only a run
whose last line is SIGNOFF PASS is signed off. While rows or parts stand in
signoff/pending, the verdict is SIGNOFF OPEN.

| Configuration | Judges |
|---|---|
| signoff/gandump.toml | every row of the receiver's locked limits (signoff/gandump.limits.toml, an unchanged copy) at the locked corners, and a planted start-up slip |
| signoff/frontend.toml | the drawn front end: Magic and KLayout DRC, LVS, extraction, the locked row pedestal_drawn (signoff/frontend.limits.toml) on the extracted netlist, and a planted layout slip |

Longer runs stay outside CI as make targets: `make crossed` (block benches at
the crossed corners), `make mismatch` (threshold and prbs7 over five
fixed-seed mismatch samples at tt) and `make strongarm-noise`. Their results
are in the datasheet and doc/design_review.rst.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the top level `receiver` with `analog_core` |
| rtl/ | the logic in SystemVerilog |
| benches/ | ngspice benches, one per measurement |
| scripts/ | synthesis, the netlist writers, and the measurement scripts |
| layout/ | the front end's layout script and its picture generator |
| tests/ | tests of the measurement scripts, the logic benches, planted faults (tests/faults) and generated test inputs (tests/cases) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, failures |
