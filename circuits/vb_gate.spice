* ============================================================================
* vb_gate.spice           switch gate driver from 0 to VB
* ============================================================================

.include vb_shift.spice

* Y is VB while A is high and VSS while A is low. Both output devices are
* cascoded, because Y swings further than any oxide may see. The pfet
* cascode's gate needs a bias of 0.7 to 1.0 V on VCAS. Never tie it to VREF:
* its gate charge kicks that line at every edge of Y.
.subckt vb_gate VDD VSS VB VCAS A Y

XSH    VDD    VSS    VB     A      AB     G      GB     vb_shift

* pull-up
XPU    YP     GB     VB     VB   sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VB in 0.2 ns into 10 fF at ss_cold
XPC    Y      VCAS   YP     VB   sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice XPU, so YP follows a falling Y

* pull-down
XNC    Y      VDD    YN     VSS  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1  $ three times XND, so YN follows a rising Y
XND    YN     AB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, a slower fall keeps both cascodes in bounds

.ends vb_gate
