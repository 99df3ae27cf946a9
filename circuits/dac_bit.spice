* ============================================================================
* dac_bit.spice           steering switch pair of one DAC cell
* ============================================================================

* D low sinks the cell current from IN, D high steers it to DUMP, which
* sits near IN, so the cell node hardly moves when the code changes.
.subckt dac_bit VDD VSS IN DUMP S D
Xinvn  DB   D    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xinvp  DB   D    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xon    IN   DB   S    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, little charge and cap on IN
Xaway  DUMP D    S    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
.ends dac_bit
