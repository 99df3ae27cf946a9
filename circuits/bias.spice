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
Xina   mirror core_a tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=8  ad=11.6 as=11.6 pd=80.6 ps=80.6 $ large for offset, which moves the PTAT part
Xinb   amp    core_b tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=8  ad=11.6 as=11.6 pd=80.6 ps=80.6 $ matches Xina
Xldm   mirror mirror VSS  VSS  sky130_fd_pr__nfet_01v8     w=4  l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for low gm and offset
Xldo   amp    mirror VSS  VSS  sky130_fd_pr__nfet_01v8     w=4  l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches Xldm
Xcc    amp    VSS    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5                                     $ 2 pF, damps the larger pair and mirror gates

* second stage into the mirror diode
Xdrv   pref   amp    VSS  VSS  sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6    $ 8x Xldo in W/L, 1 uA at balance
Xpref  pref   pref   VDD  VDD  sky130_fd_pr__pfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2 $ two units, the mirror diode

* ----------------------------------------------------------------------------
* Bandgap core
* ----------------------------------------------------------------------------

* The unit source is W 3 L 6 at 0.96 uA and every copy uses the same finger.
* Its area sets the spread of VREF and IDAC, because a source pair mismatch
* moves the core current and an output unit mismatch moves its own output.
Xsrca  core_a pref   VDD  VDD sky130_fd_pr__pfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4 $ four units
Xsrcb  core_b pref   VDD  VDD sky130_fd_pr__pfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4 $ matches Xsrca

* VBE branch
Xq1    VSS    VSS    core_a sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ unit emitter
Xr1a   core_a VSS    VSS    sky130_fd_pr__res_generic_nd w=0.5 l=1640                             $ 390 kOhm carries VBE/R1

* delta-VBE branch, 24 emitters
* R1 over R2 is 8, which trades the VREF drift over temperature against the
* IDAC drift, so both keep room for mismatch inside their bands.
Xr1b   core_b VSS    VSS    sky130_fd_pr__res_generic_nd w=0.5 l=1640                             $ matches Xr1a
Xr2    core_b emit_b VSS    sky130_fd_pr__res_generic_nd w=0.5 l=205                              $ 49 kOhm sets the PTAT part
Xq2a   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of 24 emitters
Xq2b   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of 24 emitters
Xq2c   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of 24 emitters
Xq2d   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of 24 emitters
Xq2e   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of 24 emitters
Xq2f   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of 24 emitters
Xq2g   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of 24 emitters
Xq2h   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of 24 emitters
Xq2i   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of 24 emitters
Xq2j   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of 24 emitters
Xq2k   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of 24 emitters
Xq2l   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of 24 emitters
Xq2m   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of 24 emitters
Xq2n   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of 24 emitters
Xq2o   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of 24 emitters
Xq2p   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of 24 emitters
Xq2q   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of 24 emitters
Xq2r   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of 24 emitters
Xq2s   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of 24 emitters
Xq2t   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of 24 emitters
Xq2u   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of 24 emitters
Xq2v   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of 24 emitters
Xq2w   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of 24 emitters
Xq2x   VSS    VSS    emit_b sky130_fd_pr__pnp_05v5_W0p68L0p68                                     $ one of 24 emitters

* start-up of the core
* Xfloor keeps the core out of its zero-current state whatever the amplifier
* offset. The clamp then lifts amp past the drive threshold and is released
* once VREF passes nbias, about 60 % of nominal.
* The release is taken from VREF, because VREF over R3 tracks the core
* voltage over R1. Below about 45 % of nominal the pnps do not conduct and
* the amplifier sees only its own offset, so a clamp released there can
* leave the core parked at a third of its current.
Xfloor pref   nbias  VSS   VSS sky130_fd_pr__nfet_01v8 w=4    l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ 4x Xbmn1, half the mirror current
Xstf   stack  pbias  VDD   VDD sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of Xbmp2, feeds the clamp stack
Xst1   stack  stack  smid  VSS sky130_fd_pr__nfet_01v8 w=4    l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two Xbmn1 diodes set the clamp level
Xst2   smid   smid   VSS   VSS sky130_fd_pr__nfet_01v8 w=4    l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second Xbmn1 diode
Xrel   stack  VREF   VSS   VSS sky130_fd_pr__nfet_01v8 w=4    l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of Xbmn1, sinks all of Xstf once VREF passes nbias
Xclamp VDD    stack  amp   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ follows two diodes down to about 0.5 V

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

Xidac  IDAC   pref   VDD  VDD sky130_fd_pr__pfet_01v8 w=3    l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ one unit, 960 nA
Xife   IFE    pref   VDD  VDD sky130_fd_pr__pfet_01v8 w=3.12 l=6 ad=0.90 as=0.90 pd=6.82 ps=6.82 m=10 mult=10 $ 10.4 units
Xvref  VREF   pref   VDD  VDD sky130_fd_pr__pfet_01v8 w=3    l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4 $ four units into Xr3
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

.ends bias
