* ============================================================================
* receiver.spice          integrate-and-dump receiver top level
* ============================================================================

.subckt receiver VDD VSS IN CLK EN CAL THR0 THR1 THR2 THR3 DOUT DCLK
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE

Xcore   VDD VSS IN CLK EN DEC D0 D1 D2 D3 D4 D5 H Q analog_core

* calibration and data path
Xlogic  VDD VSS CLK EN CAL DEC THR0 THR1 THR2 THR3 D0 D1 D2 D3 D4 D5 H Q
+       DOUT DCLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE logic

* wire estimates, logic to DAC
Cw_d0    D0   VSS 2f
Cw_d1    D1   VSS 2f
Cw_d2    D2   VSS 2f
Cw_d3    D3   VSS 2f
Cw_d4    D4   VSS 2f
Cw_d5    D5   VSS 2f
Cw_h     H    VSS 2f
Cw_q     Q    VSS 2f

.ends receiver

* ----------------------------------------------------------------------------
* Analog blocks with their wiring
* ----------------------------------------------------------------------------

.subckt analog_core VDD VSS IN CLK EN DEC D0 D1 D2 D3 D4 D5 H Q

* bias and references
Xbias   VDD VSS EN VREF IFE IDAC bias

* integrator and reset
Xfe     VDD VSS CLK IN OUT VREF IFE VB VCAS frontend

* decision
Xcmp    VDD VSS CLK OUT VREF DEC VB VCAS comparator

* threshold
Xdac    VDD VSS IN IDAC D0 D1 D2 D3 D4 D5 H Q dac

* wire estimates between blocks
Cw_vref  VREF VSS 6f
Cw_dec   DEC  VSS 3f
Cw_ife   IFE  VSS 3f
Cw_idac  IDAC VSS 3f

.ends analog_core
