* ============================================================================
* vb_pump.spice           boosted switch gate rail and cascode bias
* ============================================================================

.subckt vb_pump VDD VSS CLK NB VB VCAS

* ----------------------------------------------------------------------------
* Pump phases
* ----------------------------------------------------------------------------

XK1N   KA     CLK    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light load on CLK
XK1P   KA     CLK    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.84 ps=3.84 $ twice XK1N for equal edges
XK2N   KB     KA     VSS    VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ edge of 0.3 ns into the pump capacitor
XK2P   KB     KA     VDD    VDD  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice XK2N for equal edges
XK3N   KC     KB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XK2N
XK3P   KC     KB     VDD    VDD  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XK2P

* ----------------------------------------------------------------------------
* Charge pump
* ----------------------------------------------------------------------------

* Each pump node rests at V0, about VG less one threshold, and is lifted by
* VDD onto VB. Resting at V0 rather than at VDD keeps every oxide in the pump
* below VDD, and VB at about VDD + V0 less the load drop.
XCP1   PA     KB     sky130_fd_pr__cap_mim_m3_1 w=14 l=14                                              $ 0.4 pF, sets the load drop
XCP2   PB     KC     sky130_fd_pr__cap_mim_m3_1 w=14 l=14                                              $ matches XCP1
XNA    VDD    VG     PA     VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ refills PA within the 2 ns phase
XNB    VDD    VG     PB     VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matches XNA
XTA    VB     PB     PA     VB   sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ empties PA into VB within 0.5 ns
XTB    VB     PA     PB     VB   sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XTA

* reservoir
XCRES  VB     VSS    sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                              $ 2 pF, under 50 mV of ripple at ff

* clamp to VDD, and VDD's path into VB while the clock is stopped
XCL    VDD    VDD    VB     VB   sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds VB below VREF + 1.78 V at ff
XDC    VDD    VDD    VB     VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off while pumping

* ----------------------------------------------------------------------------
* Bias stacks
* ----------------------------------------------------------------------------

* VG, two nmos diodes on one unit current, less an lvt threshold in the
* pump: V0 rises where the switch needs more boost (slow, cold)
XBN    PBIAS  NB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, about 0.5 uA
XBP    PBIAS  PBIAS  VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos unit
XGP    VG     PBIAS  VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos unit
XGN1   VG     VG     VGM    VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times the density of XNA
XGN2   VGM    VGM    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=1    ad=0.15 as=0.15 pd=1.58 ps=1.58 $ sets V0
XCG    VG     VSS    sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                              $ 0.2 pF against the pump kicks

* VCAS, about half of VDD
XVP    VCAS   VCAS   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, under 1 uA
XVN    VCAS   VCAS   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, under 1 uA
XCV    VCAS   VSS    sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                              $ 0.2 pF against the cascode gate kicks

.ends vb_pump
