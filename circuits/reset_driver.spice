* ============================================================================
* reset_driver.spice      reset switch gates on VB and slow-slope ramp
* ============================================================================

.include vb_gate.spice

.subckt reset_driver VDD VSS CLK VREF NB VB VCAS PHI PHW PHD

* ----------------------------------------------------------------------------
* Bias currents from the IFE diode
* ----------------------------------------------------------------------------

* Unit current about 0.53 uA. Mirrors are whole multiples of one unit device
* because the short and narrow standard devices do not scale with W. The
* replica levels sit near VDD at 1.62 V, so they are fed from VB, by a pmos
* mirror that tracks VB with its own diode, so no oxide sees more than VDD.
XNRB   PREFB_C   NB        VSS     VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
XNRBC  PREFB     VDD       PREFB_C VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, PREFB is near VB
XPRB   PREFB     PREFB     VB      VB   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos unit on VB
XPIH   HIGH      PREFB     VB      VB   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ four units
XPIL   LOW       PREFB     VB      VB   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ two units
XNIH   HIGH_GATE NB        VSS     VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
XNIL   LOW_GATE  NB        VSS     VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit

* ----------------------------------------------------------------------------
* Local copy of VREF
* ----------------------------------------------------------------------------

* The replicas return four units into VR and a sink of four units from the
* same mirror takes them, so the follower carries no net load and VREF none.
XNVT   VR_TAIL   NB        VSS     VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ two units
XNVP   VR_MIR    VREF      VR_TAIL VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, room for the tail
XNVN   VR        VR        VR_TAIL VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XNVP
XPVM   VR_MIR    VR_MIR    VDD     VDD  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower load mirror
XPVO   VR        VR_MIR    VDD     VDD  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XPVM
XNVC   VR        NB        VSS     VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ four units
XCVR   VR        VSS       sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                     $ 0.1 pF, follower pole

* ----------------------------------------------------------------------------
* Switch replicas and knee levels
* ----------------------------------------------------------------------------

* Copies of the minimum switch with their sources on VR. HIGH carries three
* units, just above turn-off; LOW carries one unit over 100 copies, 5 nA
* each, below turn-off.
XMRH   HIGH      HIGH      VR      VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of the minimum switch, three units
XMRL   LOW       LOW       VR      VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=100 $ 100 minimum copies at 5 nA each

* pmos level shifts, each the replica of a device on PHI
XPHR   HIGH      HIGH_GATE HIGH_GATE VB sky130_fd_pr__pfet_01v8     w=10   l=0.15 ad=2.9  as=2.9  pd=21   ps=21   $ 10x XMFD, lifts the knee
XPLR   LOW       LOW_GATE  LOW_GATE  VB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, sets the stop with XMPS
XCHG   HIGH_GATE VSS       sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                     $ holds the knee as PHI swings
XCLG   LOW_GATE  VSS       sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                     $ holds the stop, as XCHG

* ----------------------------------------------------------------------------
* Clock timing
* ----------------------------------------------------------------------------

* clock buffer
XI1N   CLKB      CLK       VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on CLK
XI1P   CLKB      CLK       VDD     VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice XI1N for equal edges
XI2N   CLKBUF    CLKB      VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fans out to three gates
XI2P   CLKBUF    CLKB      VDD     VDD  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.84 ps=3.84 $ twice XI2N for equal edges

* starved stage, rising edge delayed about 1.0 ns to DELAY
XS1P   SLOW      CLKBUF    VDD     VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ quick reset of SLOW
XS1N   SLOW      CLKBUF    STARVE  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, XS1I sets the current
XS1I   STARVE    NB        VSS     VSS  sky130_fd_pr__nfet_01v8     w=5    l=0.5  ad=1.45 as=1.45 pd=10.6 ps=10.6 $ 10 uA, copy of the IFE diode
XCS1   SLOW      VSS       sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55                                               $ 4.8 fF, sets the delay
XI3N   DELAY     SLOW      VSS     VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, sharp switch on the ramp at 1.62 V
XI3P   DELAY     SLOW      VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, as XI3N

