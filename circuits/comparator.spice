* ============================================================================
* comparator.spice        sampled StrongARM comparator with SR output
* ============================================================================

.subckt comparator VDD VSS CLK INP INN DEC

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* delay chain, CLK to the three enables
Xd1n  e1    CLK   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets about 0.18 ns a stage
Xd1p  e1    CLK   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets about 0.18 ns a stage
Xd2n  e2    e1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets about 0.18 ns a stage
Xd2p  e2    e1    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets about 0.18 ns a stage
Xd3n  ENBST e2    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets about 0.18 ns a stage
Xd3p  ENBST e2    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets about 0.18 ns a stage
Xd4n  e4    ENBST VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, short gap to hold end
Xd4p  e4    ENBST VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, short gap to hold end
Xd5n  ENHLD e4    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, short gap to hold end
Xd5p  ENHLD e4    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, short gap to hold end
Xd6n  e6    ENHLD VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets about 0.18 ns a stage
Xd6p  e6    ENHLD VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets about 0.18 ns a stage
Xd7n  ENEV  e6    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets about 0.18 ns a stage
Xd7p  ENEV  e6    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets about 0.18 ns a stage

* track gate, low from CLK rise until ENHLD falls
Xtn1  TRK   CLK   t1    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast fall opens the switches first
Xtn2  t1    ENHLD VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast fall opens the switches first
Xtp1  TRK   CLK   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xtp2  TRK   ENHLD VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* boost drive, high from CLK rise until ENBST falls
Xbn1  BSTB  CLK   b1    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the boost inverter
Xbn2  b1    ENBST VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the boost inverter
Xbp1  BSTB  CLK   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the boost inverter
Xbp2  BSTB  ENBST VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the boost inverter
Xbin  BST   BSTB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ two 6.5 fF boost caps
Xbip  BST   BSTB  VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ two 6.5 fF boost caps

* evaluate pulse, high from CLK rise until ENEV falls
Xgn1  PB    CLK   g1    VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives the pulse inverter
Xgn2  g1    ENEV  VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives the pulse inverter
Xgp1  PB    CLK   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the pulse inverter
Xgp2  PB    ENEV  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the pulse inverter
Xpn   P     PB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail gate and four resets
Xpp   P     PB    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail gate and four resets

* ----------------------------------------------------------------------------
* Sample and boost
* ----------------------------------------------------------------------------

* The inputs are held on MIM caps while the StrongARM evaluates, because
* its kickback (several fC) through the OTA output would otherwise shift
* the decision by tens of mV. The boost caps then lift both held inputs
* by about 0.15 V to speed up the lvt pair at a 0.7 V common mode.
Xswp  INP   TRK   HP    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ about 2 kohm at 0.7 V, 0.16 ns track
Xswn  INN   TRK   HN    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ about 2 kohm at 0.7 V, 0.16 ns track
Xchp  HP    VSS   sky130_fd_pr__cap_mim_m3_1 w=5   l=5   $ 50 fF, kT/C and kickback droop
Xchn  HN    VSS   sky130_fd_pr__cap_mim_m3_1 w=5   l=5   $ 50 fF, kT/C and kickback droop
Xcbp  HP    BST   sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ 6.5 fF, about 0.15 V of boost
Xcbn  HN    BST   sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ 6.5 fF, about 0.15 V of boost
Cw_hp HP    VSS   1f $ wire estimate
Cw_hn HN    VSS   1f $ wire estimate

* ----------------------------------------------------------------------------
* StrongARM
* ----------------------------------------------------------------------------

Xtail T     P     VSS   VSS  sky130_fd_pr__nfet_01v8     w=6  l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58  ps=13.16 $ switch only, the pair sets the current
Xinp  DM    HP    T     VSS  sky130_fd_pr__nfet_01v8_lvt w=14 l=0.25 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ 3.5 um2 for 4 mV offset sigma
Xinn  DP    HN    T     VSS  sky130_fd_pr__nfet_01v8_lvt w=14 l=0.25 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ 3.5 um2 for 4 mV offset sigma
Xlnm  OM    OP    DM    VSS  sky130_fd_pr__nfet_01v8_lvt w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt turns on early in the discharge
Xlnp  OP    OM    DP    VSS  sky130_fd_pr__nfet_01v8_lvt w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt turns on early in the discharge
Xlpm  OM    OP    VDD   VDD  sky130_fd_pr__pfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, output node load
Xlpp  OP    OM    VDD   VDD  sky130_fd_pr__pfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, output node load
Xrom  OM    P     VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, resets within 1 ns
Xrop  OP    P     VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, resets within 1 ns
Xrdm  DM    P     VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, resets within 1 ns
Xrdp  DP    P     VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, resets within 1 ns
Cw_p  P     VSS   2f   $ wire estimate
Cw_om OM    VSS   0.5f $ wire estimate
Cw_op OP    VSS   0.5f $ wire estimate

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------

* OM and OP see the same gate load in either latch state, so the latch
* adds no hysteresis to the decision.
Xism  S     OM    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on OM
Xipm  S     OM    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ switches early as OM falls
Xisp  R     OP    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on OP
Xipp  R     OP    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ switches early as OP falls
Xupd  DEC   OM    VDD   VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ hvt ignores the losing-side dip
Xupb  DECB  OP    VDD   VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ hvt ignores the losing-side dip
Xdnd  DEC   R     VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ overrides the keeper
Xdnb  DECB  S     VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ overrides the keeper
Xk1n  DEC   DECB  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
Xk1p  DEC   DECB  VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
Xk2n  DECB  DEC   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
Xk2p  DECB  DEC   VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper

.ends comparator
