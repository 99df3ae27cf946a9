* ============================================================================
* comparator.spice        sampled StrongARM comparator with SR output
* ============================================================================

.include vb_gate.spice

.subckt comparator VDD VSS CLK INP INN DEC VB VCAS

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* delay chain
Xd1n  e1    CLK   VSS   VSS  sky130_fd_pr__nfet_01v8    w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets the stage delay
Xd1p  e1    CLK   VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets the stage delay
Xd2n  e2    e1    VSS   VSS  sky130_fd_pr__nfet_01v8    w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets the stage delay
Xd2p  e2    e1    VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets the stage delay
Xd3n  ENBST e2    VSS   VSS  sky130_fd_pr__nfet_01v8    w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets the stage delay
Xd3p  ENBST e2    VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets the stage delay
Xd4n  e4    ENBST VSS   VSS  sky130_fd_pr__nfet_01v8    w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets the stage delay
Xd4p  e4    ENBST VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets the stage delay
Xd5n  e5    e4    VSS   VSS  sky130_fd_pr__nfet_01v8    w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets the stage delay
Xd5p  e5    e4    VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets the stage delay
Xd6n  e6    e5    VSS   VSS  sky130_fd_pr__nfet_01v8    w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets the stage delay
Xd6p  e6    e5    VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets the stage delay
Xd7n  ENEV  e6    VSS   VSS  sky130_fd_pr__nfet_01v8    w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets the stage delay
Xd7p  ENEV  e6    VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets the stage delay
Xd8n  e8    ENEV  VSS   VSS  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xd8p  e8    ENEV  VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xd9n  ENX   e8    VSS   VSS  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xd9p  ENX   e8    VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* Both track signals fall through the same two-high stack on the CLK
* edge, so the two switches open together and inject alike.

* VREF-side track, low from CLK rise until ENX falls
Xtn1  TRN   CLK   t1    VSS  sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ opens both switches alike
Xtn2  t1    ENX   VSS   VSS  sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ opens both switches alike
Xtp1  TRN   CLK   VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xtp2  TRN   ENX   VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* OUT-side track, low from CLK rise until e8 falls after CLK falls. Its
* switch closes 0.9 to 2.1 ns after CLK falls (1.3 ns at tt), once the
* integrator's minimum switch is off, so the integrator takes the charge
* of the last sample in its integrate state.
Xon1  TRP   CLK   o1    VSS  sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ opens both switches alike
Xon2  o1    ENX   VSS   VSS  sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ opens both switches alike
Xon3  TRP   e8    VSS   VSS  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xop1  o2    e8    VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ in series with Xop2 and Xop3
Xop2  TRP   CLK   o2    VDD  sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xop3  TRP   ENX   o2    VDD  sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* switch gates from 0 to VB
XGN   VDD   VSS   VB    VCAS  TRN  GN  vb_gate
XGP   VDD   VSS   VB    VCAS  TRP  GP  vb_gate

* The StrongARM waits for CLKD, because the VB drivers take about 0.18 ns
* to open the switches and an earlier evaluation kicks OUT and VREF through
* them.
Xc1n  c1    CLK   VSS   VSS  sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches the switch drivers
Xc1p  c1    CLK   VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches the switch drivers
Xc2n  CLKD  c1    VSS   VSS  sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches the switch drivers
Xc2p  CLKD  c1    VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches the switch drivers

* boost drive, high from CLKD rise until ENBST falls
Xbn1  BSTB  CLKD  b1    VSS  sky130_fd_pr__nfet_01v8    w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the boost inverter
Xbn2  b1    ENBST VSS   VSS  sky130_fd_pr__nfet_01v8    w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the boost inverter
Xbp1  BSTB  CLKD  VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the boost inverter
Xbp2  BSTB  ENBST VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the boost inverter
Xbin  BST   BSTB  VSS   VSS  sky130_fd_pr__nfet_01v8    w=0.6  l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ the fall is not timed
Xbip  BST   BSTB  VDD   VDD  sky130_fd_pr__pfet_01v8    w=2.4  l=0.15 ad=0.7  as=0.7  pd=5.38 ps=5.38 $ lifts both held inputs early

