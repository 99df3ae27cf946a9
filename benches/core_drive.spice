* ============================================================================
* core_drive.spice        enable and DAC code for analog_core benches
* ============================================================================

* The logic's state at an operating point is arbitrary, so benches of the
* analog blocks drive the DAC code themselves, at the dark balance that a
* calibration finds: code 36 with the half step.
.subckt core_drive VDD EN DEC D0 D1 D2 D3 D4 D5 H Q
Ren      VDD EN  1k
Cdec     DEC 0   2f $ stand-in for the logic's flip-flop input
Rd0      D0  0   1k
Rd1      D1  0   1k
Rd2      D2  VDD 1k
Rd3      D3  0   1k
Rd4      D4  0   1k
Rd5      D5  VDD 1k
Rh       H   VDD 1k
Rq       Q   0   1k
.ends core_drive
