* ============================================================================
* vb_shift.spice          bootstrapped level shift onto the VB rail
* ============================================================================

* G follows A and GB its complement, both between VB - VDD and VB, so a pfet
* with its source on VB never sees more than VDD across its oxide. The low
* side is held by charge only. With A stopped both sides leak up to VB.
.subckt vb_shift VDD VSS VB A AB G GB

* input inverters
XINN   AB     A      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives XCGB in 0.05 ns
XINP   AB     A      VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.84 ps=3.84 $ twice XINN for equal edges
XDLN   AD     AB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XINN
XDLP   AD     AB     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.84 ps=3.84 $ twice XDLN for equal edges

* coupling capacitors, top plates on the VB side
XCG    G      AD     sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2                                            $ 21 fF, four times the gate load
XCGB   GB     AB     sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2                                            $ matches XCG

* restoring pair on VB
XRG    G      GB     VB     VB   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on the coupled nodes
XRGB   GB     G      VB     VB   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XRG

.ends vb_shift
