* ============================================================================
* ota.spice               folded-cascode integrator amplifier
* ============================================================================

.subckt ota VDD VSS INN INP OUT IFE

* ----------------------------------------------------------------------------
* Bias from IFE
* ----------------------------------------------------------------------------

* unit nmos, 10 uA; the reset driver mirrors IFE too
XNIFE  IFE  IFE  VSS  VSS  sky130_fd_pr__nfet_01v8     w=5    l=0.5  nf=1  ad=1.45  as=1.45  pd=10.6 ps=10.6  $ diode, IFE near 0.69 V
XNBP   BP   IFE  VSS  VSS  sky130_fd_pr__nfet_01v8     w=5    l=0.5  nf=1  ad=1.45  as=1.45  pd=10.6 ps=10.6  $ 10 uA into the pmos reference

* pmos reference, degenerated like the folding sources
XPBP   BP   BP   SBP  VDD  sky130_fd_pr__pfet_01v8     w=1.6  l=0.5  nf=1  ad=0.46  as=0.46  pd=3.98 ps=3.98  $ under 1/10 of XPA, whose drain sits lower
XRBP   VDD  SBP  VDD       sky130_fd_pr__res_high_po   w=0.35 l=14                                            $ 13.9k, 10x the source resistor

* pmos cascode bias
XNBPC  BPC  IFE  VSS  VSS  sky130_fd_pr__nfet_01v8     w=2.5  l=0.5  nf=1  ad=0.725 as=0.725 pd=5.58 ps=5.58  $ about 4 uA
XPBPC  BPC  BPC  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=1.3  nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ FB about 0.4 V below VDD

* nmos cascode bias
XPBNC  BNC  BP   SBNC VDD  sky130_fd_pr__pfet_01v8     w=1.5  l=0.5  nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58  $ about 5 uA
XRBNC  VDD  SBNC VDD       sky130_fd_pr__res_high_po   w=0.35 l=22                                            $ 22.9k, near the sources' drop
XNBNC  BNC  BNC  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=5    nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ BNC near 1.25 V

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

* tail, 95 uA in about 0.12 V of headroom
XNT    TAIL IFE  VSS  VSS  sky130_fd_pr__nfet_01v8     w=55   l=0.5  nf=11 ad=8.7   as=8.7   pd=63.5 ps=63.5  $ 11 units

* input pair, two separate halves for the common-centroid layout
XNIN   DB   INN  TAIL VSS  sky130_fd_pr__nfet_01v8_lvt w=40   l=0.15 nf=8  ad=4.64  as=5.8   pd=49   ps=61    $ gm 1.05 mS, gate 24 fF
XNREF  DA   INP  TAIL VSS  sky130_fd_pr__nfet_01v8_lvt w=40   l=0.15 nf=8  ad=4.64  as=5.8   pd=49   ps=61    $ matches XNIN

* cascodes on the pair, for the low ro of the short lvt devices
XNKB   FB   BNC  DB   VSS  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.2  nf=2  ad=0.725 as=1.45  pd=5.58 ps=11.2  $ matches XNKA
XNKA   FA   BNC  DA   VSS  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.2  nf=2  ad=0.725 as=1.45  pd=5.58 ps=11.2  $ small drain on the folding node

* ----------------------------------------------------------------------------
* Folding branches
* ----------------------------------------------------------------------------

* folding sources, 90 uA; 1.43k of degeneration drops 0.13 V
XPA    FA   BP   SPA  VDD  sky130_fd_pr__pfet_01v8     w=18   l=0.5  nf=4  ad=2.61  as=3.92  pd=19.2 ps=28.7  $ small drain on the folding node, for phase margin
XPB    FB   BP   SPB  VDD  sky130_fd_pr__pfet_01v8     w=18   l=0.5  nf=4  ad=2.61  as=3.92  pd=19.2 ps=28.7  $ matches XPA
XRPA   VDD  SPA  VDD       sky130_fd_pr__res_high_po   w=1.41 l=5                                             $ 1.43k
XRPB   VDD  SPB  VDD       sky130_fd_pr__res_high_po   w=1.41 l=5                                             $ matches XRPA

* folded cascodes, 40 uA
XPCA   X    BPC  FA   VDD  sky130_fd_pr__pfet_01v8     w=7    l=0.2  nf=2  ad=1.02  as=2.03  pd=7.58 ps=15.2  $ matches XPCB
XPCB   OUT  BPC  FB   VDD  sky130_fd_pr__pfet_01v8     w=7    l=0.2  nf=2  ad=1.02  as=2.03  pd=7.58 ps=15.2  $ L 0.2 for gain, short for the folding pole

* cascoded mirror
XNCA   X    BNC  YA   VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58 ps=8.58  $ matches XNCB
XNCB   OUT  BNC  YB   VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58 ps=8.58  $ L 0.5 for output resistance

* The mirror's 3.7k resistors carry most of its noise current, and the
* short devices above them keep the gate load on X small, so the mirror
* pole stays near 2 GHz.
XNA    YA   X    SA   VSS  sky130_fd_pr__nfet_01v8     w=1.8  l=0.15 nf=1  ad=0.522 as=0.522 pd=4.18 ps=4.18  $ small gate for the mirror pole
XNB    YB   X    SB   VSS  sky130_fd_pr__nfet_01v8     w=1.8  l=0.15 nf=1  ad=0.522 as=0.522 pd=4.18 ps=4.18  $ matches XNA
XRA    SA   VSS  VSS       sky130_fd_pr__res_high_po   w=0.35 l=3                                             $ 3.7k, 0.15 V at 40 uA
XRB    SB   VSS  VSS       sky130_fd_pr__res_high_po   w=0.35 l=3                                             $ matches XRA

* ----------------------------------------------------------------------------
* Bias decoupling
* ----------------------------------------------------------------------------

* The reset steps kick these high-impedance lines through the cascode gates,
* and their slow recovery moves the tail and IN during the window.
XCIFE  IFE  VSS  sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                                         $ 0.47 pF
XCBP   BP   VDD  sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                                         $ 0.47 pF, as XCIFE
XCBPC  BPC  VDD  sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                                         $ 0.47 pF, as XCIFE
XCBNC  BNC  VSS  sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                                         $ 0.47 pF, as XCIFE

.ends ota
