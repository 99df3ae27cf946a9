* ============================================================================
* bias.spice              bandgap current reference with VREF
* ============================================================================

.subckt bias VDD VSS EN VREF IFE IDAC

* enable inverter
Xenp   enb    EN     VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice Xenn for equal edges
Xenn   enb    EN     VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------

Xbmn1  nbias  nbias  VSS     VSS sky130_fd_pr__nfet_01v8 w=4  l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 0.24 uA
Xbmn2  pbias  nbias  nsource VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ 8x Xbmn1 for n*Vt*ln(8)
Xbmp1  nbias  pbias  VDD     VDD sky130_fd_pr__pfet_01v8 w=2  l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for mirror accuracy
Xbmp2  pbias  pbias  VDD     VDD sky130_fd_pr__pfet_01v8 w=2  l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches Xbmp1
Xrb    nsource VSS   VSS     sky130_fd_pr__res_high_po w=0.35 l=300                               $ 300 kOhm sets 0.24 uA

* start-up of the beta multiplier
Xkup1  kick_mid enb   VDD      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series keep the pull-up near 0.25 uA
Xkup2  kick     enb   kick_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second of the series pair
Xkdn   kick     nbias VSS      VSS sky130_fd_pr__nfet_01v8 w=16   l=1  ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 4x Xbmn1 overpowers the pull-up
Xkick  pbias    kick  VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit the kick current

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------

* The input pair sits in its own well tied to the tail. With the bulk at VDD
* its threshold rises by about 0.2 V and the tail runs out of headroom at 1.62 V.
Xtail  tail   pbias  VDD  VDD  sky130_fd_pr__pfet_01v8     w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of Xbmp2
Xina   mirror core_a tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=4  ad=5.8  as=5.8  pd=40.6 ps=40.6 $ large for offset, which moves the PTAT part
Xinb   amp    core_b tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=4  ad=5.8  as=5.8  pd=40.6 ps=40.6 $ matches Xina
Xldm   mirror mirror VSS  VSS  sky130_fd_pr__nfet_01v8     w=4  l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for low gm and offset
Xldo   amp    mirror VSS  VSS  sky130_fd_pr__nfet_01v8     w=4  l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches Xldm
Xcc    amp    VSS    sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                         $ 1 pF, over 60 deg of margin at every corner

* second stage into the mirror diode
Xdrv   pref   amp    VSS  VSS  sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6    $ 8x Xldo in W/L, 1 uA at balance
Xpref  pref   pref   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ two units, the mirror diode

* ----------------------------------------------------------------------------
* Bandgap core
* ----------------------------------------------------------------------------

* unit source is W 2 L 4 at 0.96 uA, every copy uses the same finger
Xsrca  core_a pref   VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ four units
Xsrcb  core_b pref   VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ matches Xsrca

* VBE branch
Xq1    VSS    VSS    core_a sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ unit emitter
Xr1a   core_a VSS    VSS    sky130_fd_pr__res_generic_nd w=0.5 l=1950                             $ 460 kOhm carries VBE/R1

* delta-VBE branch, 8 emitters
Xr1b   core_b VSS    VSS    sky130_fd_pr__res_generic_nd w=0.5 l=1950                             $ matches Xr1a
Xr2    core_b emit_b VSS    sky130_fd_pr__res_generic_nd w=0.5 l=115.4                            $ 27 kOhm sets the PTAT part
Xq2a   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of eight emitters
Xq2b   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of eight emitters
Xq2c   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of eight emitters
Xq2d   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of eight emitters
Xq2e   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of eight emitters
Xq2f   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of eight emitters
Xq2g   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of eight emitters
Xq2h   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of eight emitters

* start-up of the core
* Xfloor keeps the core out of its zero-current state whatever the amplifier
* offset. The clamp then lifts amp past the drive threshold and is released
* once the sensed core current passes about 60 % of nominal.
Xfloor pref   nbias  VSS   VSS sky130_fd_pr__nfet_01v8 w=4    l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ 4x Xbmn1, half the mirror current
Xsnsp  sense  pref   VDD   VDD sky130_fd_pr__pfet_01v8 w=2    l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.48 uA when running
Xsnsn  sense  nbias  VSS   VSS sky130_fd_pr__nfet_01v8 w=4    l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of Xbmn1, sets the release point
Xstf   stack  pbias  VDD   VDD sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of Xbmp2, feeds the clamp stack
Xst1   stack  stack  smid  VSS sky130_fd_pr__nfet_01v8 w=4    l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two Xbmn1 diodes set the clamp level
Xst2   smid   smid   VSS   VSS sky130_fd_pr__nfet_01v8 w=4    l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second Xbmn1 diode
Xrel   stack  sense  VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks all of Xstf once sense is high
Xclamp VDD    stack  amp   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ follows two diodes down to about 0.5 V

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

Xidac  IDAC   pref   VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit, 960 nA
Xife   IFE    pref   VDD  VDD sky130_fd_pr__pfet_01v8 w=2.08 l=4 ad=0.60 as=0.60 pd=4.74 ps=4.74 m=10 mult=10 $ 10.4 units
Xvref  VREF   pref   VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ four units into Xr3
Xr3    VREF   VSS    VSS  sky130_fd_pr__res_generic_nd w=0.5 l=898                                $ same type as R1 and R2, so VREF is a ratio
Xcref  VREF   VSS    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5                                     $ 2 pF against comparator kickback

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

Xoffp1 pbias  EN     VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, off while enabled
Xoffp2 pref   EN     VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, off while enabled
Xoffn1 nbias  enb    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, off while enabled
Xoffn2 amp    enb    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, off while enabled
Xoffn3 kick   enb    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, off while enabled
Xoffn4 sense  enb    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, off while enabled

.ends bias