* second starved stage, DELAY_LATE about 0.4 ns after DELAY
XS3P   SLOW_LATE DELAY     VDD     VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ quick reset of SLOW_LATE
XS3N   SLOW_LATE DELAY     STARVE_LATE VSS sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, XS3I sets the current
XS3I   STARVE_LATE NB      VSS     VSS  sky130_fd_pr__nfet_01v8     w=5    l=0.5  ad=1.45 as=1.45 pd=10.6 ps=10.6 $ 10 uA, copy of the IFE diode
XCS3   SLOW_LATE VSS       sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2                                                 $ 2.9 fF, sets the delay
XI6N   DELAY_LATE SLOW_LATE VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XI3N
XI6P   DELAY_LATE SLOW_LATE VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XI3P

* Stall detector: HOLD falls only when CLK has been high for some 15 ns,
* which never happens while clocked. It turns the PHI pull-up back on, so
* a stopped clock (and the operating point) leaves the switch closed.
XS2P   HOLD      CLKBUF    VDD     VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, quick reset of HOLD
XS2N   HOLD      CLKBUF    HOLD_S  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, its current set by XS2I
XS2I   HOLD_S    NB        VSS     VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
XCS2   HOLD      VSS       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                     $ 8 fF, about 15 ns

* VB back to VDD while the clock is stopped, through a pmos whose gate
* comes from a level shift with the same weak dc path as the PHI pull-up
XSTN   STALL     HOLD      VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XSTP   STALL     HOLD      VDD     VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, slow HOLD
XSHS   VDD       VSS       VB      STALL   STALL_B STALL_G STALL_GB vb_shift
XSKP   STALL_GB  VCAS      STALL_B VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMKP
XSLK   STALL_G   STALL     STALL   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMLK
XSDC   VB        STALL_GB  VDD     VB   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VB to VDD in 0.2 us

* STALL stands still while clocked, so the pump lifts VB under a low side
* held by charge. This capacitor makes that side follow VB up.
XCSV   STALL_G   VB        sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5                                                 $ 40 fF, twice XCG in the shift

* WIDE, high from the CLK rising edge until DELAY
XWAN   WIDE      CLKB      VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XWBN   WIDE      DELAY     VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XWAP   WIDE_P    CLKB      VDD     VDD  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.84 ps=3.84 $ two in series, four times XWAN
XWBP   WIDE      DELAY     WIDE_P  VDD  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.84 ps=3.84 $ matches XWAP

* PHI pull-up enable, high from the CLK rising edge until DELAY_LATE, or
* with HOLD low. The minimum switch keeps its full drive while it drains
* the wide switch's release, and then drops to its knee.
XPAN   PULLUP    CLKB      PULL_N  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, twice the minimum
XPBN   PULLUP    DELAY_LATE PULL_N VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XPAN
XPCN   PULL_N    HOLD      VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XPAN
XPAP   PULL_P    CLKB      VDD     VDD  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.84 ps=3.84 $ two in series, four times the minimum
XPBP   PULLUP    DELAY_LATE PULL_P VDD  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.84 ps=3.84 $ matches XPAP
XPCP   PULLUP    HOLD      VDD     VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, acts only when stalled

* DROP_SW, a pulse of two slow gates from DELAY_LATE. The drop device
* has nearly shut off at its end, so PHI leaves the knee on the ramp alone.
XK1N   DELAY_1   DELAY_LATE VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L, slow stage
XK1P   DELAY_1   DELAY_LATE VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L, slow stage
XK2N   DELAY_2   DELAY_1   VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L, slow stage
XK2P   DELAY_2   DELAY_1   VDD     VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L, slow stage
XKAN   DROP_SW   PULLUP    VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XKBN   DROP_SW   DELAY_2   VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XKAP   DROP_P    PULLUP    VDD     VDD  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.84 ps=3.84 $ two in series, four times XKAN
XKBP   DROP_SW   DELAY_2   DROP_P  VDD  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.84 ps=3.84 $ matches XKAP

