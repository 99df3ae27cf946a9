* ============================================================================
* frontend.spice          integrator, reset switches and reset driver
* ============================================================================

.include ota.spice
.include reset_driver.spice
.include vb_pump.spice

.subckt frontend VDD VSS CLK IN OUT VREF IFE VB VCAS

* amplifier, inverting input on IN
XOTA   VDD  VSS  IN   VREF OUT  IFE  ota

* feedback capacitor, 50 fF
XCF    IN   OUT  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85                                             $ 50 fF

* reset switches, gates on VB
XSW    OUT  PHW  IN   VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1k at ss_cold
XSM    OUT  PHI  IN   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, least charge

* Dummy with both ends on IN. Its gate rises as PHW falls and takes back the
* channel charge that the wide switch leaves on IN, which is a little more
* than half of it while the minimum switch still conducts.
XSD    IN   PHD  IN   VSS  sky130_fd_pr__nfet_01v8_lvt w=1.165 l=0.15 ad=0.34 as=0.34 pd=2.9 ps=2.9   $ 0.58 of XSW, balances the pedestal at ss_cold and ss_hot

* gate drive, biased from the IFE diode in the amplifier
XDRV   VDD  VSS  CLK  VREF IFE  VB   VCAS PHI  PHW  PHD  reset_driver

* boosted rail and cascode bias
XPMP   VDD  VSS  CLK  IFE  VB   VCAS vb_pump


.ends frontend
