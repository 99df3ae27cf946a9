* ============================================================================
* dac.spice               6-bit threshold DAC and 400 nA source
* ============================================================================

.include dac_bit.spice

.subckt dac VDD VSS IN IREF D0 D1 D2 D3 D4 D5 H Q

* ----------------------------------------------------------------------------
* Reference and bias lines
* ----------------------------------------------------------------------------

* input diode, 64 units of 15 nA
Xref   IREF IREF VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=64 mult=64 $ unit of 40 um2 for 1.5% mismatch

* The sink gate line is filtered below 1 MHz, so the noise of the reference
* diode and of the incoming 960 nA does not reach IN.
Xrng   IREF NG   VSS  sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kohm against 20 pF of sink gates

* cascode bias, one PMOS unit into an lvt diode on a sink replica
Xvcp   VC   PG   VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20   ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one 80 nA PMOS unit
Xvcn   VC   VC   VY   VSS  sky130_fd_pr__nfet_01v8_lvt w=1.68 l=1    ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four cascodes wide, sets VC low
Xvcy   VY   VY   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 mult=20 $ 20 units, sits below NG
Xvcc   VSS  VC   VSS  VSS  sky130_fd_pr__nfet_01v8     w=8    l=8    ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 0.5 pF, keeps the diode noise off the cascodes above 1 MHz

* ----------------------------------------------------------------------------
* Binary sinks, half step and quarter step
* ----------------------------------------------------------------------------

Xs0    c0   NG   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  mult=1  $ one unit
Xs1    c1   NG   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2  mult=2  $ two units
Xs2    c2   NG   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4  mult=4  $ four units
Xs3    c3   NG   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8  mult=8  $ eight units
Xs4    c4   NG   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16 $ 16 units
Xs5    c5   NG   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32 $ 32 units
Xsh1   ch   NG   th   VSS  sky130_fd_pr__nfet_01v8     w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units in series, half step
Xsh2   th   NG   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units in series, half step
Xsq1   cq   NG   tq1  VSS  sky130_fd_pr__nfet_01v8     w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units in series, quarter step
Xsq2   tq1  NG   tq2  VSS  sky130_fd_pr__nfet_01v8     w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units in series, quarter step
Xsq3   tq2  NG   tq3  VSS  sky130_fd_pr__nfet_01v8     w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units in series, quarter step
Xsq4   tq3  NG   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units in series, quarter step

* cascodes keep the large sink drains off IN
Xc0    s0   VC   c0   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, small drain on IN
Xc1    s1   VC   c1   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, small drain on IN
Xc2    s2   VC   c2   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, small drain on IN
Xc3    s3   VC   c3   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, small drain on IN
Xc4    s4   VC   c4   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, small drain on IN
Xc5    s5   VC   c5   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1    ad=0.24 as=0.24 pd=2.26 ps=2.26 $ wider for 480 nA
Xch    sh   VC   ch   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, small drain on IN
Xcq    sq   VC   cq   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, small drain on IN

* ----------------------------------------------------------------------------
* Steering
* ----------------------------------------------------------------------------

* Steered current is taken from DUMP, a 1.2 uA PMOS source into a diode
* that sits near IN, so a cell node moves by tens of mV instead of 0.4 V
* when its bit changes, and the cascodes stay saturated in both states.
Xdmpp  DUMP PG   VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20   ad=0.12 as=0.12 pd=1.42 ps=1.42 m=15 mult=15 $ 15 PMOS units, above the largest steered current
Xdmpn  DUMP DUMP VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ near VREF at 0.2 to 1.2 uA, so steered cells hardly move
Xcdmp  VSS  DUMP VSS  VSS  sky130_fd_pr__nfet_01v8     w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.13 pF holds DUMP while bits switch

Xb0    VDD  VSS  IN   DUMP s0   D0  dac_bit
Xb1    VDD  VSS  IN   DUMP s1   D1  dac_bit
Xb2    VDD  VSS  IN   DUMP s2   D2  dac_bit
Xb3    VDD  VSS  IN   DUMP s3   D3  dac_bit
Xb4    VDD  VSS  IN   DUMP s4   D4  dac_bit
Xb5    VDD  VSS  IN   DUMP s5   D5  dac_bit
Xbh    VDD  VSS  IN   DUMP sh   H   dac_bit

* the quarter step sinks on Q high, so its cell gets Q inverted
Xqn    QB   Q    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xqp    QB   Q    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xbq    VDD  VSS  IN   DUMP sq   QB  dac_bit

* ----------------------------------------------------------------------------
* Fixed 400 nA source
* ----------------------------------------------------------------------------

* 32 sink units (480 nA) into a 6-unit PMOS diode, whose gate line also
* feeds the cascode bias and DUMP
Xm5    PD   NG   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32 $ 32 units
Xpd    PD   PD   VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20   ad=0.12 as=0.12 pd=1.42 ps=1.42 m=6  mult=6  $ hvt and long, strong inversion for low noise

* PMOS gate line filtered like the sink gate line
Xrpg   PD   PG   VSS  sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kohm
Xcpg   VDD  PG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=10   l=10   ad=2.9  as=2.9  pd=21.2 ps=21.2 m=2 mult=2 $ 1.6 pF, with the PMOS gates a pole near 200 kHz
Xpo    IN   PG   VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20   ad=0.12 as=0.12 pd=1.42 ps=1.42 m=5  mult=5  $ five units, 400 nA

.ends dac