* evaluation pulse, high from CLKD rise until ENEV falls
Xgn1  PB    CLKD  g1    VSS  sky130_fd_pr__nfet_01v8    w=1.5  l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58 $ drives the pulse inverter
Xgn2  g1    ENEV  VSS   VSS  sky130_fd_pr__nfet_01v8    w=1.5  l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58 $ drives the pulse inverter
Xgp1  PB    CLKD  VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the pulse inverter
Xgp2  PB    ENEV  VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the pulse inverter
Xpn   P     PB    VSS   VSS  sky130_fd_pr__nfet_01v8    w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail gate and five resets
Xpp   P     PB    VDD   VDD  sky130_fd_pr__pfet_01v8    w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail gate and five resets

* ----------------------------------------------------------------------------
* Sample and boost
* ----------------------------------------------------------------------------

* The inputs are held on MIM caps while the StrongARM evaluates, because
* its kickback through the OTA output would otherwise shift the decision by
* tens of mV. The boost caps lift both held inputs against the droop that
* the pair's gate charge pulls as T falls.
Xswp  INP   GP    HP    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2 kohm at 0.8 V, ss_cold, VB at VDD + 0.4 V
Xswn  INN   GN    HN    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2 kohm at 0.8 V, ss_cold, VB at VDD + 0.4 V
Xchp  HP    VSS   sky130_fd_pr__cap_mim_m3_1 w=5   l=5   $ 50 fF, kT/C and kickback droop
Xchn  HN    VSS   sky130_fd_pr__cap_mim_m3_1 w=5   l=5   $ 50 fF, kT/C and kickback droop
Xcbp  HP    BST   sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 10.6 fF, about 0.15 V of boost
Xcbn  HN    BST   sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 10.6 fF, about 0.15 V of boost
Cw_hp HP    VSS   1f $ wire estimate
Cw_hn HN    VSS   1f $ wire estimate

* ----------------------------------------------------------------------------
* StrongARM
* ----------------------------------------------------------------------------

* T is pulled to VDD in reset. Left floating, it follows the higher held
* input, and the OUT-side reconnection in the window then moved HN through
* the pair's gate charge and put 0.4 fC into VREF.
Xtail T     P     VSS   VSS  sky130_fd_pr__nfet_01v8     w=6  l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58  ps=13.16 $ switch only, the pair sets the current
Xinp  DM    HP    T     VSS  sky130_fd_pr__nfet_01v8_lvt w=14 l=0.25 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ 3.5 um2 for 4 mV offset sigma
Xinn  DP    HN    T     VSS  sky130_fd_pr__nfet_01v8_lvt w=14 l=0.25 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ 3.5 um2 for 4 mV offset sigma
Xlnm  OM    OP    DM    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt turns on early in the discharge
Xlnp  OP    OM    DP    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt turns on early in the discharge
Xlpm  OM    OP    VDD   VDD  sky130_fd_pr__pfet_01v8    w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, output node load
Xlpp  OP    OM    VDD   VDD  sky130_fd_pr__pfet_01v8    w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, output node load
Xrom  OM    P     VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, resets within 1 ns
Xrop  OP    P     VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, resets within 1 ns
Xrdm  DM    P     VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, resets within 1 ns
Xrdp  DP    P     VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, resets within 1 ns
Xrt   T     P     VDD   VDD  sky130_fd_pr__pfet_01v8    w=1.5  l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58 $ T back at VDD before the VREF side closes
Cw_p  P     VSS   2f   $ wire estimate
Cw_om OM    VSS   0.5f $ wire estimate
Cw_op OP    VSS   0.5f $ wire estimate

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------

* OM and OP see the same gate load in either latch state, so the latch
* adds no hysteresis to the decision.
Xism  S     OM    VSS   VSS  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on OM
Xipm  S     OM    VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ switches early as OM falls
Xisp  R     OP    VSS   VSS  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on OP
Xipp  R     OP    VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ switches early as OP falls
Xupd  DEC   OM    VDD   VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ hvt ignores the losing-side dip
Xupb  DECB  OP    VDD   VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ hvt ignores the losing-side dip
Xdnd  DEC   R     VSS   VSS  sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ overrides the keeper
Xdnb  DECB  S     VSS   VSS  sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ overrides the keeper
Xk1n  DEC   DECB  VSS   VSS  sky130_fd_pr__nfet_01v8    w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
Xk1p  DEC   DECB  VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
Xk2n  DECB  DEC   VSS   VSS  sky130_fd_pr__nfet_01v8    w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
Xk2p  DECB  DEC   VDD   VDD  sky130_fd_pr__pfet_01v8    w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper

.ends comparator