* dummy pulse, DELAY to three slow gates later
XL1N   LATE_B    DELAY     VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XL1P   LATE_B    DELAY     VDD     VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice XL1N for equal edges
XL5N   LATE_C    LATE_B    VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XL5P   LATE_C    LATE_B    VDD     VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice XL5N for equal edges
XL6N   LATE_D    LATE_C    VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XL6P   LATE_D    LATE_C    VDD     VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice XL6N for equal edges
XL2N   LATE_2    LATE_B    VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L, slow stage
XL2P   LATE_2    LATE_B    VDD     VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L, slow stage
XL3N   LATE_3    LATE_2    VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L, slow stage
XL3P   LATE_3    LATE_2    VDD     VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L, slow stage
XL4N   LATE_4    LATE_3    VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L, slow stage
XL4P   LATE_4    LATE_3    VDD     VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L, slow stage

* ----------------------------------------------------------------------------
* PHI, the minimum switch gate
* ----------------------------------------------------------------------------

* pull-up to VB; DROP_EN is the shift's own inverted input
XSH    VDD       VSS       VB      PULLUP  DROP_EN PULL_G PULL_GB vb_shift
XMPU   PHI       PULL_GB   VB      VB   sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VB in 0.2 ns into 35 fF

* The shift holds PULL_GB low by charge only. This weak path to the
* inverted input gives it a low level at dc as well, so the operating point
* has the switch closed while CLK is high.
XMKP   PULL_GB   VCAS      DROP_EN VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, 0.1 V of droop in 1 ns

* With PULLUP low at dc (CLK held low) neither side has a level. This
* leaker pulls PULL_G toward the input, so PULL_GB sits at VB and the pull-up
* is off; clocked, it moves PULL_G by a few mV in a window.
XMLK   PULL_G    PULLUP    PULLUP  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gate on source, leakage only

* ramp capacitor
XCRMP  PHI       VSS       sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2                                                 $ 10 fF, with 8 fF of devices and wire

* fast drop, ends at the knee above turn-off
XMFD   DROP      HIGH_GATE PHI     VB   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a tenth of XPHR, which sets the knee
XMFC   DROP_C    VDD       DROP    VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, DROP follows PHI up to VB; wide, so DROP_C stays above VSS
XMFE   DROP_C    DROP_SW   VSS     VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.3  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 100 uA, so XMFD stays in triode and DROP near PHI

* Ramp from a 20 uA sink, stopping near LOW. The sink is steered rather
* than switched, so the ramp starts at its own current and not with the
* charge of a collapsed sink node.
XMPS   RAMP      LOW_GATE  PHI     VB   sky130_fd_pr__pfet_01v8     w=5    l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ full slope down to LOW
XMRC   RAMP_C    VDD       RAMP    VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, RAMP follows PHI up to VB
XMRE   RAMP_S    DROP_EN   RAMP_C  VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, as XMRC
XMRF   RAMP_S    PULLUP    VDD     VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steers the sink to VDD, as XMRE
XMRI   RAMP_S    NB        VSS     VSS  sky130_fd_pr__nfet_01v8     w=2.5  l=0.5  ad=0.73 as=0.73 pd=6.08 ps=6.08 m=4 $ 20 uA, four half-IFE units

* ----------------------------------------------------------------------------
* Wide switch gate and its antiphase dummy
* ----------------------------------------------------------------------------

XGW    VDD       VSS       VB      VCAS    WIDE    PHW     vb_gate

* The dummy gate is pulled to VB only for the dummy pulse and then floats
* through the window, so the ripple of VB never reaches IN through
* the dummy's gate capacitance.
XDAN   DUMMY_UP  LATE_D    VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XDBN   DUMMY_UP  LATE_4    VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XDAP   DUMMY_P   LATE_D    VDD     VDD  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.84 ps=3.84 $ two in series, four times XDAN
XDBP   DUMMY_UP  LATE_4    DUMMY_P VDD  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.84 ps=3.84 $ matches XDAP
XSHD   VDD       VSS       VB      DUMMY_UP DUMMY_B DUMMY_G DUMMY_GB vb_shift
XDLK   DUMMY_G   DUMMY_UP  DUMMY_UP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMLK
XDPU   DUMMY_YP  DUMMY_GB  VB      VB   sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VB in 0.15 ns into 8 fF at ss_hot
XDPK   PHD       VCAS      DUMMY_YP VB  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, twice XDPU as in vb_gate
XDPC   PHD       VDD       DUMMY_N VSS  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1  $ cascode, as XNC in vb_gate
XDPD   DUMMY_N   WIDE      VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XND in vb_gate

.ends reset_driver
