* ============================================================================
* receiver.spice          integrate-and-dump receiver top level
* ============================================================================

.subckt receiver VDD VSS IN CLK EN CAL THR0 THR1 THR2 THR3 DOUT DCLK
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE

* bias and references
Xbias   VDD VSS EN VREF IFE IDAC bias

* integrator and reset
Xfe     VDD VSS CLK IN OUT VREF IFE frontend

* decision
Xcmp    VDD VSS CLK OUT VREF DEC comparator

* threshold
Xdac    VDD VSS IN IDAC D0 D1 D2 D3 D4 D5 H Q dac

* calibration and data path
Xlogic  VDD VSS CLK EN CAL DEC THR0 THR1 THR2 THR3 D0 D1 D2 D3 D4 D5 H Q
+       DOUT DCLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE logic

* wire estimates between blocks
Cw_out   OUT  VSS 4f
Cw_vref  VREF VSS 6f
Cw_dec   DEC  VSS 3f
Cw_ife   IFE  VSS 3f
Cw_idac  IDAC VSS 3f

.ends receiver
