* ============================================================================
* frontend.spice          integrator, reset switches and reset driver
* ============================================================================

.include ota.spice
.include reset_driver.spice

.subckt frontend VDD VSS CLK IN OUT VREF IFE

* amplifier, inverting input on IN
XOTA   VDD  VSS  IN   VREF OUT  IFE  ota

* feedback capacitor, 50 fF
XCF    IN   OUT  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85                                             $ 50 fF

* reset switches
XSW    OUT  PHW  IN   VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1k at 0.45 V overdrive
XSM    OUT  PHI  IN   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, 4.7k, least charge

* gate drive and pulse timing, biased from the IFE diode in the amplifier
XDRV   VDD  VSS  CLK  VREF IFE  PHI  PHW  reset_driver

.ends frontend
