* ============================================================================
* reset_driver.spice      reset switch gates and slow-slope ramp
* ============================================================================

.subckt reset_driver VDD VSS CLK VREF NB PHI PHW

* ----------------------------------------------------------------------------
* Bias currents from the IFE diode
* ----------------------------------------------------------------------------

* Unit current about 0.53 uA. Mirrors are whole multiples of one unit device
* because the short and narrow standard devices do not scale with W.
XNREF  PREF      NB        VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
XPREF  PREF      PREF      VDD   VDD  sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos unit

* replica feeds
XPIH   HIGH      PREF      VDD   VDD  sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 $ three units
XPIL   LOW       PREF      VDD   VDD  sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ two units
XNIH   HIGH_GATE NB        VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
XNIL   LOW_GATE  NB        VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit

* ----------------------------------------------------------------------------
* Local copy of VREF
* ----------------------------------------------------------------------------

* The replicas return three units into VR and a sink of three units from the
* same mirror takes them, so the follower carries no net load and VREF none.
XNVT   VR_TAIL   NB        VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ two units
XNVP   VR_MIR    VREF      VR_TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2   l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, room for the tail at 0.7 V
XNVN   VR        VR        VR_TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2   l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XNVP
XPVM   VR_MIR    VR_MIR    VDD   VDD  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower load mirror
XPVO   VR        VR_MIR    VDD   VDD  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XPVM
XNVC   VR        NB        VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 $ three units
XCVR   VR        VSS       sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                   $ 0.1 pF, follower pole

* ----------------------------------------------------------------------------
* Switch replicas and knee levels
* ----------------------------------------------------------------------------

* Copies of the minimum switch with their sources on VR. HIGH carries two
* units, just above turn-off; LOW carries one unit over 100 copies, 5 nA
* each, about 0.2 V below turn-off.
XMRH   HIGH      HIGH      VR    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of the minimum switch, two units
XMRL   LOW       LOW       VR    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=100 $ 100 minimum copies at 5 nA each

* pmos knees, each the replica of a device on PHI
XPHR   HIGH      HIGH_GATE HIGH_GATE VDD sky130_fd_pr__pfet_01v8  w=10   l=0.15 ad=2.9  as=2.9  pd=21   ps=21   $ 10x XMFD, lifts the knee
XPLR   LOW       LOW_GATE  LOW_GATE  VDD sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ same as XMPS
XCHG   HIGH_GATE VSS       sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                   $ holds the knee as PHI swings
XCLG   LOW_GATE  VSS       sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                   $ holds the LOW knee, as XCHG

* ----------------------------------------------------------------------------
* Clock timing
* ----------------------------------------------------------------------------

* clock buffer
XI1N   CLKB      CLK       VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on CLK
XI1P   CLKB      CLK       VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice XI1N for equal edges
XI2N   CLKBUF    CLKB      VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fans out to four gates
XI2P   CLKBUF    CLKB      VDD   VDD  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.84 ps=3.84 $ twice XI2N for equal edges

* starved stage, rising edge delayed about 0.2 ns to DELAY1
XS1P   SLOW1     CLKBUF    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, quick reset of SLOW1
XS1N   SLOW1     CLKBUF    STARVE1 VSS sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, its current set by XS1I
XS1I   STARVE1   NB        VSS   VSS  sky130_fd_pr__nfet_01v8     w=5    l=0.5  ad=1.45 as=1.45 pd=10.6 ps=10.6 $ 10 uA, same as the IFE diode
XI3N   DELAY1    SLOW1     VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XI3P   DELAY1    SLOW1     VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice XI3N for equal edges
XI4N   DELAY1B   DELAY1    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XI4P   DELAY1B   DELAY1    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice XI4N for equal edges

* starved stage, rising edge delayed about 0.95 ns to DELAY2
XS2P   SLOW2     CLKBUF    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, quick reset of SLOW2
XS2N   SLOW2     CLKBUF    STARVE2 VSS sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, its current set by XS2I
XS2I   STARVE2   NB        VSS   VSS  sky130_fd_pr__nfet_01v8     w=2.5  l=0.5  ad=0.73 as=0.73 pd=6.08 ps=6.08 $ 5 uA
XCS2   SLOW2     VSS       sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1                                               $ 3 fF, sets the delay
XI5N   DELAY2    SLOW2     VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XI5P   DELAY2    SLOW2     VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice XI5N for equal edges

* Wide switch gate, high from DELAY1 rising to DELAY2 rising. CLKB keeps it
* low through the clock's falling edge, where DELAY2 falls before DELAY1B
* rises and would otherwise glitch the wide switch on.
XW1N   PHW       DELAY1B   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sharp release
XW2N   PHW       DELAY2    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XW1N
XW3N   PHW       CLKB      VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XW1N
XW1P   NOR_1     DELAY1B   VDD   VDD  sky130_fd_pr__pfet_01v8     w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.6  ps=5.6  $ three in series
XW2P   NOR_2     DELAY2    NOR_1 VDD  sky130_fd_pr__pfet_01v8     w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.6  ps=5.6  $ matches XW1P
XW3P   PHW       CLKB      NOR_2 VDD  sky130_fd_pr__pfet_01v8     w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.6  ps=5.6  $ matches XW1P

* PHI pull-up enable, low from DELAY1 rising to the clock's falling edge
XU1N   PULLUPB   CLKBUF    NAND_1 VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, twice the minimum
XU2N   NAND_1    DELAY1    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XU1N
XU1P   PULLUPB   CLKBUF    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XU1N
XU2P   PULLUPB   DELAY1    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XU1N

* ----------------------------------------------------------------------------
* PHI, the minimum switch gate
* ----------------------------------------------------------------------------

XMPU   PHI       PULLUPB   VDD   VDD  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ full VDD in about 0.15 ns
XCRMP  PHI       VSS       sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                   $ 20 fF, with 12 fF of devices and wire

* fast drop, ends about 0.25 V above turn-off
XMFD   DROP      HIGH_GATE PHI   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a tenth of XPHR, which sets the drop knee
XMFE   DROP      PULLUPB   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the drop on after the CLK falling edge

* ramp from a 5.5 uA sink, through a knee that stops it near LOW
XMPS   RAMP      LOW_GATE  PHI   VDD  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ same as XPLR, firm stop
XMRE   RAMP      PULLUPB   RAMP_SINK VSS sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the ramp sink on with the drop
XMRI   RAMP_SINK NB        VSS   VSS  sky130_fd_pr__nfet_01v8     w=2.75 l=0.5  ad=0.8  as=0.8  pd=6.08 ps=6.08 $ 0.55 of the IFE diode

.ends reset_driver
